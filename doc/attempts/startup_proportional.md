# Start-up at ss_cold: twice the proportional gain of erramp

Rows: startup, startup_points, recovery_ea_high (osc.startup_ms and osc_ea_high.recover_ms, at most 2 ms).

After the first attempt showed a swinging envelope, the second gave the loop more phase margin
instead: Rp (R2 of erramp) at twice its length, about 3 MOhm, with the integral current as before.
ea_loop gave a proportional gain of 0.60 against 0.34 at ss_cold and the zero at 383 Hz against 689 Hz.

Result (signoff sim of osc at ss_cold at -20 C and 1.7 V and at 85 C and 1.7 V, at tt and at ff_hot,
and of osc_ea_high at ss_cold): start-up 2.24 ms at ss_cold, 2.90 ms at ss_cold, 85 C and 1.7 V,
1.40 ms at tt and 1.01 ms at ff_hot; recovery from ctrl at VDD 2.26 ms at ss_cold. The envelope at
ss_cold still moved by 5 to 10% after the decay. Reverted.
