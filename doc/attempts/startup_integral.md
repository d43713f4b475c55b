# Start-up at ss_cold: twice the integral current of erramp

Rows: startup, startup_points, recovery_ea_high (osc.startup_ms and osc_ea_high.recover_ms, at most 2 ms).

On the design of commit b2260a8, start-up at ss_cold took 2.55 ms: the amplitude overshoots to about
580 mV and ctrl climbs from its preset of 1.31 V to about 1.46 V at about 0.13 V/ms. The attempt gave
M10 and M17 of erramp W = 2 instead of 1, which doubles the integral current (ea_loop's integrator gain
3572 per s at ss_cold against 1467).

Result (signoff sim of osc at every point of ss_cold, tt and ff_hot, and of osc_ea_high at ss_cold):
the overshoot decayed by 1.1 ms, but the envelope then swung from 204 to 249 mV, and start-up read
3.70 ms at ss_cold, 0.90 ms at tt and 0.71 ms at ff_hot; recovery from ctrl at VDD took 3.20 ms at
ss_cold. The model's fitted C moved from 11.59 to 12.08 pF, so tt took code 10 (52.30 kHz).
Reverted.
