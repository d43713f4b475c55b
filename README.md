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
  +--> peakdet (v1, v3, their centre) --> erramp --> triode gate (ctrl)
 bias (IBIAS) --> every block;  por --> pseudo-resistors, erramp preset;  vcm_buf --> vcm
 CKOUT, v1 --> restart --> por again for the core and erramp when CKOUT stops
 TRIM[3:0] --> trim_dec --> tap switches of Rset1, Rset2 and Rset3
```

Each MI-OTA sums its capacitive inputs onto one differential pair with a flipped voltage
follower tail, drives outR = inp1 + inp2 - inn from a super class AB stage, and sends
(outR - vcm)/Rset into a sense node that its own amplifier holds at vcm. Only that current is
copied to the output, so the OTA's transconductance is 1/Rset with the sign inverted. Each
floating gate takes its DC through a pair of cut-off PMOS pseudo-resistors in an n-well of its
own, and a replica of those wells gives the current that mirrors their junction leakage back into
them, so the gates keep their level at 85 C. The
core places the inputs so that C1 integrates v1 and C2 integrates v2 - v1 less the damping
of OTA3, whose Rset3 is 1.2 Rset2 in parallel with a triode pair that the amplitude loop
opens or closes. The loop's error amplifier compares the peak detector's hold node with a
replica follower and, through a second input pair, adds how far the outputs' centre (the mean of
v1 and v3, taken through two 10 MOhm resistors) sits from vcm, so the floating-gate offsets that
move the centres leave the amplitude where it is.

A restart block watches CKOUT and v1. When CKOUT stays at one level for 0.62 to 1.29 ms after
por (ff_hot to ss_cold), or stays low for 31 to 58 us while v1 is below about 0.5 V, it repeats
por on the core and the error amplifier for 23 to 41 us. A core caught in the latched state (v1
and v2 at 0 V, v3 near VDD) or in an oscillation that never crosses vcm then starts again from
noise. In normal operation CKOUT toggles every 10 us, which clears both timers.

## Results

Figures from `signoff run signoff/nenquad.toml` in the clean-clone `.ci/run` of commit d3b861c, with
miota, cint and the Rset strings drawn and extracted (every bench simulates their extracted netlists;
the other blocks are schematics), at the three sign-off corners: tt (1.8 V, 27 C), ss_cold (ss,
passives high, 1.7 V, -20 C) and ff_hot (ff, passives low, 1.9 V, 85 C). The points are -20 and 85 C
at 1.7 and 1.9 V at every corner. That run exited 0 after 97 min with SIGNOFF OPEN for nenquad and
for core: every row that failed is on `signoff/pending`, which CI prints, with its best figure and
reason. The three planted faults of nenquad and the one of core were caught.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function (kHz) | 46.5 to 53.5 | 50.11 (code 8) | 49.69 (code 15) | 49.66 (code 0) |
| frequency at the points (kHz) | 46.5 to 53.5 | 48.12 to 51.32 | 46.78 to 49.82 | 49.58 to 53.21 |
| startup, at every point (ms) | at most 2 | 0.65 to 0.75 | 0.84 to 1.18 | 0.62 to 0.72 |
| phase, at every point (deg) | 88 to 92 | 88.61 to 90.25 | 88.98 to 90.83 | 88.47 to 89.72 |
| phase_mismatch, 10 samples at tt (deg) | 88 to 92 | 88.42 to 90.47 | | |
| amplitude at every point (mV) | 160 to 240 | 187.9 to 222.7 | 198.5 to 233.0 | 172.5 to 212.9 |
| amplitude, 10 samples at tt (mV) | at least 160 | 164.0 to 226.6 | | |
| distortion, THD of VOUT2 (%) | at most 1 | 0.28 to 0.34 | 0.27 to 0.49 | 0.31 to 0.47 |
| power at every point (uW) | at most 80 | 55.4 to 77.5 | 54.3 to 74.7 | 57.8 to 78.1 |
| settled after 12 ms at 85 C: frequency (kHz); phase of the fundamentals (deg); THD (%); largest amplitude (mV) | as above; at most 240 | | 46.80 to 46.91; 90.93 to 91.05; 0.38; 225.4 to 234.2 | |
| switch_kick, back within 1 mV (us) | at most 2 | 0.98 | 0.69 | 0.83 |
| recovery from the latched state (ms) | at most 2 | 0.66 | 0.72 | 0.90 |
| model_agreement (%) | -2 to 2 | -0.51 | -0.18 | -1.14 |
| copy_phase (deg) | -0.3 to 0.3 | 0.03 | 0.04 | -0.01 |
| ota_stability (deg) | at least 60 | 55.7 | 58.4 | 54.0 |
| input_range (mV) | at least 20 | 26.0 | -20.7 | 18.4 |
| floating_gates_settled (mV) | at most 20 | 18.6 | 16.9 | 22.2 |

The frequency reach is tight at both ends of the trim: ss_cold at 85 C and 1.7 V reads 46.78 kHz and
ff_hot at -20 C and 1.9 V 53.21 kHz, 0.6% and 0.5% inside the specification's limits. The
smallest amplitude of the ten mismatch samples, 164.01 mV (sample 3), is 4 mV inside; the samples
spread from 164.0 to 226.6 mV because each output's centre sits up to 57 mV from VDD/2 by its OTAs'
floating-gate offsets, and the amplitude loop's reference follows the centre, not VDD/2. The largest
amplitude, 232.95 mV at ss_cold, 85 C and 1.9 V after 4 ms and 234.24 mV there after 12 ms, was
243.45 mV before that centre reference (doc/failures.md, Amplitude at ss, 85 C and 1.9 V). The error
amplifier stays at least 258 mV from either rail at every corner, and the forced-state runs
recover in 0.66 to 1.26 ms. The settled rows are from osc_settled, which runs the whole circuit to
12 ms at ss_cold's devices and passives at 85 C and reads the phase between the fundamentals.
The test-mode logic meets its bench, its reset test, its count in the whole circuit (-0.32 to 0.83
counts) and timing after the stock OpenROAD flow (setup slack 102.6 ns slow, hold slack 0.17 ns
fast, no routing violation). In signoff/core.toml the four drawn cells pass DRC in the kit's
KLayout deck and Magic's full rules and match in LVS. doc/datasheet.md holds the figures of the
same run.

The osc bench at tt from `make osc` (extracted core), in the clean-clone `.ci/run` of commit d3b861c:

![VOUT1 to VOUT3 at tt](doc/osc_tt.png)

Layouts of miota, cint and the Rset strings (doc/layout_miota.png, doc/layout_cint.png,
doc/layout_rset_trim.png, doc/layout_rset_damp.png):

![miota](doc/layout_miota.png)

![rset_trim](doc/layout_rset_trim.png)

Each Rset string is one row of the kit's res_high_po cells at w = 1.41 um, the 48 units and
then the 15 steps, all the same way up and joined top and bottom in turn, with a dummy of its
neighbour's length at each end. The tap switches sit above and below the steps, each next to its
tap. A 5 um MIM right of the string, from a on its bottom plate to b on its top plate,
cancels the string's own distributed lag at 50 kHz, so that each OTA's current stays in phase with
v/Rset. rset_damp also carries its triode pair in a p-well of its own at the left, the 10 MOhm gate
feed above the units and the two divider capacitors over the feed.

## Running it

The project needs these tools on the PATH: ngspice 45, xschem, Magic, Icarus Verilog (iverilog
and vvp), OpenROAD and Yosys with the OpenROAD flow scripts in `$FLOW_HOME`, and `signoff`, the
project's sign-off command. Only a last line of SIGNOFF PASS
from `signoff run` is signed off; SIGNOFF OPEN means that every failure is on the pending
list. Python packages come from `requirements.txt`, and both commands install them.

| Command | What it does |
|---|---|
| `make osc` | netlists the schematics, draws and extracts miota, cint and the Rset strings, builds the test-mode logic for co-simulation, runs the osc bench once at tt (1.8 V, 27 C), prints its figures and writes `build/osc_tt.png` |
| `make test` | the tests of the measurement code, and the logic bench through `make logic` |
| `make logic` | runs the test-mode logic in Icarus on the real-number model at typical, as a tester would, at codes 0, 4, 8 and 15 with window edges, resets and a stopped clock, and prints `failures` and `reset_unknowns` |
| `make extract` | draws miota, cint, rset_trim and rset_damp (`make layout`) and writes their extracted netlists to `build/extracted/`, which every bench simulates in place of their schematics |
| `make tuning` | the model's tuning curves over all 16 codes at every corner, at 27 C and 1.8 V and at the corner's own point, into `doc/tuning.md` and `doc/tuning.png` |
| `make model-params` | the model's parameter file at typical, `tests/cases/model_tt.params`, which the logic bench reads |
| `make flow` | the stock OpenROAD flow on `rtl/testmode.sv` for sky130hd into `build/flow/`, printing routing violations and the setup and hold slack at the slow and fast corners with a 5% derate |
| `make datasheet RUN=build/signoff/nenquad RUN_NAME=...` | writes `doc/datasheet.md` and its plots from a finished sign-off run |
| `make crossings` | the block benches at the crossings of the specification's ranges, outside CI, written to `doc/crossings.md` |
| `make trim-reach` | the trimmed frequency over every pairing of transistor and passive corners, outside CI |
| `make d1-switch-clock`, `make d4-settled-start`, `make d10-neighbours` | the design review's runs, once, outside CI, into `build/review/` |

`make signoff` runs the whole sign-off, as `.ci/run` does after `make test`.

Measured on this 8-core machine: `.ci/run` on a clean clone with an empty HOME took 99 min (5913 s)
of wall time and 699 CPU-minutes (694 min user, 5.1 min sys, from `time`) on commit 04b2bd8 (97 min
and 689 CPU-minutes on d3b861c, whose figures it repeated row for row), with
25 osc runs, two osc_settled runs of 12 ms, nine forced-state runs, three model runs, three
test-mode runs and three planted faults in the nenquad sign-off (and one in core's). That is
more than five times the 120 CPU-minutes that a two-core CI machine gives in its 120 minutes, so the
run does not fit such a machine as it stands. The same benches took 58 min and 392 CPU-minutes on
commit 61e5d18. The time of a run moves with the load: the 4 ms transient of the osc run at tt
(8237 time points in both runs) took 669 s inside the d3b861c run and 490 s inside the failed run of
f495b9c, and 462 s with only one other ngspice beside it, against 448 s for the f495b9c deck with
the logic missing (the co-simulation costs about 3%). The two osc_settled runs took 22 and 24 min.

## Views

| View | Files |
|---|---|
| Schematic | `cells/*.sch` (xschem leaf cells; `miota` is typed out by `scripts/miota_sch.py`, `rset_trim` and `rset_damp` by `scripts/rset_string.py`), `spice/core.spice` and `spice/nenquad.spice` above them, written by hand |
| Layout | `layout/miota.tcl`, `layout/cint.tcl`, `layout/rset_trim.tcl`, `layout/rset_damp.tcl`, with `layout/draw.tcl` and `layout/rset_string.tcl` (Magic), judged by `signoff/core.toml`; pictures in `doc/layout_*.png` |
| Model | `model/nenquad_model.sv` (real-number SystemVerilog), `model/model_run.sv` (a stand-alone run), `nenquad/model.py` (its parameters from block runs) |
| Benches | `benches/` (ngspice decks and the command benches osc, model, tuning, ota_loop and miota_fg), `nenquad/` (measurement code), `signoff/nenquad.toml` |
| Logic | `rtl/testmode.sv`, its testbench on the model `benches/logic_tb.sv`, and `rtl/testmode_cosim.spice` for d_cosim in the whole circuit |
| Flow | `flow/run.sh`, `flow/config.mk`, `flow/testmode.sdc` and `flow/*.tcl` (the stock OpenROAD flow on sky130hd) |
| Datasheet | `doc/datasheet.md`, generated by `scripts/datasheet.py` from `doc/datasheet.in.md` and a sign-off run |
| Reviews and failures | `doc/design_review.rst`, `doc/failures.md` (each design failure with its cause and fix), `doc/attempts/` (records of the attempts on rows that missed), `doc/crossings.md`, `doc/tuning.md` |

Tests of the measurement code, the datasheet generator and the logic bench are in `tests/`,
with their inputs in `tests/cases/`, and the planted faults in `tests/faults/`.

## Using the model in a system simulation

The model runs in Icarus Verilog (`iverilog -g2012`) and needs no ngspice. Instantiate it with
a parameter file, drive the trim code and take the three outputs as reals and CKOUT as a logic
signal:

```systemverilog
nenquad_model #(.PARAMS("model_tt.params"), .STEP_NS(100.0)) osc (
    .trim(trim), .vout1(vout1), .vout2(vout2), .vout3(vout3), .ctrl(ctrl), .ckout(ckout));
```

The model powers up at time 0, holds still until its power-on pulse ends, then grows from the
noise level and settles its amplitude, much as the circuit does from a supply ramp. Its steps
are `STEP_NS` apart, so take 20 ns where CKOUT's edges must be placed finely (the logic bench
does). `make model-params` writes `tests/cases/model_tt.params` from block runs at typical, and
the model and tuning benches of the sign-off write one for their corner in their run folder
(`trim.params`, `corner.params`, `tuning.params`). The model has no noise and no supply
dependence within a run. Its C1, C2 and the loss on C1 are fitted to a short core transient at
the middle code, so its frequency and phase there follow the transistors by construction, and
the other codes follow from each tap's transconductance.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V, rising from 0 V in 20 us |
| IBIAS | in | 1 uA reference current, held near 0.15 V |
| TRIM0 to TRIM3 | in | static trim code, TRIM0 is the LSB; the frequency rises about 3% a code |
| VOUT1, VOUT2, VOUT3 | out | 200 mV peak around VDD/2; VOUT1 leads VOUT2 by 90 degrees, VOUT3 is the inverse of VOUT1 |
| CKOUT | out | VOUT1 squared |
| TM_CLK, TM_RSTN, TM_LOAD, TM_SDI | in | test mode: 4 MHz tester clock, reset, window load and data |
| TM_SDO, TM_FLAG, TM_DONE | out | test mode: serial count of eight periods, in-window flag, done |
