# outR loop margin: Rz at 215 um with the level-shifted FVF tail

Row: ota_stability (ota_loop.pm_deg, at least 60 degrees).

Rz at 215 um (about 240 kOhm), between the 200 um that left ff_hot 0.7 degrees short with the
level-shifted tail and the 250 um that oscillated at ff and -20 C.

Result (signoff sim on commit fbd6906): ota_loop 60.2 degrees at ff_hot and 61.8 at ff_hot, -20 C and
1.9 V, OTA4 in the outR2-high state. The osc bench's deck at ff_hot, -20 C and 1.9 V with this miota
runs 300 us in 805 time points without the 13 MHz oscillation of 250 um. The osc bench at tt gives
code 8, 50.22 kHz, 89.75 degrees, 0.34% THD and 68.5 uW, at ss_cold, -20 C and 1.7 V 49.78 kHz and a
start-up of 1.19 ms, and at ss_cold, 85 C and 1.7 V 46.56 kHz and 91.52 degrees. Kept.
