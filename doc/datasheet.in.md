# nenquad 50 kHz quadrature sine source

nenquad generates three 50 kHz sines on SKY130 for I/Q excitation and synchronous demodulation in
a capacitive-sensor readout. VOUT1 leads VOUT2 by 90 degrees and VOUT3 is the inverse of VOUT1,
each 200 mV peak around VDD/2 and buffered to drive a demodulator switch. A 4-bit trim sets the
frequency, and a test mode counts the frequency against a tester clock so that the trim code can
be chosen on the tester.

Every figure in this datasheet comes from the sign-off run {{run}} of signoff/nenquad.toml,
unless a section names another source.

## How it works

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

The core is the OTA-C quadrature oscillator of section III of "Multiple-Input Universal Filter and
Quadrature Oscillator Using Multiple-Input Operational Transconductance Amplifiers". It is built
from four multiple-input OTAs (MI-OTAs) and two grounded capacitors. C1 integrates the current of
OTA1 into v2, and C2 integrates the currents of OTA2 and OTA3 into v3. OTA4 inverts v3 to close
the loop at v1. Each MI-OTA sums its inputs on floating gates, drives the voltage across its own
Rset and copies only the Rset current to its output, so its transconductance is 1/Rset.

Rset3 is 1.2 times Rset2, which leaves the loop slightly undamped so that the oscillation grows
from noise after power-up. A peak detector on v1 and v3 feeds the error amplifier, which compares
the peaks with a replica follower and with the outputs' own centre, the mean of v1 and v3, so that
the floating-gate offsets that move the centres do not move the amplitude. Its output (ctrl) drives
a triode pair across Rset3. The pair adds damping until the amplitude settles at
200 mV peak.

The frequency is set by 1/(Rset C). Rset1, Rset2 and Rset3 are poly strings with 16 geometric taps,
and the trim decoder closes one tap of each string, so the frequency rises by about 3% a code.
Three class AB unity-gain buffers drive the pins, so a demodulator switch never touches the
integrating nodes. A comparator squares v1 into CKOUT, which the test-mode counter measures.

The bias block takes its reference from IBIAS, the power-on block (por) sets the floating gates
and presets the error amplifier while the supply rises, and vcm_buf holds the common mode at VDD/2.
A restart block repeats that power-on pulse for the core and the error amplifier whenever CKOUT
stays at one level for about a millisecond, or stays low for about 50 us with v1 near VSS, so the
oscillator does not stay in a latched state.

### Layout

The MI-OTA cell (miota, the four OTAs), the integrating capacitors (cint) and the Rset strings
(rset_trim, rset_damp) are drawn, and every sign-off bench that contains them simulates their
extracted netlists. The other blocks are simulated as schematics.

![miota layout](layout_miota.png)

![cint layout](layout_cint.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| IBIAS | in | 1 uA reference current into the pin, which is held near 0.15 V |
| TRIM0 to TRIM3 | in | static trim code, TRIM0 is the LSB |
| VOUT1 | out | 200 mV peak around VDD/2, leads VOUT2 by 90 degrees |
| VOUT2 | out | 200 mV peak around VDD/2 |
| VOUT3 | out | 200 mV peak around VDD/2, inverse of VOUT1 |
| CKOUT | out | VOUT1 squared, high while VOUT1 is above its centre |
| TM_CLK | in | tester clock, 4 MHz, held low while idle |
| TM_RSTN | in | test-mode reset, active low |
| TM_LOAD | in | high while the count window is shifted in |
| TM_SDI | in | count window, MSB first |
| TM_SDO | out | count of eight periods, MSB first |
| TM_FLAG | out | count lies inside the window |
| TM_DONE | out | high once the count has been shifted out |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply VDD | 1.7 to 1.9 V |
| Temperature | -20 to 85 C |
| IBIAS | 1 uA from a current source |
| Load on each of VOUT1 to VOUT3 | 2 pF, with a demodulator switch onto 1 pF clocked from CKOUT |
| Load on CKOUT | 1 pF and the demodulator clock inverters |
| TRIM0 to TRIM3 | static, at VSS or VDD |
| TM_CLK | 4 MHz while counting |
| Supply ramp | VDD rises from 0 V to its final value in 20 us |

Every figure in this datasheet is for that ramp. A 1 us ramp has been seen to leave the
common-mode buffer oscillating, and a 1 ms ramp to leave the phase outside 88 to 92 degrees at ss
and -20 C, so other ramps are not supported.

The sign-off judges every row at three corners. Most whole-circuit rows are also judged at -20 and
85 C, each at 1.7 and 1.9 V, in every corner (the points), and some at typical over ten mismatch
samples.

{{table:corners}}

## Key parameters

Min and max are taken over every corner, point and mismatch sample of the row. Typ is the tt corner
at 27 C and 1.8 V, and a dash means that the row has no figure there: it is judged only at the
points, over mismatch samples or on a statistic of the samples. Values is the number of figures
behind the row, or the statistic. The source says how the figure was simulated. "Extracted core"
means transistors with the extracted miota, cint and Rset strings, "schematic" means transistor schematics,
"model" means the real-number model with parameters from block runs, "RTL on the model" means the
test-mode logic in Icarus driven by the model, and "routed logic" means the test-mode logic after
the OpenROAD flow. The limits are the specification's, and a limit marked "(stretch)" is a goal
that is printed and gates nothing. Rows marked * are not met, and the reasons are given under "What is not met".

Figures from the sign-off run {{run}}:

{{table:key_parameters}}

## Normal operation

### Start-up

The oscillator starts by itself once the supply has risen and the power-on pulse has ended. The
amplitude grows from noise, overshoots while the error amplifier catches up, and then settles.
The start-up time is counted from the start of a 20 us supply ramp until the amplitude of every
output stays within 10% of its final value. At tt it is {{figure:startup:tt}}, and the slowest
corner or point takes {{figure:startup_points:max}}.

{{plot:startup}}

### The three outputs

The three outputs share one centre near VDD/2. VOUT1 leads VOUT2 by {{figure:phase:tt}} at tt,
and VOUT3 is VOUT1 inverted by OTA4 and buffered. At tt the smallest settled peak of the three is
{{figure:amplitude_low:tt}} and the largest {{figure:amplitude_high:tt}}. The plot below was made
by `make osc` (a separate run of the osc bench at tt, 27 C and 1.8 V on the extracted core), and
it shows the start-up and the last cycles of all three outputs.

![VOUT1 to VOUT3 at tt (make osc)](osc_tt.png)

The THD of VOUT2 over ten settled cycles is {{figure:distortion:tt}} at tt and at most
{{figure:distortion_points:max}} at the corners and points. The demodulator switches close once a
cycle, always at the same phase, so their kick adds to the harmonics rather than to the noise.

{{plot:spectrum}}

### Phase against temperature

The plot gives the phase at every corner and point, with the specification's limits as dotted
lines.

{{plot:phase}}

### Settling at 85 C

The floating gates of the MI-OTAs take their DC through pseudo-resistors, which at 85 C settle over
milliseconds after power-up. Their n-wells leak to the substrate, and each MI-OTA mirrors the
leakage of a replica well back into them, so the gates settle near the levels that the power-on
pulse gives them. With ss devices and passives at 85 C, where the settling is slowest, the
sign-off runs the whole circuit for 12 ms and reads the last ten cycles: {{figure:settled_frequency:min}}
to {{figure:settled_frequency:max}}, the fundamentals of VOUT1 and VOUT2 {{figure:settled_phase:min}}
to {{figure:settled_phase:max}} apart, and {{figure:settled_distortion:min}} to
{{figure:settled_distortion:max}} THD on VOUT2.

### Amplitude against supply

The amplitude settles where the peak detector matches its replica, so it moves with the
detector's error at each corner. Each bar spans the smallest to the largest of the three outputs at
one corner and point.

{{plot:amplitude}}

### Power

The whole circuit draws {{figure:power:tt}} at tt with IBIAS included. The sign-off measures the
supply current of the whole circuit and of one output buffer alone (row buffer_supply), so the
breakdown below splits off the three buffers and leaves the rest of the circuit as one figure.

{{table:power_by_block}}

{{plot:power}}

### Tuning curves

The frequency against the trim code at every corner is given in doc/tuning.md and plotted in
doc/tuning.png. Both are written by `make tuning` from the tuning bench, which runs the
real-number model at every code with parameters from block runs on the extracted core. In the
sign-off run the same bench gives a largest step of {{figure:trim_step:max}} from one code to the
next.

![Tuning curves of the model (make tuning)](tuning.png)

The code nearest 50 kHz and the reach of the trim at each point of the tuning run:

{{tuning}}

The osc bench of the sign-off picks each corner's code from the model's tuning curve at 27 C and
1.8 V, as a tester would, and then runs the whole circuit at that code. The frequency column is
the whole circuit on transistors, and the last two columns are the model at the ends of the trim.

{{table:trim_codes}}

## Trimming through the test mode

### Protocol

The counter in the test mode measures eight periods of CKOUT in TM_CLK cycles. At 4 MHz and
50 kHz the count is 640, and it saturates at 4095. The counter samples TM_SDI and launches TM_SDO
on the rising edge of TM_CLK, so the tester must change its inputs and read TM_SDO on the falling
edge. CKOUT is asynchronous to TM_CLK and passes through a two-stage synchroniser.

| Step | Tester | Counter |
|---|---|---|
| reset | pulls TM_RSTN low, then high, with TM_CLK stopped | clears its outputs and the window |
| window | starts TM_CLK and holds TM_LOAD high for 24 clocks, with the low bound on TM_SDI (12 bits, MSB first) followed by the high bound | shifts the window in, clears TM_FLAG and TM_DONE |
| arm | drops TM_LOAD and keeps TM_CLK running | waits for a rising edge of CKOUT |
| count | keeps TM_CLK running | counts TM_CLK cycles until the ninth rising edge of CKOUT |
| shift | reads TM_SDO on 12 falling edges | sets TM_FLAG if the count lies inside the window (bounds included) and shifts the count out, MSB first |
| done | stops TM_CLK once TM_DONE is high | holds TM_DONE and TM_FLAG until TM_LOAD rises or TM_RSTN falls |

Raising TM_LOAD again starts a new measurement. A measurement also starts straight after reset with
an empty window, and its TM_FLAG stays low. Start TM_CLK only after the oscillator has settled,
which takes at most {{figure:startup_points:max}} over the corners and points.

```
          |reset  |window, 24 clocks      |arm|count, 8 CKOUT periods             |shift, 12 clocks   |done
TM_RSTN   ____/-----------------------------------------------------------------------------------------------
TM_CLK    ________/-\_/-\_/-\_ .. /-\_/-\_/-\_/-\_/-\_/-\_/-\_ .. /-\_/-\_/-\_/-\_/-\_/-\_ .. /-\_/-\_/-\_/-\_
TM_LOAD   ________/-----------------------\___________________________________________________________________
TM_SDI    xxxxxxxx<L11><L10> .. <H1><H0>xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx
CKOUT     \___/---\___/---\___/---\___/---\___/---\___/---\___ .. /---\___/---\___/---\___/---\___/---\___/---
TM_SDO    ________________________________________________________________________<b11><b10> .. <b0>__________
TM_FLAG   ________________________________________________________________________/---------------------------
TM_DONE   ____________________________________________________________________________________________/-------
```

L11 to L0 is the low bound and H11 to H0 the high bound. TM_FLAG is drawn for a count inside the
window. TM_DONE rises on the clock edge after the last bit, so the 12 bits of the count are read on
the last 12 falling edges before TM_DONE rises. Each bit is valid from one rising edge to the next:

```
TM_CLK    ___/-\___/-\___/-\___/-\__
TM_SDI    =====X=======X=======X=====   tester changes it on the falling edge
TM_SDO    ===X=======X=======X=======   counter changes it on the rising edge
```

The count error of the whole circuit through the test mode against 8 x 4 MHz / f, measured in the
sign-off, lies from {{figure:test_mode:min}} to {{figure:test_mode:max}}.

### Procedure

The frequency rises by about 2.9% a code, so one count at code 8 is enough to choose the code.

1. Power up with TRIM = 8 (TRIM3 high, the others low), wait for the oscillator to settle and read
   the count at code 8 (count8).
2. Compute the code as 8 + round(ln(count8 / 640) / ln(1.029)), limited to 0 to 15, or take it
   from the table below.
3. Apply the code, power up again and count with the window loaded. The window from 601 to 686
   (001001011001 and 001010101110) keeps the frequency inside 46.5 to 53.5 kHz with 2 counts of
   margin for the counter's error, so TM_FLAG high accepts the part.

The benches start the oscillator from a supply ramp at a fixed code, and a change of code while the
oscillator runs was not simulated. That is why step 3 powers up again.

| count8 | Frequency at code 8 (kHz) | Code |
|---|---|---|
| 516 or less | 62.0 or more | 0 |
| 517 to 531 | 60.3 to 61.9 | 1 |
| 532 to 546 | 58.6 to 60.2 | 2 |
| 547 to 562 | 56.9 to 58.5 | 3 |
| 563 to 579 | 55.3 to 56.8 | 4 |
| 580 to 595 | 53.8 to 55.2 | 5 |
| 596 to 613 | 52.2 to 53.7 | 6 |
| 614 to 630 | 50.8 to 52.1 | 7 |
| 631 to 649 | 49.3 to 50.7 | 8 |
| 650 to 668 | 47.9 to 49.2 | 9 |
| 669 to 687 | 46.6 to 47.8 | 10 |
| 688 to 707 | 45.3 to 46.5 | 11 |
| 708 to 727 | 44.0 to 45.2 | 12 |
| 728 to 748 | 42.8 to 44.0 | 13 |
| 749 to 770 | 41.6 to 42.7 | 14 |
| 771 or more | 41.5 or less | 15 |

For example, a count of 660 at code 8 means 48.5 kHz. ln(660/640)/ln(1.029) is 1.08, so the code
is 9, where the frequency should be near 49.9 kHz and the count near 641.

## Using the model in a system simulation

model/nenquad_model.sv is a real-number SystemVerilog model of the oscillator for system
simulations. It integrates the two capacitor nodes in fixed time steps and runs in Icarus Verilog
(`iverilog -g2012`).

| Port | Direction | Type | Function |
|---|---|---|---|
| trim | in | logic [3:0] | trim code, read at every step |
| vout1, vout2, vout3 | out | real | output voltages in V, VDD/2 plus the node voltage |
| ctrl | out | real | error amplifier output in V |
| ckout | out | logic | high while v1 is above its centre |

| Parameter | Default | Function |
|---|---|---|
| PARAMS | "nenquad_model.params" | parameter file, one `name value` a line, `#` for comments |
| STEP_NS | 100.0 | integration step in ns |

```systemverilog
real vout1, vout2, vout3, ctrl;
logic ckout;

nenquad_model #(.PARAMS("model_tt.params"), .STEP_NS(100.0)) oscillator (
    .trim(4'd8), .vout1(vout1), .vout2(vout2), .vout3(vout3), .ctrl(ctrl), .ckout(ckout));
```

The model stops with $fatal when the file is missing, incomplete or holds an unknown name. A
parameter file belongs to one corner, temperature and supply:

- `make model-params` writes tests/cases/model_tt.params from block runs at tt, 27 C and 1.8 V.
- The tuning bench of the sign-off writes tuning.params in each of its run folders
  (spec/tuning/<corner>/), at that corner's temperature and supply.
- The model bench writes trim.params at 27 C and 1.8 V and, where the corner has its own
  temperature and supply, corner.params in its run folder.

The model covers the frequency at every code, the quadrature, the amplitude loop and the start-up.
Its frequency and phase at the middle code are fitted to a short transient of the core on
transistors, and the steps from code to code come from the transconductance of each tap. The
amplitude comes from the peak detector and error amplifier block runs, and the start-up from the
power-on pulse and the noise level at which the oscillation starts. Each OTA also carries its lag
at 50 kHz, its second and third harmonic and its output swing. The OTAs' Gm does not change with
the swing up to 0.7 V and their harmonics keep their ratio to the fundamental, so the model scales
its harmonic terms to the present amplitude. The error amplifier slews at the rate its block run
measures for a large error, which shapes the start-up overshoot.

The model has no noise, and the supply and temperature stay those of the parameter file for the
whole run. It leaves out the output buffers, the pin loads and the demodulator switch kick,
mismatch, and the comparator's hysteresis. The sign-off row model_agreement compares its frequency
with the whole circuit.

## Special cases

### Recovery from a disturbed start

Three benches hold the circuit in a disturbed state until 0.5 ms and then release it: the error
amplifier at VSS, the error amplifier at VDD, and the latched state with v1 and v2 at 0 V and v3
near VDD. The circuit recovers within {{figure:recovery_ea_low:max}} from the error amplifier at
VSS and within {{figure:recovery_ea_high:max}} from VDD. From the latched state CKOUT stops, the
restart block repeats the power-on pulse, and the oscillator starts again. That takes
{{figure:recovery_latched:tt}} at tt and up to {{figure:recovery_latched:max}} over the corners.

### Demodulator switch kick

When a demodulator switch closes, its hold capacitor shares charge with the 2 pF pin and kicks the
output. The buffer brings the pin back within 1 mV of its undisturbed waveform in
{{figure:switch_kick:tt}} at tt and in at most {{figure:switch_kick:max}} at the corners.

### Mismatch

Over ten mismatch samples at tt, the phase lies from {{figure:phase_mismatch:min}} to
{{figure:phase_mismatch:max}} and the smallest amplitude from {{figure:amplitude_mismatch:min}}
to {{figure:amplitude_mismatch:max}}. The trim code is chosen with mismatch off, as the tester
would choose it for the corner, and each sample then runs at that code.

## What is not met

These entries come from signoff/pending at the time this datasheet was generated.

{{pending}}
