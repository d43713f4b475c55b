# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in.

## miota

**Class AB sink gates drifted off their bias.** The pseudo-resistors that bias the gates of the outR and sense sink devices (g12, g12s) had their gates on the same line as the input pseudo-resistors, which idles at vcm. At about 0.6 V those devices were then off by more than a threshold, so the DC level of g12 was set by leakage and the operating point at ss_cold put the sink hard on, with 5 to 15 dB of loop gain. The sink pseudo-resistors now idle at vb12 (Vgs = 0) on their own line, prgb.

**Input pseudo-resistors too leaky at ff_hot.** With pfet_01v8_lvt pseudo-resistors at Vgs = 0, the resistance at ff and 85 C fell to the order of 100 MOhm, so the capacitive divider was no longer flat at 50 kHz and outR collapsed in the integrator bench (95% residual). Standard-threshold pfet_01v8 devices are used for the input pairs; por still turns them on, because their source sits at vcm and the gate is pulled to vss.

**NMOS pseudo-resistors made the DC operating point meaningless.** A trial with nfet_01v8 pseudo-resistors (body at vss) put every floating gate at about 0.6 V in DC analysis, because the substrate junctions conducted more than the off channel. The pseudo-resistors are PMOS in their own n-well tied to the pair's middle node, so their junction leakage stays between the two ends.

**Sense amplifier loop had 28 degrees of margin at ss_cold.** The Miller capacitor of the sense loop made a right-half-plane zero near the unity-gain frequency, because the sense output stage runs at only 0.25 uA. A 100 kOhm nulling resistor in series with a 0.2 pF capacitor gives 77 to 84 degrees over the three corners (sense_loop bench).
