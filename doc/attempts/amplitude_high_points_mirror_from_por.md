# Amplitude at ss, 85 C: the leakage mirror active from the end of por

Row: amplitude_high_points (osc.amp_max_mv, at most 240 mV), at ss_cold's devices and passives,
85 C and 1.9 V.

The leakage mirror starts from VDD at the end of por and reaches its level about 1.5 ms later at
85 C, while the replica well discharges. Until then the bridge wells leak as they did before the
mirror, and the gates dip by about 12 mV. The attempt held the mirror's gate during por at its
level at ss and 85 C (VDD less 0.443 V, from an ideal source inside a copy of the extracted miota),
so that the wells were compensated from the start.

Result (the osc bench's whole-circuit deck at ss_cold, 85 C, 1.9 V, run to 4 ms by hand on the
design with the mirror): the gates of OTA4 stayed within 2 mV of vcm, but the class AB sink gates
kept the 28 to 36 mV that the start-up leaves on them, v1's centre sat 42 mV below vcm against v3's
+4 mV, and VOUT2 read 246.7 mV, against 241.0 mV with the mirror reset to VDD. Not kept.
