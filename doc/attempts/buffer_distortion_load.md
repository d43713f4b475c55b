# outbuf THD with the switch clocked: more output capacitance and return paths

Row: buffer_distortion (buf_kick.thd_pct).

1.8 pF more on the output, so that the switch's hold capacitor shares less charge with the pin. Beside
it, a pfet cascode above gp to return the charge and a small diode-connected copy of M14 on gp were
tried.

Result (buf_kick and buf_loop benches): 0.28% THD at ff_hot, with 55 degrees of margin at ff and
-20 C. The pfet cascode does not fit, because an lvt gate sits only 0.24 V below VDD at ff_hot, too
little for two devices, and the diode copy made the THD worse and added offset. A compensation path
that conducts both ways within the headroom of ff_hot is still needed.
