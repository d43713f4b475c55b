# Input range and outR loop margin: Rz at 2.5 times and a level-shifted FVF tail (reverted)

Rows: input_range (miota_range.range_margin_mv, at least 20 mV) and ota_stability (ota_loop.pm_deg, at
least 60 degrees).

The attempt (commits 1e2a78b and 11a102e, merged in d8e4d7d) made three changes to the MI-OTA. Rz,
the nulling resistor of the outR loop, went from 100 to 250 um (about 280 kOhm), which puts the zero
near OTA4's unity gain on the loaded v1. M5's gate, the FVF tail, moved about 120 mV below d1 through
Rls (480 kOhm, bypassed by 0.2 pF) and a 0.25 uA sink, with M5 at W 0.9 and M10 at W 3.1. The benches
changed too: ota_loop held every floating node at its capacitive level, and miota_range ran each
excursion from the checked operating point.

Result on the attempt's own branch (signoff sim at tt, ss_cold and ff_hot): input_range 75.7, 27.5
and 28.8 mV, ota_stability 66.6, 68.7 and 63.6 degrees, miota_fg 12.9, 12.2 and 14.3 mV (where outR's
new systematic offset partly cancels the gate error), osc at tt 50.76 kHz and 68.5 uW.

Merged with the faster erramp, the drawn Rset strings and the restart block, two things failed. The
osc bench's whole circuit at ff_hot, -20 C and 1.9 V ran past the bench's 15 minutes, twice (signoff
sim on commits 2e8291c and d8e4d7d), where the same point without this change takes about 12 minutes
in all (commit ee4aa29). The real-number model at ss_cold quenched after its start-up overshoot with
the erramp at twice the integral current, so the osc bench found no settled model there. Which of
Rz and the level-shifted tail slows the run was not isolated. Reverted in ee4aa29, and the rows stay
open with their earlier figures.

The slow run was later traced to Rz alone, which at 250 um made the whole circuit oscillate near
13 MHz at ff_hot, -20 C and 1.9 V (doc/attempts/ota_stability_rz_250.md). The level-shifted tail came
back with Rz at 215 um (commit fbd6906): miota_range gives 75.7, 27.5 and 28.8 mV at tt, ss_cold and
ff_hot, and the osc bench at ff_hot, -20 C and 1.9 V runs in the usual time (53.34 kHz, 78.6 uW).
The clean-clone .ci/run of commit 0339ab8 then found the whole circuit at tt, -20 C and 1.9 V
oscillating near 12.5 MHz with Rz at 215 um, and the switch kick at ff settling in 2.3 to 2.7 us, so
the level-shifted tail was reverted a second time (doc/attempts/ota_stability_rz_215.md).
