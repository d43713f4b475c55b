# Recovery from the latched state: restart with the integrating nodes pulled to vcm

Rows: recovery_latched, recovered_frequency_latched, recovered_amplitude_latched
(osc_latched.recover_ms at most 2 ms, osc_latched.f_khz 46.5 to 53.5 kHz, osc_latched.amp_min_mv
at least 160 mV).

The first version of the restart block repeated por on the core and erramp when CKOUT stopped, and
also pulled v1, v2 and v3 to vcm through three nfet_01v8_lvt switches (W 2, L 0.15) while its pulse
was high.

Runs: the osc_latched deck that signoff sim wrote on commit 41c3d19 at tt and ss_cold (whole.sp, with
the trim code of that run), run directly in ngspice with the new nenquad level and the restart
netlist added, and signoff sim of osc_latched at ff_hot on the same design.

Result: at ss_cold the restart fired at 1.42 ms and the core oscillated again at 48.86 kHz, but the
amplitude was still settling at 4 ms (346 to 357 mV), so recover_ms read the run length (3.50 ms).
The run took about 7 minutes against 3. The tt run had not finished after 16 minutes of CPU and
was stopped, and signoff sim at ff_hot stopped at the bench's 15 minutes. Short runs of 0.3 ms at
tt took 9 s without the switches and over 139 s with them, also with standard nfets at L 0.5.
Reverted: without the switches the runs take their usual time and recover into the right
oscillation (doc/attempts/recovery_latched_restart.md).
