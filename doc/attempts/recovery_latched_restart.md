# Recovery from the latched state: restart block on CKOUT

Rows: recovery_latched, recovered_frequency_latched, recovered_amplitude_latched
(osc_latched.recover_ms at most 2 ms, osc_latched.f_khz 46.5 to 53.5 kHz, osc_latched.amp_min_mv
at least 160 mV).

A new cell, restart, times each level of CKOUT with about 2.5 nA into 3.3 pF. When CKOUT stays at
one level for 0.62 to 1.29 ms after por (ff_hot to ss_cold), it repeats por on the four MI-OTAs and
erramp for 23 to 41 us. The gates are then set again where the nodes are, and the error amplifier
is preset, so the core starts again from noise.

Result (signoff sim of osc_latched at tt, ss_cold and ff_hot on commit 28e541c, against signoff sim
of commit 41c3d19 before it):

| Corner | recover_ms | f_khz | amp_min_mv | Before |
|---|---|---|---|---|
| tt | 1.52 | 50.83 | 200.3 | 1.49 ms into 35.23 kHz and 99.5 mV |
| ss_cold | 2.78 | 48.93 | 210.0 | stays latched, no figure |
| ff_hot | 1.11 | 48.96 | 187.6 | 1.29 ms, 48.95 kHz, 187.3 mV (clean-clone CI) |

The same decks run directly in ngspice with rst saved gave identical figures. The restart fired
1.02 ms into the tt run and 1.42 ms into the ss_cold run, and the start-up after
it took 0.97 ms at tt and 1.82 ms at ss_cold. signoff sim of osc on the same commit showed no restart at the three corners:
CKOUT toggled from 1 to 10 us after por on and never paused for more than 14 us. Its switch_kick at
tt read 2.60 us, from one of eight VOUT2 kicks whose slow tail peaked at 1.18 mV 2 us after the
edge (0.76 us on commit 41c3d19, where the same tails run from -0.47 to +0.73 mV). Kept, because tt
and ff_hot now meet all three rows and
ss_cold recovers into the right oscillation. recovery_latched still missed at ss_cold, where the
start-up alone takes 1.82 ms, and a third timer on v1 was added next
(doc/attempts/recovery_latched_v1_timer.md).
