# nenquad

nenquad is a 50 kHz quadrature sine source on SKY130 for I/Q excitation and synchronous
demodulation in a capacitive-sensor readout. Its core is the OTA-C quadrature oscillator of
the universal biquad in "Multiple-Input Universal Filter and Quadrature Oscillator Using
Multiple-Input Operational Transconductance Amplifiers" (section III): four multiple-input
OTAs (MI-OTAs) and two grounded capacitors. An amplitude loop holds 200 mV peak, a 4-bit trim
sets the frequency, three buffers drive the pins, and a test mode counts the frequency
against a tester clock.

```
                  +-------- OTA2 (v2 - v1) -------+
                  |                               v
 v1 --> OTA1 --> C1 = v2 ---------------------> C2 = v3 --> OTA4 (-v3) --> v1
  |               |                               ^   |
  +--> OTA3 (v1), Rset3 || triode pair -----------+   +--> outbuf --> VOUT3
  |               +--> outbuf --> VOUT2
  +--> outbuf --> VOUT1
  +--> comp --> CKOUT --> testmode (TM_CLK, TM_SDI/SDO, TM_FLAG, TM_DONE)
  +--> peakdet (v1, v3) --> erramp --> triode gate (ctrl)
 bias (IBIAS) --> every block;  por --> pseudo-resistors, erramp preset;  vcm_buf --> vcm
 TRIM[3:0] --> trim_dec --> tap switches of Rset1, Rset2 and Rset3
```

Each MI-OTA sums its capacitive inputs onto one differential pair with a flipped voltage
follower tail, drives outR = inp1 + inp2 - inn from a super class AB stage, and sends
(outR - vcm)/Rset into a sense node that its own amplifier holds at vcm. Only that current is
copied to the output, so the OTA's transconductance is 1/Rset with the sign inverted. The
core places the inputs so that C1 integrates v1 and C2 integrates v2 - v1 less the damping
of OTA3, whose Rset3 is 1.2 Rset2 in parallel with a triode pair that the amplitude loop
opens or closes.

## Results

Figures from `signoff run signoff/nenquad.toml` on the schematics, from a run made before
miota and cint were drawn (the benches now simulate those two as extracted),
at the three sign-off corners: tt (1.8 V, 27 C), ss_cold (ss, passives high, 1.7 V, -20 C)
and ff_hot (ff, passives low, 1.9 V, 85 C). The frequency row also runs at -20 and 85 C and at
1.7 and 1.9 V at every corner. Rows that are not met are listed, with their best figure and
reason, in `signoff/pending`, which CI prints.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_tt, function (kHz) | 46.5 to 53.5 | 49.89 (code 9) | 0, locked after start-up | 48.10 (code 1) |
| frequency at -20 and 85 C, 1.7 and 1.9 V (kHz) | 46.5 to 53.5 | 47.14 to 51.17 | 44.95 to 49.18, and 0 at -20 C 1.7 V | 47.98 to 51.85 |
| untrimmed, middle code (kHz, stretch) | 46.5 to 53.5 | 48.51 | 39.32 | 58.45 |
| startup (ms) | at most 2 | 1.29 | not settled | 3.74 |
| phase (deg) | 88 to 92 | 89.24 | not measured | 89.25 |
| phase_mismatch, 10 samples at tt (deg) | 88 to 92 | 87.31 to 102.25, 2 outside | | |
| amplitude_low, amplitude_high (mV) | at least 160, at most 240 | 194.5, 216.9 | 0 | 187.2, 192.1 |
| distortion, THD of VOUT2 (%) | at most 1 | 0.55 | not measured | 0.37 |
| power (uW) | at most 80 | 70.9 | | |
| test_mode, at the middle code (counts) | -2 to 2 | 0.31 | 0.40 | -0.41 |
| ota_stability (deg) | at least 60 | met | met | 70.5 (smallest) |
| error_amp_stability (deg) | at least 60 | met | 118.3 (smallest) | met |
| vcm_stability (deg) | at least 60 | met | 65.5 (smallest) | met |
| bias_startup (us) | at most 200 | 20.0 | 20.0 | 20.0 |

The rows of our own (loop margins of the buffers, the MI-OTA sense loop and the IBIAS input,
the copy phase, the floating gates, the peak detector, the error amplifier's rail margins,
the trim decoder and the por width) are met at all three corners except the error
amplifier's margin to VDD at ss_cold (45 mV), which follows the lock. Stretch rows: power
70.9 uW against 40, THD 0.55% against 0.4.

The osc bench at tt from `make osc` (schematic):

![VOUT1 to VOUT3 at tt](doc/osc_tt.png)

## Running it

The project needs these tools on the PATH: ngspice 45, xschem, Magic, Icarus Verilog (iverilog
and vvp) and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS
from `signoff run` is signed off; SIGNOFF OPEN means that every failure is on the pending
list. Python packages come from `requirements.txt`, and both commands install them.

| Command | What it does |
|---|---|
| `make osc` | netlists the schematics, draws and extracts miota and cint, builds the test-mode logic for co-simulation, runs the osc bench once at tt (1.8 V, 27 C), prints its figures and writes `build/osc_tt.png` |
| `make test` | the tests of the measurement code and the Icarus self-check of the test-mode logic |
| `make extract` | draws miota and cint (`make layout`) and writes their extracted netlists to `build/extracted/`, which every bench simulates in place of their schematics |

`make signoff` runs the whole sign-off, as `.ci/run` does after `make test`.

Measured on this 8-core machine: one osc run takes about 2.2 CPU minutes (trim search,
noise run and a 4 ms transient of the whole circuit), and `.ci/run` on a clean clone took 7 min 47 s and 9 min 9 s in two runs (48 and 57 CPU
minutes), with 25 osc runs in the sign-off.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics; `rset_trim` and `rset_damp` are typed out by `scripts/rset_string.py` |
| `spice/` | `core.spice` and `nenquad.spice`, the levels above the leaves, written by hand |
| `rtl/` | test-mode logic, its Icarus self-check and its d_cosim wrapper |
| `benches/` | ngspice decks, and the osc and ota_loop command benches |
| `nenquad/` | measurement code (periods, phase, THD, envelope, serial decoding) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, design failures and plots |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| IBIAS | in | 1 uA reference current, held near 0.15 V |
| TRIM0 to TRIM3 | in | static trim code, TRIM0 is the LSB; the frequency rises about 3% a code |
| VOUT1, VOUT2, VOUT3 | out | 200 mV peak around VDD/2; VOUT1 leads VOUT2 by 90 degrees, VOUT3 is the inverse of VOUT1 |
| CKOUT | out | VOUT1 squared |
| TM_CLK, TM_RSTN, TM_LOAD, TM_SDI | in | test mode: 4 MHz tester clock, reset, window load and data |
| TM_SDO, TM_FLAG, TM_DONE | out | test mode: serial count of eight periods, in-window flag, done |
