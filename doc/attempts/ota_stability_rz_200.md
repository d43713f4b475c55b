# outR loop margin: Rz at 200 um

Row: ota_stability (ota_loop.pm_deg, at least 60 degrees).

Rz at 200 um (about 225 kOhm), 20% under the length that oscillated at ff and -20 C.

Result with the old FVF tail (signoff sim of ota_loop at each corner, osc at ff_hot, -20 C and
1.9 V, on c468ef5 with the change): 64.9, 68.5 and 61.7 degrees at tt, ss_cold and ff_hot. The osc
run at ff_hot, -20 C and 1.9 V stays clean (53.35 kHz, 88.83 degrees, 77.1 uW) and takes as long as
before. With the level-shifted FVF tail added for the input range, the margins fall to 62.6, 66.5
and 59.3 degrees (60.9 at ff_hot, -20 C and 1.9 V), so ff_hot misses by 0.7 degrees. Rz then went to
215 um (ota_stability_rz_215.md), which oscillated at tt, -20 C and 1.9 V.

Without the level-shifted tail and with the strings' lead capacitor, signoff sim on commit a488c67
gave ota_loop 64.9, 68.5 and 61.7 degrees at tt, ss_cold and ff_hot, and osc at tt 50.23 kHz on code
8, 89.44 degrees, 0.29% THD and a switch kick settled in 0.78 us. The osc bench's decks of the six
-20 C points from the CI run of 0339ab8, with this miota in place and run by hand to 600 us, showed no
oscillation (977 to 1345 time points each). The clean-clone .ci/run of commit 07e8249 then stopped the
osc run at tt, -20 C and 1.9 V at the bench's 15 minutes. That point's deck run to 1 ms took over 17
minutes, against 58 s and 1444 time points with Rz at 100 um and everything else the same. Reverted:
Rz is 100 um again.
