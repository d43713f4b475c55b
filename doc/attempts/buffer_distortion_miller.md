# outbuf THD with the switch clocked: direct Miller capacitor on gp

Row: buffer_distortion (buf_kick.thd_pct).

The kick of the demodulator switch pulls about 27 fC out of gp through C4 and M4c, and M4c returns it
only at its 0.2 uA bias. The attempt put a direct Miller capacitor on gp, so that the gate is held by
a capacitor that conducts both ways.

Result (buf_kick and buf_loop benches): 0.10% THD at ff_hot, but the buffer's phase margin fell to 47
to 55 degrees against the 60 of buffer_stability_open and buffer_stability_closed. A 1 MOhm res_high_po
nulling resistor in series cost more margin on gp through its substrate capacitance than it gave.
