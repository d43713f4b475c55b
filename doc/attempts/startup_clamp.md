# Start-up at ss_cold: clamp and preset of erramp lifted toward the settled ctrl

Rows: startup, startup_points, recovery_ea_high (osc.startup_ms and osc_ea_high.recover_ms, at most 2 ms).

The third attempt shortened the climb of ctrl instead of speeding it: the clamp's level shift M20 at
L = 16 instead of 4, which lifts the clamp and the preset by 8 mV at ss_cold, 37 mV at tt and 52 mV at
ff_hot (ea_loop).

Result (signoff sim of osc at ss_cold at -20 C and 1.7 V and at 85 C and 1.7 V, at tt, at ff_hot and
at ff_hot at -20 C and 1.9 V, and of osc_ea_high at ss_cold): start-up 2.10 ms at ss_cold, 2.58 ms at
ss_cold, 85 C and 1.7 V, 1.11 ms at tt, 0.83 ms at ff_hot and 0.73 ms at ff_hot, -20 C and 1.9 V;
recovery from ctrl at VDD 2.06 ms at ss_cold. The clean-clone .ci/run of commit 3a11bb7 gave the same
figures, and the smallest amplitude over the ten mismatch samples fell from 168.6 to 163.6 mV. Kept, because every start-up figure it was run at
improved. The rows still miss at ss_cold, where the envelope keeps moving by 5 to 10% around 220 mV
with a period near 0.6 ms after the decay. That movement turned out to come from the osc bench, which injected
ten times the OTA noise at ss_cold (doc/failures.md); with that mended, start-up at ss_cold reads
2.01 ms. These three records do not show the rows out of reach.
