# outbuf THD with the switch clocked: twice the tail and output current

Row: buffer_distortion (buf_kick.thd_pct).

The tail and output currents of outbuf were doubled, so that M4c returns the kick's charge in half the
time.

Result (buf_kick bench): 0.14% THD at ff_hot, with the buffer at 3.8 uA against the 2 uA of the
buffer_supply row.
