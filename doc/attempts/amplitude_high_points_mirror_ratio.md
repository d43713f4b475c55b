# Amplitude at ss, 85 C: the leakage mirror at 0.87 of the replica current

Row: amplitude_high_points (osc.amp_max_mv, at most 240 mV), at ss_cold's devices and passives,
85 C and 1.9 V.

The amplitude settles where the peak detector's hold node matches its replica. v1's centre sits
below v3's by OTA1's floating-gate offset, so the detector charges on v3's peaks alone. Before the
mirror, the well drift had pulled the gates down far enough by 4 ms that v1's centre came within
2 mV of v3's. The attempt made the mirror outputs 3 um long in place of 2 um (0.87 of the replica
current at ss and 85 C in an operating-point run of the mirror alone), so that some of the drift
stays.

Result (the osc bench's whole-circuit deck at ss_cold, 85 C, 1.9 V, run to 4 ms by hand with the
output lengths edited in a copy of the extracted miota): v1's centre 14 mV below vcm against
-7.6 mV for v3, and VOUT2 240.6 mV against 241.0 mV at full compensation. The osc_settled deck with
the same edit read, after 12 ms, 46.90 kHz, 91.43 degrees between the fundamentals, 0.56% THD and
235.9 mV, against 47.04 kHz, 90.94 degrees, 0.39% and 238.4 mV at full compensation. Not kept,
because it gives back part of the drift for 0.4 mV at 4 ms.
