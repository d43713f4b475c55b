# Input range: gate attenuation capacitors at 24 um

Row: input_range (miota_range.range_margin_mv, at least 20 mV).

On the design of commit 4d14294 the margin is 26.3 mV at tt, -17.7 mV at ss_cold and 15.7 mV at
ff_hot. At ss_cold the low end limits (range 0.605 V against a gate level of 0.587 V with v1 at
VSS), and at ff_hot the top (1.258 V against 1.242 V). More attenuation shrinks the gates' swing on
both sides at once, so the attempt took Cat1 and Cat2 from 19 to 24 um (0.72 to 1.15 pF), which
lowers the share of one input on its gate from 0.308 to 0.257 at tt.

Result (signoff sim of miota_range at tt, ss_cold and ff_hot and of miota_fg at tt and at ff_hot,
85 C and 1.9 V, on commit 4d14294 with Cat1 and Cat2 at 24 um): range margin 70.4 mV at tt, 20.3 mV at
ss_cold and 59.0 mV at ff_hot, so the row is met. The settled floating-gate error at outR rose from
18.4 to 20.1 mV at tt and to 25.8 mV at ff_hot, because the same gate error reaches outR through a
smaller share, and the bridges see more of the input swing across them. floating_gates_settled would
then miss at tt as well as at ff_hot. Reverted.
