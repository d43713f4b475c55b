# Recovery from the latched state: a third restart timer on v1

Rows: recovery_latched, recovered_frequency_latched, recovered_amplitude_latched
(osc_latched.recover_ms at most 2 ms, osc_latched.f_khz 46.5 to 53.5 kHz, osc_latched.amp_min_mv
at least 160 mV).

The CKOUT timers of the restart block must outlast a start's growth from noise, so at ss_cold the
restart came 0.92 ms after the release and recovery read 2.78 ms
(doc/attempts/recovery_latched_restart.md). A start from noise keeps v1 near vcm, while every
latched state we saw holds it far below. A third timer (10 nA into 0.75 pF) now runs only while
CKOUT is low and v1 is below about 0.5 V, where an nfet on v1 no longer sinks the 10 nA of its
load. It restarts the core after 31 to 58 us (restart bench: 44 us at tt, 58 us at ss_cold, 31 us
at ff_hot). While the bench holds v1 at 0 V, it repeats por about every 0.1 ms.

Result (signoff sim of osc_latched at tt, ss_cold and ff_hot on commit fb32fba):

| Corner | recover_ms | f_khz | amp_min_mv |
|---|---|---|---|
| tt | 0.91 | 50.83 | 200.9 |
| ss_cold | 1.51 | 48.93 | 215.9 |
| ff_hot | 0.83 | 48.97 | 187.1 |

The bench releases at a fixed 0.5 ms, so the restart's phase against the release is fixed too. The
ss_cold deck of that run, run directly in ngspice with the release moved to 0.46 and 0.54 ms and
rst saved, gave 1.55 and 1.57 ms (48.93 and 48.92 kHz, 215.9 and 214.8 mV), with the first
restart 36 and 55 us after the release.

signoff sim of osc on the same commit shows no restart at the three corners, where CKOUT toggles
from 2 to 10 us after por on and never pauses for more than 14 us: tt 50.81 kHz, start-up 1.10 ms,
208.2 to 213.1 mV, 90.59 deg, THD 0.31%, 66.98 uW, switch_kick 0.69 us; ss_cold 48.93 kHz,
1.99 ms, 217.9 to 223.1 mV, 90.13 deg, 0.33%, 63.70 uW, 0.58 us; ff_hot 48.96 kHz, 0.82 ms, 188.1
to 194.6 mV, 90.68 deg, 0.35%, 64.84 uW, 0.79 us. THD at ss_cold reads 0.33% against 0.25% on
commit 41c3d19, yet harmonics 2 to 5 of VOUT2 taken on a finer grid (2000 points a cycle) agree
within 0.01% between the two runs. The difference lies in how the 256 points a cycle of the THD
measurement catch the 0.3 us switch kicks. At the points where the start is slowest and where
the power is highest (ss_cold at 85 C and 1.7 V, ff_hot at -20 C and 1.9 V) osc shows no restart
either, with start-up 2.61 and 0.75 ms and power 50.52 and 77.09 uW. Kept: the three rows are met
at the three corners.
