# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in.

## miota

**Class AB sink gates drifted off their bias.** The pseudo-resistors that bias the gates of the outR and sense sink devices (g12, g12s) had their gates on the same line as the input pseudo-resistors, which idles at vcm. At about 0.6 V those devices were then off by more than a threshold, so the DC level of g12 was set by leakage and the operating point at ss_cold put the sink hard on, with 5 to 15 dB of loop gain. The sink pseudo-resistors now idle at vb12 (Vgs = 0) on their own line, prgb.

**Input pseudo-resistors too leaky at ff_hot.** With pfet_01v8_lvt pseudo-resistors at Vgs = 0, the resistance at ff and 85 C fell to the order of 100 MOhm, so the capacitive divider was no longer flat at 50 kHz and outR collapsed in the integrator bench (95% residual). Standard-threshold pfet_01v8 devices are used for the input pairs; por still turns them on, because their source sits at vcm and the gate is pulled to vss.

**NMOS pseudo-resistors made the DC operating point meaningless.** A trial with nfet_01v8 pseudo-resistors (body at vss) put every floating gate at about 0.6 V in DC analysis, because the substrate junctions conducted more than the off channel. The pseudo-resistors are PMOS in their own n-well tied to the pair's middle node, so their junction leakage stays between the two ends.

**Sense amplifier loop had 28 degrees of margin at ss_cold.** The Miller capacitor of the sense loop made a right-half-plane zero near the unity-gain frequency, because the sense output stage runs at only 0.25 uA. A 100 kOhm nulling resistor in series with a 0.2 pF capacitor gives 77 to 84 degrees over the three corners (sense_loop bench).

**Floating-gate charge at ss_cold after por.** With only the standard pseudo-resistors on during por, the gates at ss_cold lagged their inputs by up to 0.25 V, so OTA4 left por with a large offset and the oscillator locked with its integrators at the rails. lvt PMOS switches, each in an n-well on its gate side, now join every input to its gate while por is high, and NMOS switches do the same for the class AB sink gates. In DC the switch bodies must sit on a terminal of the switch, because a junction to a rail outweighs the off pseudo-resistor and moves the operating point.

**Oscillator latches after a large start-up overshoot at ss_cold.** At ss_cold the amplitude overshoots to about 0.5 V before the amplitude loop takes hold, v1 reaches the rail, and OTA2, whose gates then sit near 0.4 V, drops below the input range of its NMOS pair. The oscillator then stays at v1 = v2 = 0 and v3 = 1.58 V. Three attempts were made, each with an osc run at ss_cold:

1. An lvt pair and 0.8 pF from each gate to vcm, so that a gate moves 0.56 of its inputs' average. The normal start now oscillates, but released from the latched state (osc_latched) the circuit falls into another one, v1 near 0.25 V with v2 and v3 at VDD.
2. A W 16, L 2 pair, M5 at L 8, M6 at W 1 and 0.72 pF of attenuation, which gives the miota_range bench 22 to 37 mV of margin on the schematic at ss_cold and ff_hot. The normal start at ss_cold oscillates (49.0 kHz, 217 to 223 mV), but the start-up took 2.55 ms and osc_latched still stays latched at tt and ss_cold. On the extracted cell the range margin is 9.9 mV at tt and -17.7 mV at ss_cold.
3. The damping triode pair at twice the W/L, so the error amplifier has room at ss_cold (margin to VDD 44 mV before, 238 mV after). The start-up at ss_cold stays at 2.55 ms.

The input range still does not cover the forced state. A restart block now gets the circuit out of it (see Restart).

**Attenuated gates amplified the pair's systematic offset.** With the gates at 0.58 of their inputs, a gate offset reaches outR 1.7 times larger, and ota_loop refused its operating point at ff_hot (outR 30 mV off). The cause was M11, the load of the gain node, pushed into triode: d2 sat at 1.69 V with VDD at 1.9 V because the 4/0.5 output source needed only 0.2 V of gate drive. M6 is now 1/1, which puts d2 at 1.44 V, and the gate offset fell from 15 to 6 mV.

**Sense-loop Miller current left out of the copy.** The Miller capacitor Ccs feeds a current into the sense node that M6s supplies and M7s copies to out, so the copied current led the Rset current by 0.34 to 0.47 degrees (copy_phase row 0.3). A twin, Cco, from out to the same compensation node cancels it, and what it adds to out is a capacitor on the integrating node. copy_phase is now -0.18 to -0.27 degrees on the extracted cell.

**Copy devices at L = 8 could not carry the peaks.** The first redesign used W 1, L 8 copies for matching. At 1 uA of signal current the class AB gate ds2 then swung more than 0.5 V at ss_cold and the settled-gate bench found no equilibrium. The copies are now W 8, L 2 and the sinks W 2 to 8, L 2.

**The settled-gate bench needed its own operating point.** The first miota_fg took its AC operating point at ngspice's default gmin, which at -20 C outweighs the pseudo-resistors and put the class AB gates 140 mV off. The floating nodes are now held at DC through 1e9 H inductors at their capacitive levels, and the bench solves the averaged currents by Newton's method on each OTA, because bisection with a secant step on fb did not converge at -20 C.

**Floating-gate DC drifted at 85 C.** At DC the inputs of each MI-OTA reach its gates only through the pseudo-resistors, whose conductance depends exponentially on the voltages across them. Hot, with tt or ss devices, the uneven dividers moved the DC operating point of the loop until v1 sat 150 mV and v2 550 mV below vcm, and VOUT2 clipped (THD 29 to 37%). Each bridge is now a symmetric pair with its gates and body on a well that two MIMs hold at the middle of the swing, and the por switch shares that well. The 85 C runs give 0.36 to 0.91% THD on the extracted core.

**Floating gates pulled down by their own well junctions at 85 C.** Each pseudo-resistor pair sits in an n-well on its middle node, and that well leaks to substrate: 26 pA at 85 C in the deep n-well diode that stands in for it, three times the off current of the lvt pair at ss. The pair carries that current in its forward direction, so every well settled 30 to 50 mV below its driven end and every gate followed its well. With ss devices and passives at 85 C the input gates settled about 55 mV below vcm and the class AB sink gates 55 to 71 mV below vb12 (miota_fg). The output stages lost quiescent current and lagged more, and after 12 ms the whole circuit ran at 45.79 kHz with the fundamentals 92.75 degrees apart and 1.38% THD at 1.7 V, still moving (osc_settled on commit 12613c1). The osc bench's 4 ms runs ended before the drift carried the figures out. Each miota now carries a replica well, drawn as the bridge wells are, and a standard-Vt PMOS diode on it (Mlk) whose current Mlk1 to Mlk6 return to the six bridge wells. Standard Vt keeps the diode's off current under the leakage at every corner, and por holds the mirror off while the supply rises, because a mirror gate starting from 0 V would pour the charge of its own rise into every well. The drains of the mirror outputs added about 3 fF to each well node and 1 mV to miota_fg's outR figure, and the well now takes the top plates of both its coupling capacitors, which gives back about as much. On commit 4358145 (signoff sim) miota_fg puts the gates within 11 mV and the sink gates within 10 mV of their levels at every corner and point, and osc_settled reads 46.92 and 47.04 kHz, 91.06 and 90.94 degrees and 0.43 and 0.39% at 1.7 and 1.9 V. The replica sits at VDD less one diode (1.26 V at ss, 85 C and 1.7 V) where the wells sit near VDD/2, and the kit's junction model leaks the same at both, so the simulation cannot show how much more a real replica leaks at its larger reverse bias.

**The leakage mirror in DC benches.** ngspice's operating point finds no level for the mirror's gate at gmin = 1e-18, where its diode carries femtoamperes, and at -20 C the transient fallback that sense_loop and miota_range relied on left the mirror half on, with outR 49 and 54 mV off. miota_fg now holds each mirror gate where the current it needs from a source is zero, found by bisection, and sense_loop and miota_range hold the floating nodes at their capacitive levels as the noise deck does. On the way, miota_fg was found averaging 15 of its 16 phases, because the stop of its sweep rounded the last point away. It averages all 16 now.

**Amplitude at ss, 85 C and 1.9 V over 240 mV (mended).** With the leakage mirror VOUT2 read 241.25 mV after 4 ms at ss_cold's devices and passives, 85 C and 1.9 V (signoff sim of osc on commit 4358145), and 243.45 mV once the amplitude reference was matched (clean-clone .ci/run of 61e5d18), where the drifting design had read 237.17 mV (osc on commit 12613c1). The settled run had printed the amplitude without judging it; with the row settled_amplitude_high it read 241.04 mV at 1.9 V and 232.57 mV at 1.7 V after 12 ms (signoff sim of osc_settled on e2b8ebd with the row). v1 settles below v3's centre by OTA1's floating-gate offset (15 to 20 mV), which the drift used to hide, and the full-wave peak detector read the higher of the two peaks against vcm, so v3 charged the hold node alone once a period. A peakdet transfer deck at that point put the amplitude at 231.1 mV with both centres at vcm and 239.6 mV with v1's 17 mV low. Starting the mirror at its level from por (246.7 mV) and a mirror at 0.87 of the replica current (240.6 mV) were tried first. Now two 10 MOhm resistors average v1 and v3 into a node whose signal cancels, followers take it and vcm to cenf and cmf, and a second pair in erramp adds cenf - cmf to vpk - vrep, so the replica stands on the outputs' own centre: 228.7 to 231.2 mV in the same deck over centre offsets up to 30 mV. The second pair doubled the current in erramp's load mirrors and with it their offset at the input (3.7 to 5.6 mV over 40 seeds of a DC deck), and the lowest of the ten samples at tt fell to 157.15 mV; erramp's pairs and load mirrors are now four times the area at the same lengths and ratios (3.05 mV). Four copies of the Iamp mirror cut the reference's spread but moved peakdet's error at ff_hot to -30.4 mV and were not kept. After 12 ms: 234.24 and 225.39 mV at 1.9 and 1.7 V; ten samples 164.01 to 226.6 mV (signoff sim; doc/attempts/amplitude_high_points_*.md, amplitude_mismatch_iamp_copies.md).

**Gate range short at ss_cold and ff_hot (open).** The pair keeps outR within 10 mV of
inp1 + inp2 - inn while its common source x stays above the saturation voltage of the FVF tail M5 and
below Vgs of M5 less the saturation voltage of M1, because M1's drain d1 is M5's gate. That window is
about one threshold of M5 wide and follows the thresholds, while the gates swing about VDD/2, so it
sits high at ss_cold and low at ff_hot. Three sizing attempts are recorded with the input_range row
(24 um attenuation capacitors, a wider M5, both), and each traded the range against the
floating-gate error at outR or against the other corner. A fourth moved M5's gate about 120 mV below
d1 through Rls (480 kOhm, bypassed by 0.2 pF) and a 0.25 uA sink, with M5 at W 0.9 and M10 at W 3.1.
It gave 75.7, 27.5 and 28.8 mV of range margin at tt, ss_cold and ff_hot, and it was reverted twice:
first together with Rz at 250 um, and then with Rz at 215 um, when the clean-clone .ci/run of commit
0339ab8 found the whole circuit at tt, -20 C and 1.9 V oscillating near 12.5 MHz after the power-on
pulse (v1 from 0.01 to 1.6 V, extrema every 40 ns) and the switch kick at ff settling in 2.3 to 2.7 us
instead of 0.6 to 0.7 us. Along the way we learnt that Rls at 0.125 uA and 960 kOhm loaded d1 and took
7 degrees from every outR loop, and that Mls, at a higher drain voltage than Mnb, sank 15% more than
its copy and moved outR by -12 to -15 mV until M10 was widened. The level-shifted tail also brought
the settled floating-gate figure down to 12 to 19 mV, only because outR's systematic offset then partly
cancels the gate error. The input range stays open (doc/attempts/input_range_*.md).

**OTA4 short of margin on the loaded v1 (open).** OTA4's outR is v1 itself, which carries the
inputs of OTA1 to OTA3, the buffer, the comparator and the peak detector, where OTA1 to OTA3 drive only
their own Rset and feedback capacitor. OTA4 therefore has the lowest margin of the four at every corner.
The nulling resistor Rz is 100 um of 0.35 um res_high_po, about 110 kOhm, not the 570 kOhm that the
schematic's note gave, so the compensation zero sits near 7 MHz and does little for OTA4's output pole.
Above the zero the loop gain of an OTA flattens at about the feedback share times gm times Rz, which
comes near 1 with the pair cold, and every longer Rz that met the row broke the whole circuit somewhere
at -20 C: three times the length gave only 49.0 degrees at ss_cold, at OTA1; 250 um oscillated near
13 MHz at ff_hot, -20 C and 1.9 V about 80 us after the supply ramp; 215 um with the level-shifted tail
oscillated near 12.5 MHz at tt, -20 C and 1.9 V; and 200 um, which ota_loop gave 64.9, 68.5 and 61.7
degrees, ran quietly for 600 us at every -20 C point but then stalled the osc run at tt, -20 C and
1.9 V past the bench's 15 minutes in the clean-clone .ci/run of commit 07e8249 (the deck of that point,
run to 1 ms, took over 17 minutes, where Rz at 100 um runs it in 58 s with 1444 time points). ota_loop
runs only tt, ss_cold and ff_hot (85 C) and reads the phase margin at the first crossing, so it saw none
of this. Rz is back at 100 um, and the row stays open with the attempts recorded under ota_stability.

## rset_trim and rset_damp

**Trim centred low and short at the crossings.** With the strings at w = 0.35 um and 300 kOhm at the middle code, tt chose code 9 and the passive corners with the opposite transistor corner fell out of codes. The poly width term of the ss and ff corners added about 3% to the spread at that width. The strings are now drawn at w = 1.41 um from 48 equal units plus one segment a step, and the middle code was 286.5 kOhm, which balanced the two worst pairings (ss devices with passives low, ff devices with passives high). With the redesigned MI-OTA the centre moved to 280 kOhm, which puts tt on code 9, ss_cold on code 15 and ff_hot on code 0.

**Trim reach still short over every pairing (open).** The middle-code frequency spreads by 1.69 over the nine pairings, and the best centre leaves the two end pairings about 2.8% outside 46.5 to 53.5 kHz (ss with passives low at -20 C and 1.9 V, ff with passives high at 85 C). Two things eat the reach. The core moves the frequency by -4.2 to -6.6% at 85 C, where the OTA with its string alone moves by -3.2 to -4.3%, and the core's reach from code 0 to 15 is 1.50 to 1.54 against 1.555 for the string. The kit has no negative-temperature-coefficient resistor apart from res_xhigh_po, so Rset carries no compensation. The gap must close in the core (its own drift and the compression of its tuning), because 16 steps of at most 3% reach no further.

**Frequency at ss, 85 C below 46.5 kHz (sign-off corners).** At the locked corners both ends of the
trim are in use: ss_cold takes code 15 and ff_hot code 0, and with the centre at 280 kOhm the worst
points were 45.75 kHz (ss_cold, 85 C, 1.7 V) and 52.43 kHz (ff_hot, -20 C, 1.9 V). Their ratio, 1.146,
fits inside 53.5/46.5 = 1.151, so the centre moved to 274.5 kOhm (274.55 kOhm in the end, where the grid of the strings keeps Rset3 at 1.2 Rset2), which gives 46.64 and 53.39 kHz
there (signoff sim of osc on commit ecaa211 with the change, the second figure from the run's own
trace with the crossing band below). The margin is about 0.2% at each end.

**A switch kick read as a cycle.** With the centre at 274.5 kOhm the osc bench at ff_hot, -20 C and
1.9 V printed 59.3 kHz and 102.8 degrees, where CKOUT showed 53.4 kHz. The demodulator switch closes
on the CKOUT edge just after VOUT1 crosses its centre, and there its kick took the pin back under
the centre, so the crossing counted twice. A hold-off of half the shortest cycle mended that point
but not the kick of the opening edge, which falls on VOUT1's falling crossing, half a period after
the true rising one. A rising crossing now needs VOUT1 to have been 20 mV below the centre since the
last one (measure.crossings, band), which covers both, and the hold-off was dropped: on the 34 osc
traces of the clean-clone .ci/run of commit 7c18427 the band alone gives the same frequency, phase,
amplitude and start-up as band and hold-off together. ff_hot, -20 C and 1.9 V then reads 53.40 kHz
and 88.84 degrees.

**Tap switches limited by the supply at ss.** The first cut's 2 um standard nfet with a 2 um lvt pfet measured 11 kOhm at ss, -20 C and 1.7 V, about 4% of Rset. lvt devices 8 um wide (two fingers) give 0.81 kOhm there and 0.23 kOhm at ff and 85 C. The rset_damp switches are 1/1.2 as wide so that their share keeps the 1.2 ratio.

**Lock at -20 C and 1.7 V beyond ss_cold (open).** The trim reach runs of the core latch with v1 near 0 V at -20 C and 1.7 V with ss devices at every passive corner and also with tt devices and passives high. With ss devices and passives low the core does not start at code 15 at 27 C either (about 80 kHz). This is the lock of the MI-OTA input range listed under miota, not a fault of the strings. The reach runs simulate the core alone, without the restart block that restarts the whole circuit from such a state (see Restart); the whole circuit was not run at these pairings.

**copy_phase missed at ss_cold on the extracted strings.** Magic gives each contact head of a res_high_po 0.84 fF to substrate, which the kit's model leaves out beyond about 1 um at each end, so every unit node of the extracted string carries 0.88 fF to vss and every tap 5 to 7 fF. Alone, with b held at vdd/2 and code 8, the current out of the string then lags the voltage across it by 0.232 degrees at 50 kHz at tt, 0.296 at ss_cold and 0.176 at ff_hot, against 0.184, 0.242 and 0.134 on its schematic (AC runs of rset_trim at each corner, ngspice in signoff's hs compatibility mode). Taking the unit-node capacitances out gives back 0.045 degrees at ss_cold, and the taps' only 0.007. miota_phase reads the Rset current as the voltage across the string, so its copy_phase now reads -0.264, -0.328 and -0.230 degrees at tt, ss_cold and ff_hot (signoff sim of miota_phase on commit 8c4b6c5, -0.213, -0.271 and -0.180 on the schematic strings of commit 41c3d19), and misses -0.3 at ss_cold. Against the current that actually enters the sense node, measured through a 0 V source in a copy of the same deck, the copy lags by only 0.019 to 0.025 degrees at the three corners, so the figure is the string's own lag. Moving the sense node to the middle contacts of the switches made it worse (doc/attempts/copy_phase_switch_diffusion.md). Each string now carries a 5 um MIM from a to b, about a sixth of its capacitance to substrate, so that w R Cff cancels the w R C / 6 of the distributed line at every corner, and copy_phase reads 0.026, 0.040 and -0.007 degrees at tt, ss_cold and ff_hot (signoff sim of miota_phase on commit c468ef5 with the change). The oscillator's phase fell by 0.25 to 0.29 degrees to 88.55 to 91.19 degrees over the extreme points, and the sense loop's margin to 61.95 degrees at ff_hot (doc/attempts/copy_phase_lead_cap.md, doc/attempts/copy_phase_lead_cq.md).

## Amplitude loop

**Triode damping rectified the signal.** With the triode gate tied straight to ctrl, the device conducted far more on the half-cycle that pulls its drain below vcm, so it limited the amplitude near 140 mV by itself and the loop never engaged (THD 1.9%). The gate now follows ctrl plus 0.65 of the drain swing through a 2.6 pF and 1.3 pF divider, with ctrl fed through 10 MOhm, and the device is a 0.42/30 pair so that it works in strong inversion.

**Start-up took 3.2 ms.** The integrator gain of erramp (about 700 per second) left the amplitude 10 to 100% high for over a millisecond after the first overshoot. The integral path ratio was cut from about 27 to about 7, which settles the amplitude by 1.3 ms at tt.

**Start-up at ss_cold over 2 ms.** At ss_cold (-20 C, 1.7 V) the amplitude overshoots to about 580 mV peak on VOUT by 0.3 ms, with v1 near the rail, and comes back to 10% of its final value only at 2.55 ms. ctrl has to climb from the preset (1.31 V) to about 1.46 V, and the integral path of erramp, about 1/7 of a 20 nA tail into 9.8 pF, slews it at about 0.13 V/ms in the run, against 0.29 V/ms that the full integral current into 9.8 pF would give. After the decay the envelope at ss_cold still moves by about 5 to 10% around 220 mV with a period near 0.6 ms, on all three outputs, where tt is flat within 1%; that movement is what the start-up and switch_kick rows read at ss_cold. Its cause was found later: the noise that the osc bench injected at ss_cold was ten times too large (see under Benches and measurement). Three attempts, each with signoff sim of osc at ss_cold (-20 C, 1.7 V and 85 C, 1.7 V), tt and ff_hot and of osc_ea_high at ss_cold, on the design of commit b2260a8:

1. M10 and M17 at W = 2 (twice the integral current; ea_loop's integrator gain 3572 per s at ss_cold against 1467). The overshoot decayed by 1.1 ms, but the envelope then swung 204 to 249 mV and start-up read 3.70 ms at ss_cold (0.90 ms at tt, 0.71 ms at ff_hot), recovery from ctrl at VDD 3.20 ms. The model's fit of C moved from 11.59 to 12.08 pF, so tt took code 10 and 52.30 kHz. Reverted.
2. Rp (R2) at twice its length, about 3 MOhm (proportional gain 0.60 against 0.34 at ss_cold, zero at 383 Hz against 689 Hz). Start-up 2.24 ms at ss_cold, but 2.90 ms at ss_cold, 85 C and 1.7 V, 1.40 ms at tt and 1.01 ms at ff_hot, recovery from VDD 2.26 ms, and the envelope movement stayed. Reverted.
3. The clamp's level shift M20 at L = 16 instead of 4, which lifts the clamp and the preset by 8 mV at ss_cold, 37 mV at tt and 52 mV at ff_hot (ea_loop). Start-up 2.10 ms at ss_cold, 2.58 ms at ss_cold, 85 C and 1.7 V, 1.11 ms at tt, 0.83 ms at ff_hot and 0.73 ms at ff_hot, -20 C and 1.9 V; recovery from VDD 2.06 ms at ss_cold; THD at tt 0.34% against 0.30%. Kept, since every start-up figure it was run at improved; the rows still miss at ss_cold. The clean-clone .ci/run of commit 3a11bb7 confirmed these figures and showed one cost: the smallest amplitude over the ten mismatch samples fell from 168.6 to 163.6 mV (sample 3), against the limit of 160 mV.
4. Twice the integral current again (M10 and M17 at W = 2), now on the mended osc bench. Start-up
   1.23 ms at ss_cold, 1.13 ms at ss_cold, 85 C and 1.7 V, 0.78 ms at tt and 0.51 ms at ff_hot;
   recovery from ctrl at VDD 1.25 ms and from ctrl at VSS 0.90 ms at ss_cold; the smallest
   amplitude over the ten mismatch samples 162.5 mV (signoff sim on commit 41c3d19 with the change,
   doc/attempts/startup_integral_again.md). The first try had failed on the bench's noise, not on
   the loop. Kept.
5. W = 2 drives the real-number model at ss_cold into a quench after its overshoot, which cost
   model_agreement its ss_cold figure in the clean-clone .ci/run of commit 7c18427. W = 1.5 stopped
   the model bench at ss_cold earlier, in its fit of C, so W = 2 stays. The quench was the model's
   fault, not the loop's (see Model below).

**Phase over 92 degrees at ss, 85 C.** The phase of VOUT1 to VOUT2 grows with temperature, because
the OTAs' own lag does, and the 50 fF of Cq from v3 to v2 centred it at tt. The points then lay from
89.60 degrees (ff, -20 C, 1.9 V) to 92.25 degrees (ss, 85 C, 1.7 V). A larger Cq from v3 moved the
wrong way (93.05 degrees at ss, 85 C with 10.5 um), so Cq now comes from v1: 8.5 um gave 91.20 and
88.57 degrees at those two points (signoff sim on commit 41c3d19 with the erramp change), and
7.9 um centres the span.

**Amplitude and phase over mismatch.** The clean-clone .ci/run of commit 83b3728 read 104.13 mV
at tt sample 3 (amplitude_mismatch, at least 160) and 87.846 degrees at sample 1 (phase_mismatch),
with the ten amplitudes from 104 to 287 mV. The leakage mirror's new devices in miota change the
order of the mismatch draws, so each sample is another die than before. A DC deck of the bias
block, peakdet and erramp at tt, with v1 and v3 held together and the amplitude read where
erramp's output crosses mid-range, run by hand over 40 seeds, gave the reference a spread of
24.6 mV (one standard deviation): 22.6 mV from Iamp x Ramp, almost all of it the mismatch of M8
and M9 (1 x 2 um lvt pfets in weak inversion at 0.5 uA), 8.0 mV from erramp's integral path and
4.2 mV from the followers. M8 and M9 are now 1 x 32 um, the followers 2 x 4 um, erramp's input
pair 4 x 8 um, M10 and M17 10 x 3 um and M11 and M12 20 x 1 um at the old current ratios, and Ramp
1068 um: 9.7 mV in the same deck. M8 and M9 at 8 x 2 um matched better (4.2 mV of Iamp x Ramp)
but lost the short mirror's rise in current at ff and 85 C, and peakdet's error read 24 mV at
ff_hot against its 10 mV. The whole circuit still spreads from 162.7 to 256.4 mV over the ten
samples (the clean-clone .ci/run of commit 959723a), since each output's centre sits up to 57 mV
from VDD/2 by its OTAs' floating-gate offsets (v1 and v3 in the same decks run by hand) and the
full-wave detector reads the higher of v1's and v3's peaks against vcm. Sample 1's phase moved
only to 87.97 degrees, 0.66 degrees of its error from the output buffers, whose phase lags differ
through their tail copies. Each buffer's tail now comes from two unit copies in place of one
(doc/attempts/phase_mismatch_*.md).

## Model

**The model quenched at ss_cold after its start-up overshoot.** Each OTA's harmonics were a
polynomial, i = Gm (v + c2 v^2 + c3 v^3), fitted at 0.2 V (c3 = 0.26 per V^2 for rset_trim at
ss_cold, code 15), which at 0.7 V raised the model's Gm by about 9%. The transistors do no such
thing: gm_sweep of miota with either string at ss_cold, code 15, read the same Gm within 0.1% at
0.02, 0.2, 0.35, 0.5 and 0.7 V, and harmonic ratios that stay near 0.4% for the second and fall
for the third as the amplitude grows, where a polynomial's would grow with it. So the model grew to
its output clamp near 0.78 V. Its error amplifier was also linear and ran ctrl up at 1.4 V/ms, where
erramp's pair steers its whole tail for so large an error and slews at 0.31 V/ms (ea_loop with 200 mV
steps). ctrl overshot to 1.68 V and damped the oscillation to nothing, and the model grew again from
almost zero 2 ms later. The model now scales each OTA's harmonic terms to the present amplitude
(c2 A0 v^2 / A and c3 A0^2 v^3 / A^2, which leaves them as fitted at A0 = 0.2 V), and its error
amplifier's current saturates at the slew that ea_loop measures, shared by the integral and
proportional paths. With these, signoff sim of model at ss_cold settles at 210 to 211 mV from 2.1 ms
and reads freq_err_pct = -0.21% (49.71 kHz against 49.82 kHz on transistors). The model still
overshoots to about 0.78 V, where the transistors, kicked by the supply ramp, start near 0.53 V;
beyond the triode's largest swing read (0.5 V) the model holds its damping.

## Restart

**Released from the latched state, the core kept the gate charge of the hold.** The osc_latched bench holds v1 = v2 = 0 V and v3 at VDD - 0.12 V through the supply ramp and por, so por joins every MI-OTA input to its gate at those levels, and the gates keep that charge after the release. In signoff sim of osc_latched on commit 41c3d19 the core at tt settled into an oscillation around v1 = 0.2 V (35.2 kHz, 99.5 mV) that never crossed vcm, and at ss_cold it stayed near v1 = 0.17 V with v2 and v3 at about 0.15 V, oscillating by a few tens of mV, so the bench found no cycles. In both states CKOUT stops. The restart block (cells/restart.sch) times each level of CKOUT, and when one lasts 0.62 to 1.29 ms after por (ff_hot to ss_cold) it repeats por on the core and erramp for 23 to 41 us (a faster third timer is described below). The gates are then set again where the nodes are at that moment, because por joins v1 to vcm through OTA2's input switches and v3 to v1 through OTA4's, and the error amplifier is preset as at power-up.

**Pulling the integrating nodes to vcm slowed the runs fivefold or more.** The first restart block also pulled v1, v2 and v3 to vcm through three lvt switches while its pulse was high. During por and each pulse these switches joined vcm to nodes that the osc_latched bench holds through 1 kOhm at 0 V and near VDD, which asks some hundreds of microamperes of vcm_buf. The bench's own deck at tt, run directly in ngspice, had not finished after 16 minutes of CPU against 3 minutes without the switches, and signoff sim at ff_hot timed out after the bench's 15 minutes. At ss_cold it finished, with the amplitude still settling at 4 ms. Without the switches the runs took their usual time and recovered into the right oscillation, so they were dropped (doc/attempts/recovery_latched_vcm_pull.md).

**Recovery from the latched state at ss_cold took 2.78 ms.** With the CKOUT timers alone, the restart at ss_cold fired 1.29 ms after por, which is 0.92 ms after the release, and the start-up that followed took 1.82 ms, so recover_ms read 2.78 ms (48.93 kHz, 210.0 mV, signoff sim of osc_latched on commit 28e541c). That time-out cannot be made shorter, because it must outlast a start's growth from noise, about 0.46 ms to the comparator's hysteresis at the slowest growth of 20,000 per s. A start from noise keeps v1 near vcm, however, while every latched state we saw holds v1 far below it. A third timer now runs only while CKOUT is low and v1 is below about 0.5 V (an nfet on v1 against 10 nA), and it restarts the core after 31 to 58 us. While the bench holds the latched state, that timer repeats por about every 0.1 ms, so a restart follows the release within about 0.1 ms. With it, osc_latched recovers in 0.91 ms at tt, 1.51 ms at ss_cold and 0.83 ms at ff_hot (signoff sim on commit fb32fba), and osc at the three corners shows no restart.

## Benches and measurement

**Sample means biased the phase by 3 degrees.** The simulator crowds its time steps around the CKOUT edges, so the plain mean of the samples missed the centre of VOUT2 by about 10 mV and moved its crossings. Crossing levels and power now come from the time-weighted average (measure.average, with its own tests).

**The whole circuit ran four times slower with the test-mode logic in it.** ngspice lowers trtol to 1 for any XSPICE device, which quadrupled the time points of the analog part. The benches set xtrtol back to 7 and start unpowered with uic, because the operating point at VDD = 0 failed to converge once the floating gates had no charge path.

**No usable .noise on the core.** The core has no stable operating point (it is built to oscillate), so .noise on it ran on a rail-stuck state. The osc bench now takes the output current noise of one OTA and its string from .noise on that block.

**Tuning curve from an open-loop transient was amplitude dependent.** Measured while the amplitude grew, the frequency read 48.4 to 49.7 kHz depending on the window. The trim search now runs the core with its amplitude loop until it settles and measures the last ten cycles, which agrees with the whole circuit within 0.1%.

**Start-up and amplitude read the switch kick.** The envelope took the highest sample of each cycle, and the demodulator switch kicks VOUT2 by 20 to 30 mV for about 0.3 us right at its peak, so the kick was read as amplitude. measure.cycle_amplitudes gives each cycle's fundamental from a time-weighted fit over the cycle, which such a kick moves by only its area (about 0.45% of 200 mV). The kick itself is measured by measure.kicks against a harmonic fit of the same period that leaves out the stretch after each edge.

**ota_loop took its margins at a rail-stuck point.** Nothing set the DC of v2 and v3, the operating point did not converge at gmin = 1e-15, and ngspice fell back to a transient one with v1 at 0.47 V and OTA1's outR stage in triode. The bench now holds v2 and v3 through 1 MH, runs the operating point at the default gmin (the only setting that converges), and fails when ngspice falls back to a transient operating point.

**A DC point off vcm is not a state of the swing.** With v2 and v3 simply held 0.2 V off vcm, the class AB gates of the MI-OTA, which move only through their capacitors, stayed at their DC bias, so the sense stage could sink no more than its quiescent current and sense2 rose by 100 mV. The pseudo-resistors also pulled the gates toward whichever input was furthest above their gate line. ota_loop now drives v2 and v3 along the swing in a transient from the DC point and pins every node at its value of each instant through 1 MH for the AC runs. At tt the centre margins agree with an unpinned run within 0.1 degree, and pins of 100 MH move the margins of OTA4 by under 0.01 degree.

**MI-OTA offset at ff_hot (open).** At ff_hot each MI-OTA's outR sits 17 to 26 mV from inp1 + inp2 - inn, about 11 mV at the input, with the pair's drains at 0.78 and 1.68 V. That is over the 20 mV that ota_loop allows, so the bench gives no margin at ff_hot (the margins it shows there are 68.6 degrees or more). With the floating nodes held at their capacitive levels (next entry), the largest state error at ff_hot is 16.9 mV and the bench gives its margin there.

**ota_loop took the gates of ss_cold from gmin.** The states deck solved its operating point at ngspice's default gmin, whose 1 TOhm at -20 C with ss devices outweighs the pseudo-resistors. The input gates sat 145 mV below vcm and the class AB gates g12 and g12s 133 mV below vb12, so M5 was in triode and the outR and sense stages ran at about 40 nA instead of 1 uA. The loops then lagged the swing, sense1 sat 26 mV off in the outR2-high state and the margins that the bench showed were 37 to 52 degrees. The deck now holds every floating node of each OTA at its capacitive level through 1e9 H, as miota_fg and the noise deck do, close to where the power-on pulse leaves them. With that change alone on the design of commit 41c3d19, the states at ss_cold lie within 9 mV and the smallest margin is 60.0 degrees at ss_cold, 57.2 at tt and 55.5 at ff_hot, each at OTA4 (see OTA4 under miota).

**miota_range read ff_hot after its own excursion.** The bench ramped the inputs up to 1.7 V, back to vcm and down to 0.1 V in one transient. At 85 C the pseudo-resistors move charge while the top of the ramp drives the OTA out of its range, and 60 us after the return outR was still more than 10 mV off, so the downward ramp stopped at its first point and the low end read as vcm (margin -292 mV). Each excursion now starts from the checked operating point in a transient of its own. With that change (signoff sim of miota_range at the three corners on commit 1e2a78b) the margin is 26.3 mV at tt, -17.7 mV at ss_cold and 15.7 mV at ff_hot. The low end at tt moved from 0.613 to 0.596 V, because the old downward ramp there had also begun slightly off. ff_hot is now limited at the top (range 0.570 to 1.258 V against gate levels of 0.658 to 1.242 V).

**The osc bench injected ten times the noise at ss_cold.** The OTA noise that the osc bench injects comes from .noise on one OTA with its string. At ss_cold (-20 C, 1.7 V) ngspice reached that deck's operating point only through its transient fallback, with the floating gates where leakage left them and outR 250 mV above vcm, and gave 15.5 pA/rtHz against 1.44 at tt. The whole circuit at ss_cold then carried 12 times the noise current: its envelope moved by 5 to 10% after the start-up, which held the start-up at 2.10 ms, put switch_kick at 3.78 us and recovery from ctrl at VDD at 2.06 ms. Without the noise sources the same run read 2.00 ms, 0.57 us and a flat envelope. The noise deck now holds the floating gates and wells at their capacitive levels through 1e9 H inductors, prints outR against vcm at the operating point and fails beyond 20 mV or on a transient fallback. With it (signoff sim on commit 9959db1 with the change): 1.32 pA/rtHz at ss_cold with outR 2.2 mV off, tt and ff_hot unchanged at 1.44 and 1.72 pA/rtHz; at ss_cold start-up 2.01 ms, switch_kick 0.58 us and recovery from ctrl at VDD 1.29 ms.

**The whole-circuit runs spent a third of their time on the noise steps.** The osc bench drew its
start-up noise from trrandom, which holds each value for 10 us and puts a breakpoint at every step,
and ngspice shrinks its step after every breakpoint. The 30 osc, osc_latched, osc_ea_low, osc_ea_high
and model runs then took most of the 36 minutes of the sign-off's spec check in the clean-clone
.ci/run of commit 7c18427, over the 30 minutes that CI has. The noise is now a tone every 1 kHz from
20 to 100 kHz with the power of its bin and phases from a fixed seed, which puts no breakpoint into
the run. Over the first 1.2 ms at tt the run took 19410 Newton iterations against 32294, and the
settled figures at tt stayed within the run-to-run spread (signoff sim of osc at tt: 50.268 kHz,
89.65 deg, 205.8 to 209.4 mV, THD 0.33%, against 50.26 kHz, 89.64 deg, 206.5 to 210.1 mV and 0.30%
in the run of 7c18427). ngspice's bypass option halved the time again but moved the amplitude by 8 mV
and the switch kick's settling from 0.7 to 3.1 us, so it is not used. The forced starts end at 3 ms:
they are released at 0.5 ms and recovered within 1.25 ms at every corner of the run of 7c18427.
That was not enough: the grid of time points that resolves the switch kick, every 0.25 us over the
last 0.3 ms, still took about half of each run's points, because ngspice shortens its step after
every breakpoint. Every 0.5 us serves as well (taking every other grid point out of three finished
runs of 0339ab8 moved the THD by at most 0.003% and the kick's settling by under 1 ns), and the
mismatch samples at tt and the model bench's transistor run now end at 3 ms too, since no amplitude
limit at the hot ss points reads them. The clean-clone .ci/run of commit 1716e42 then took 29 min.

**ota_loop's states stopped at ff_hot with the strings' lead capacitor.** The transient that drives
v2 and v3 along the swing computes its own operating point, and with Sparse that stopped at ff_hot on
a well diode ("timestep too small" at the initial point) once each Rset string carried its lead
capacitor, although the separate operating point before it converged. The states deck now uses KLU,
as the margin decks already did.

**sense_loop took its margins at an operating point it did not show.** At ss_cold ngspice's gmin and source stepping fail on the sense loop bench and its transient fallback gives the operating point, which signoff notes, while the deck printed only the margin. The deck now prints sense and outR against vcm and the current into the output source at that point, and the rows sense_loop_sense_op and sense_loop_outr_op hold them within 20 mV. Run at the three corners on commit 3a11bb7 (signoff sim): sense -1.29 to 0.26 mV, outR -0.37 to 12.1 mV, output current -43 to -15 nA.

**Whole-circuit runs deadlocked in the co-simulation (mended).** The clean-clone .ci/run of commit f495b9c lost four whole-circuit runs (tt at 27 C, at -20 C and 1.9 V and at 85 C and 1.9 V, and mismatch sample 2) to the osc bench's 25-minute time-out, and a second clean-clone run at least four more; each stalled ngspice had used 3 s of CPU, with both of its threads in a futex wait. Cause: nenquad/decks.py wrote the Icarus program into d_cosim's .model line as an absolute path, and ngspice lowercases the strings of a .model line. Under a clone whose path has capitals (the mktemp folders of those runs) vvp could not open the file, d_cosim went on with 0 of its 5 inputs and 0 of its 3 outputs (a warning in every log of those runs), and the shim's thread, whose simulation had ended before it ever took the mutex, then hands control back without it, so that a wake-up can be lost and both threads wait for good. So every whole-circuit run of the osc, model and start-up benches in a clone under capitals ran without the test-mode logic (its pins at the bridge's undefined level), and some of them hung; the testmode bench was never hit, because signoff links the program into its run folder under a lowercase name. The earlier reading of this note, that the fault was the tool's alone and the path played no part, was wrong: 20 starts at once of a 30 us copy of the tt sample 3 deck under the capital path hung 6 times, and with the program linked into the run folder none of 20 hung and none warned. Fix: run_deck links build/cosim/testmode.vvp into the run folder as testmode_logic.vvp, the deck names that, and a log with the mismatch warning, 'Unable to open input file' or a shim failure now fails the run; tests/test_decks.py runs the logic alone from a folder with capitals and decodes its count.

**Benches ran out of time on a busy machine (mended).** The landing CI of commit b28f80d lost the test-mode run at ss_cold to its 15-minute time-out and the flow to its 5 minutes. The time-outs had been set close to what a run takes alone: signoff sim of the test-mode bench at ss_cold with one core took 13.2 minutes, and bash flow/run.sh 4.7 minutes (2.7 in detailed routing and 0.7 in global routing, each with about 35 s of pin access for 87 cells), both with this machine nearly idle. In the clean-clone run of f495b9c, with every core busy, the model run at ss_cold took 16 of its 20 minutes and the osc run at ss_cold 20 of its 25. Fix: patience = 2 in signoff/nenquad.toml doubles every bench's time-out; no limit and no bench changed. In the clean-clone .ci/run of d3b861c, which passed with it, the test-mode run at ss_cold took 15.9 minutes and the flow 5.7, both over their former time-outs.

## Blocks from the first cut

**bias.** An L = 80 um device has no model (the models stop near L = 20 um), so the 0.1 uA branch is two L = 20 um devices in series. Units at W/L = 1/16 were in strong inversion at 0.15 V of drain, so 3 mV of drain mismatch gave 4% of branch error at ff_hot; W/L = 2/8 near weak inversion and L = 4 cascodes fixed it. A fingered input device (nf = 3) did not match single-finger outputs, so the input is three separate instances. The regulation loop had 21 degrees of margin until a 4 pF capacitor went on the mirror gate.

**vcm_buf.** Class AB source and sink currents from different mirror families put 19 mV on vcm; both now come from the same mirror. A capacitor on the output-stage gate gave margin but let the first stage slew under the 50 kHz load (68 mV of ripple), so margin comes from the series resistor of the decoupling capacitor instead. Ripple (1.2 to 2.8 mV) and the ss_cold DC error (-12 mV) are still over the block targets.

**por.** With lvt logic and a wide discharge device the pulse was 21 us at ff_hot and idled at 0.85 uA; standard-threshold logic and a 0.42/2 discharge device fixed both.

**comp.** Short cross-coupled loads in moderate inversion gave 0.15 to 20 mV of hysteresis over the corners; W/L = 2 loads in weak inversion hold 7.5 to 11.8 mV.

**outbuf.** Short lvt devices in the class AB bias loop leaked microamps at ff_hot (17 uA quiescent); L = 1 um throughout brought it to 2 to 5 uA. The tail followed the input and gave 0.12% THD until its devices went to L = 8.

**outbuf quiescent current.** The first cut drew 3.35 uA at tt, mostly in its 40 um and 20 um output devices and the 0.12 uA floating source. The output devices are now 4 um each at about 0.5 uA, the compensation goes through current buffers (C4 into the source of the M4c cascode, C5 into the source of M20) instead of two 242 fF Miller capacitors on the gates, and all bias copies are 45 nA units of the reference. The buffer draws 1.65 uA at tt and at most 1.90 uA at ff and 85 C, against 1.5 uA in the plan.

**outbuf kick.** When the demodulator switch closes, its hold capacitor arrives 400 mV away and shares charge with the 2 pF pin in a few nanoseconds, so the pin steps by 50 to 110 mV before any buffer of this current can act. What the buffer controls is the recovery, and buf_kick now measures it against a run with the switch held open: the pin is back within 1 mV 0.19 to 0.58 us after the edge at every corner and point we ran.

**outbuf THD with the switch clocked, hot (open).** The kick pulls about 27 fC out of gp through C4 and M4c. Against the 60 fF or so on gp that is a drop of about 0.45 V, and the pull-up then overshoots by up to 90 mV. M4c cannot return that charge faster than its 0.2 uA of bias, so each kick leaves net area that lands in every harmonic: 0.33% at ff_hot, 0.26% at ff, 85 C and 1.7 V and 0.15% at tt, 85 C and 1.9 V, against about 0.06% with the switch open. Below 85 C it stays under 0.1%. Tried without success: a direct Miller capacitor on gp (0.10% at ff_hot but 47 to 55 degrees of margin), a 1 MOhm res_high_po nulling resistor (its substrate capacitance on gp cost more margin than it gave), a pfet cascode above gp to return the charge (an lvt gate sits only 0.24 V below VDD at ff_hot, too little for two devices), twice the tail and output current (0.14% at ff_hot and 3.8 uA), 1.8 pF more on the output (0.28%, and 55 degrees at ff and -20 C), and a small diode-connected copy of M14 on gp (worse, with offset). A compensation path that conducts both ways with the headroom of ff_hot is still needed.

**buf_loop missed a wrong loop sign.** With the input pair swapped, the operating point still converged with 0.3 mV of offset and the margin read 255 degrees. The bench now requires the loop phase at 1 kHz to lie between -100 and 10 degrees, checks the bias of both output gates and of the bench's ib mirror, and adds the follower error over VDD/2 +- 0.3 V and the settled error after a 20 us supply ramp.

**erramp.** A sub-nA mirror at L = 1 was out of saturation and gave 10 mV of offset (L = 20 fixed it). Level-shift and follower bodies at VSS starved the clamp at ss_cold; they sit in their own p-wells. A preset ratio set by L gave 0.79 instead of 0.6 at ff_hot; a width ratio fixed it.

**Kit.** Some geometries stop the first analysis with "Pclm is not positive" (nfet_01v8_lvt W = 4 nf = 2 L = 1, nfet_01v8 W = 6 nf = 6 L = 4), so the cells avoid them.

## Test-mode logic

**Reset never happened in Icarus.** An asynchronous reset that starts at 0 has no falling edge, so the flops stayed X; the bench drives rst_n from X to 0 as at power-up. Icarus 13's $isunknown on a concatenation returned true for known values, so the check uses an XOR reduction. The adc bridges use one threshold at VDD/2, because a band gives X and 0 to X to 1 counts as two rising edges.

**A count straight after reset came out 4 counts short.** The logic bench on the model read 647 against 651 at code 8 when the tester started TM_CLK after a reset with CKOUT already high. The synchroniser flops reset to 0, so the first clock saw a rising edge of osc that never happened, and the count started at the clock's start instead of at a real CKOUT edge. The synchroniser now resets to 1, so only a real low-to-high change of CKOUT starts a count. The whole-circuit test-mode bench loads a window before it counts, which re-arms the counter, so it did not show the fault.

## Layout (miota and cint)

**Magic charged the MIM top plates with a false 0.46 pF.** The extraction adds metal4 to metal3 overlap and fringe capacitance even where the MIM plate lies between them, so a cint with metal4 over each whole plate extracted 461 fF from top to bot on top of its 9.8 pF. The top plates are now contacted through one or two metal4 strips and a bar, which brings the figure to 105 fF. The remaining part is still counted twice, and it is about 1% of cint.

**The poly resistors extracted as res_generic_po.** The first GDS of miota had no RPM implant, because Magic's DRC check switches the CIF output style and the GDS was written after it. The cell scripts now write the GDS before the DRC check.

**g1 and g2 shorted to w3 through a landing pad.** A top plate that leaves on metal4 lands on its track through a metal3 pad, and that pad was not entered in the list of verticals, so a metal3 vertical placed later ran through it. LVS found the short. The pad is now entered with the vertical.

**g2 coupled to the gain node d2.** With the tracks of g2 and d2 side by side, 8.8 fF joined the input gate to the high-impedance node of the first stage. The gate tracks now lie between bias tracks (vb12, ib, vcm), and g2 to d2 is 2.7 fF.


**Well nodes too heavily loaded for the floating gates.** The first extraction at the new sizes put miota_fg's outR error at 46.9 mV at tt, against 13.9 mV for the same netlist with its wire capacitance removed. Each bridge well node carried about 15 fF to vss and another 16 to 20 fF to other nets, because the coupling capacitors sat in row b below the NMOS row, 40 um of vertical away from the channel, and the six well tracks ran side by side from there to the bridge wells at the far end of the PMOS row. Against 98 fF for each Cm, the well then no longer swings at the mean of its ends, and the pseudo-resistor pairs rectify the difference onto g1. With the extracted capacitance kept on w3 and w4 alone the error was 48.4 mV, which located it. The coupling capacitors now sit in row a directly above their bridge wells, the wells are spaced to follow them, and the loop capacitors moved to row b. A well node now has 11 fF to vss and 20 fF in all, and the error is 27.8 mV at tt.

**Floating-gate error still above 20 mV on the extracted cell (open).** About 4 fF of what is left on each well node is the n-well itself (33.5 um2), so no placement brings the 7 um coupling capacitors back to the schematic's figure. Editing the extracted netlist to 10 um coupling capacitors gave 14.8 mV at tt, and 12 um gave 10.6 mV. The schematic has to choose, because larger coupling capacitors also load every input. With 10 um coupling capacitors now in the schematic and drawn, a well node of the four input bridges has 13 fF to vss and 24 fF in all, and the extracted cell gives 19.3 mV at tt, 16.5 mV at ss_cold and 23.7 mV at ff_hot, so the row still misses at ff_hot. With 13 um coupling capacitors for the four input bridges, the extracted cell gives 15.6 mV at tt and ss_cold and 21.8 mV at ff_hot (signoff run signoff/nenquad.toml), so the row is still open at ff_hot after three sizes.

## Layout (rset_trim and rset_damp)

The first five were found by Magic's DRC count in `make layout` and by `signoff extract signoff/core.toml` on the first cuts of layout/rset_string.tcl and layout/rset_damp.tcl, and each is mended in commit 89e3676.

**Top joins of unequal steps counted as wide metal.** The step segments grow by about 1 um each, so a metal1 join that covered both top pads in full was 3.2 um wide and up to 3.3 um tall. Magic then applied the wide-metal spacing (met1.3a) to the tap lead leaving it, and gave 6 errors. A join now covers only the height where the two pads overlap.

**t0 left open.** The switch column of the last tap sits half a pitch to the right of its pad, so that the top row keeps its pitch, and the tap lead missed the pad. LVS reported t0 unmatched. A metal1 bridge now joins the pad to the lead.

**Substrate strip across the gate feed.** The substrate strip of the upper switch row ran the full width of the string, over the poly of the 10 MOhm feed in rset_damp, which gave 307 DRC errors. That strip now starts at the switch rows' well.

**Triode drain out of latch-up reach.** With one p-well tap at the far end of the pair, the drain end of Mtri0 was more than 15 um from it (LU.2.1). A second tap now sits between the two devices.

**Leads of the triode pair short of its contacts.** The a and b leads of the pair ended 0.04 um below the contact metal, which left a notch under the metal1 spacing (met1.2). They now overlap the contacts.

**Distortion moved with the load on the triode gate.** Cga had its top plate on a, so its bottom plate (23.6 fF to substrate) sat on gt, and with Magic's metal4 to metal3 overlap of both divider capacitors gt carried 68 fF besides the divider. With the strings extracted (commit 89e3676, signoff sim of osc at each corner's own point) the THD of VOUT2 rose from 0.308% to 0.338% at tt, from 0.250% to 0.278% at ss_cold and from 0.355% to 0.395% at ff_hot, against the schematic strings of commit 41c3d19. The tt run with those three capacitances taken out of the extracted netlist gave 0.291%, which located it. Cga now has its top plate on gt, as Cgb has, so its bottom plate loads a, which the OTA drives, and gt keeps 10 fF to vss. On commit 8c4b6c5 the THD is 0.290% at tt, 0.307% at ss_cold and 0.373% at ff_hot. The largest figure fell, but ss_cold rose, so the divider ratio that suits each corner is not the same, and a few hundredths of a percent follow any small change on gt. Every figure stays under the 0.4% stretch limit.

## Crossings

These come from `make crossings` on the design of commit 66a69b5 (every figure and command is in doc/crossings.md: 82 runs, 34 misses, 5 runs that gave no figures), on the schematic with mismatch off. The crossings are ss devices at -20 C and 1.7 V and ff devices at 85 C and 1.7 V, both with typical passives, and ss devices with passives low and ff devices with passives high at 27 C and 1.8 V. The osc bench ran only at the last two, at 27, -20 and 85 C. The make target exits with 1 because of the five runs without figures; its table is still written.

**Model does not oscillate with ss devices and passives low (open).** The trim search of osc and the model bench stop with "the model does not oscillate at the middle code" at 27 and 85 C, so neither gives a figure there. An earlier run of the same crossing found the core itself latched at code 8 (v1 near 0.12 V after its first 0.2 ms), the latched state listed under miota. At -20 C the osc bench runs, on code 0: 53.16 kHz, 159.2 mV of smallest amplitude (under 160 mV), start-up 1.95 ms and a kick that settles in 3.59 us. The tuning bench gives no figures at this crossing either.

**Amplitude high with ff devices and passives high (open).** The bench picks code 15. At 27 C it gives 47.06 kHz and 247.6 mV, over the 240 mV limit, and at 85 C 44.96 kHz, under the frequency limit, and 260.7 mV. The run at -20 C did not finish within its time-out (15 minutes, tripled by patience). The peakdet error there is -32.4 mV, which accounts for much of the extra amplitude. The followers move with the transistor corner and the replica's res_high_po moves with the passives, so the two add when the corners are opposite, as design review D9 expected.

**Peak detector error at every crossing (open).** pk_err_mv is +11.4 mV with ss devices at -20 C and 1.7 V, -14.8 mV with ff devices at 85 C and 1.7 V, +29.8 mV with ss devices and passives low and -32.4 mV with ff devices and passives high, against the limit of 10 mV.

**ota_loop short of 60 degrees or without an operating point at every crossing (open).** With ss devices at -20 C and 1.7 V the bench refuses its operating point (outR1 27 mV off in the outR2-high state). It gives 56.5 degrees with ff devices at 85 C and 1.7 V, 34.6 degrees with ss devices and passives low and 59.2 degrees with ff devices and passives high, each at OTA4, whose margin also misses at tt and ff_hot (55.3 degrees).

**Other rows missed at the crossings (open).** The input range margin is -21.8, -262.7, -8.3 and -279.7 mV at the four crossings, against 20 mV (the input_range row misses at the sign-off corners too). vcm_loop has 58.75 degrees against 60 and miota_fg reads 22.4 mV against 20 with ss devices and passives low. buf_kick's THD with the switch clocked is 0.28% with ff devices at 85 C and 1.7 V and 0.106% with ff devices and passives high, against 0.1%.

## Review runs

**Switch kick settles in 2.65 us at tt (open).** The d1 review run (`make d1-switch-clock`) repeats the osc bench's own deck at tt, where code 6 gives 50.58 kHz. There VOUT is kicked by 59 mV when a demodulator switch closes and takes 2.65 us to come back within 1 mV, against the 2.0 us of the switch_kick row. The switches clocked from CKOUT also raise the THD of VOUT2 from 0.25% without switches to 0.35%, because CKOUT closes them at the same point of every cycle. They move the frequency by 0.015 kHz and the phase by under 0.05 degrees.

**No settled start for the whole circuit (open).** The d4 review run (`make d4-settled-start`) is meant to compare the start from the supply ramp at ss_cold with a start from a settled operating point. With the supply up, ngspice finds no operating point for the whole circuit, at gmin 1e-15 or at its default, and also not with CKOUT pulled low to keep the test-mode bridge off its threshold. A run with VDD and IBIAS up at t = 0 and every node at 0 V had not finished after 25 minutes, where the ramp run takes about one. The ramp run itself, which is the osc bench's own deck at ss_cold, latched within 0.5 ms at v1 = 0.1 V, v2 = 0 V and v3 = 1.58 V, with ctrl climbing to 1.68 V. That is the latched state listed under miota.

A second try held every floating gate and well of the four MI-OTAs at its capacitive level, v2 at
vcm and v3 20 mV above it, each through 1e9 H as in the noise deck, so that only the settled levels
were asked of the operating point (`make d4-settled-start` on commit acaa97e with the holds). ngspice's
gmin and source stepping still failed, and after its transient fallback the test-mode bridge stopped
the run with too many analog and event-driven alternations at the CKOUT input. The holds were not kept.

## Real-number model

**Transconductance from an operating point at -20 C.** The first block runs for the model read each OTA's transconductance from an AC analysis. At ss_cold, -20 C and 1.7 V they gave a lag of 24 degrees and a third-order term of 2.6 per V², and the model, which took them as they stood, ran to NaN. The operating point leaves the floating gates where their leakage puts them, which at -20 C is far from where the power-on pulse sets them in the chip, so the OTA was measured off its operating point. The sweeps are now transients: the power-on pulse, then two cycles of a 200 mV sine at 50 kHz, fitted for the fundamental, the lag and the second and third harmonics. At ss_cold the lag is then 3.1 degrees, as at tt.

**Harmonics from a polynomial fit.** Fitting i = g1 v + g2 v² + g3 v³ over one cycle gave the triode's added transconductance as a wild curve, negative in places and with a peak of 18 uS, when the output current itself rose smoothly with ctrl. A cubic and the fundamental share the sin term, so the settling slope after the pulse leaked into both. The fit now takes the fundamental and each harmonic on its own basis function, with a constant and a slope for what is still settling.

**Model oscillation quenched after the start-up overshoot.** With the triode read at 200 mV alone, the model at ss_cold grew from the noise, overshot to the rails, drove ctrl to its upper clamp and then damped the oscillation to nothing, where nothing restarted it. The core transient at the same corner rises to about 0.55 V and comes back over 1.5 ms. The triode conducts on the negative swing from well below its threshold, more so the larger the swing, and that is what limits the overshoot on transistors. The triode is now read at 20, 200 and 500 mV and the model interpolates on the detected amplitude, and the OTA output compliance (where its current halves) clamps the integrating nodes. The model then settles at ss_cold in 2.1 ms against 2.55 ms on transistors.

**The first trim step read 3.01% at ss_cold.** The tuning curve steps the code up every 0.6 ms in one model run. Code 0 had 2.6 ms to settle, but after each step the amplitude loop pulls the frequency for about a millisecond at ss_cold, so codes 1 and up read about 0.06% high and the first step came out at 3.01%, against Gm steps of 2.96%. On the ss_cold parameters of the tuning bench, separate 6 ms model runs of each code gave 2.98% at most. Each code is now held for 1.2 ms, which brings the curve within 0.02% of the separate runs and the largest step at ss_cold to 2.97%.

**The planted gate-attenuation fault was not judged at ff_hot.** With the gate attenuation dropped, the model did not oscillate at ff_hot, the tuning bench stopped before it printed input_balance_pct, and signoff counted the row as not run there instead of failed. The bench now prints the OTA weight from the block runs before the model runs, so a model that cannot oscillate leaves only the model's own rows without a value.

