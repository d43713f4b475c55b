# outR loop margin: Rz at 215 um with the level-shifted FVF tail (reverted)

Row: ota_stability (ota_loop.pm_deg, at least 60 degrees).

Rz at 215 um (about 240 kOhm), between the 200 um that left ff_hot 0.7 degrees short with the
level-shifted tail and the 250 um that oscillated at ff and -20 C.

Result (signoff sim on commit fbd6906 and on 69092f1 with the strings' lead capacitor): ota_loop 63.6,
67.2 and 60.3 degrees at tt, ss_cold and ff_hot, and 61.8 at ff_hot, -20 C and 1.9 V. The osc bench's
deck at ff_hot, -20 C and 1.9 V ran 300 us without an oscillation, and the osc bench there gave
53.35 kHz and 78.6 uW.

The clean-clone .ci/run of commit 0339ab8 then timed out on the osc run at tt, -20 C and 1.9 V. Its
deck, run to 150 us, oscillates near 12.5 MHz from the end of the power-on pulse, with v1 swinging
from 0.01 to 1.6 V and extrema every 40 ns (5685 time points against about 400 when it is quiet).
The same run showed the switch kick at ff settling in 2.3 to 2.7 us, against 0.6 to 0.7 us without
the level-shifted tail. Both were reverted: Rz is 200 um without the level shift
(ota_stability_rz_200.md).
