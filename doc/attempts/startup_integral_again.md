# Start-up at ss_cold: twice the integral current of erramp, on the mended osc bench

Rows: startup, startup_points, recovery_ea_high, recovery_ea_low (osc.startup_ms,
osc_ea_high.recover_ms and osc_ea_low.recover_ms, at most 2 ms).

The first try of this change (startup_integral.md) was judged while the osc bench injected ten times
the OTA noise at ss_cold, which kept the envelope moving by 5 to 10% after the start-up. With the
noise deck mended (commit 23dce72), start-up at ss_cold read 2.01 ms at -20 C and 1.7 V and 2.57 ms at
85 C and 1.7 V. At 85 C the amplitude was still falling at the end of the run, because ctrl had to
climb from its preset of 1.29 V to about 1.57 V at about 0.1 V/ms.

The change is the same as before: M10 and M17 of erramp at W = 2 instead of 1, so the integral path
takes about 1/3.5 of the pair current instead of 1/7.

Result, signoff sim on commit 41c3d19 with the change:

| Bench and point | Before | After |
|---|---|---|
| osc, ss_cold, -20 C, 1.7 V: startup_ms | 2.01 | 1.23 |
| osc, ss_cold, 85 C, 1.7 V: startup_ms | 2.57 | 1.13 |
| osc, ss_cold, 85 C, 1.7 V: amp_max_mv | 244.5 | 236.4 |
| osc, tt: startup_ms | 1.11 | 0.78 |
| osc, ff_hot: startup_ms | 0.81 | 0.51 |
| osc_ea_high, ss_cold: recover_ms | 1.29 | 1.25 |
| osc_ea_low, ss_cold: recover_ms | 1.95 | 0.90 |
| ea_loop, worst corner: pm_deg | 117.8 | 118.2 |
| osc, tt, ten mismatch samples: smallest amp_min_mv | 163.6 | 162.5 |

Frequency, code and the model's effective C at tt are unchanged (code 9, 50.82 kHz, 11.59 pF). The
envelope rings once after the overshoot (about 218, 231 and 212 mV at 1.2, 1.4 and 1.6 ms at ss_cold,
-20 C) and is flat from 2 ms. Kept.

## The model at ss_cold

With W = 2 the real-number model at ss_cold grows from its start level, overshoots to about 0.77 V,
drives ctrl up to about 1.77 V and damps the oscillation to nothing, then grows again from almost
zero about 2 ms later. The transistor core at the same point overshoots to 0.44 V and settles by
0.8 ms, so the model's damping above 0.5 V is too weak. With the level-shifted MI-OTA tail (since
reverted) the osc bench's trim stopped on it at ss_cold, and in the clean-clone .ci/run of commit
7c18427 the model bench at ss_cold found only 10 cycles at the end of its run, so model_agreement had
no figure there. A fourth triode reading at 0.75 V did not cure the quench. M10 and M17 are now
W = 1.5 was tried. Runs with the level-shifted tail (signoff sim of osc at ss_cold):

| W of M10 and M17 | ss_cold, -20 C, 1.7 V: startup_ms | ss_cold, 85 C, 1.7 V: startup_ms | ss_cold, 85 C, 1.7 V: amp_max_mv |
|---|---|---|---|
| 1 | 1.98 | 2.60 | 246.1 |
| 1.5 | 1.25 | 1.47 | 239.2 |
| 2 | no figure, the model quenches | no figure, the model quenches | |

On the present MI-OTA, W = 1.5 did not help the model bench either: `signoff sim
signoff/nenquad.toml model --corner ss_cold` stopped in the fit of C with "b has no rising crossing
after 0.00228 s". W = 2 stays, and model_agreement at ss_cold is listed in signoff/pending until the
model's damping at large swings follows the transistors.

The quench was the model's own: its harmonic terms raised its Gm at large swings, and its error amplifier had no slew. Both are mended in the model (doc/failures.md, under Model).
