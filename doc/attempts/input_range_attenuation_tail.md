# Input range: 23 um attenuation capacitors with a slightly wider FVF tail

Row: input_range (miota_range.range_margin_mv, at least 20 mV).

The 24 um attempt met the row with attenuation alone and the tail-width attempt showed that widening M5
gains at ss_cold's low end half of what it costs at ff_hot's top. Attenuation helps both ends alike,
so the smallest attenuation that meets both corners comes with a small step of M5: Cat1 and Cat2 at
23 um (1.06 pF) and M5 at W 0.55, L 8.

Result (signoff sim of miota_range at tt, ss_cold and ff_hot and of miota_fg at tt, on commit 4d14294
with those sizes): range margin 71.7 mV at tt, 22.9 mV at ss_cold and 29.6 mV at ff_hot, so the row
is met, but the settled floating-gate error at outR is 20.1 mV at tt against 18.4 mV before, over the
20 mV of floating_gates_settled. Reverted.

## What the three attempts showed

The pair keeps outR within 10 mV while x lies between about the saturation voltage of M5 and Vgs of M5
less the saturation voltage of M1. That window is about the threshold of M5 wide, and it sits at a
level set by the thresholds of M5 and of the lvt pair, while the gates swing about vcm = VDD/2 by
the share of one input. At ss_cold the thresholds are high and vcm is 0.85 V, so the window sits high
against the gates (low end short by 38 mV). At ff_hot the thresholds are low and vcm is 0.95 V, so it
sits low (top short by 4 mV). Sizing M5 or the pair moves the window the same way at every corner,
and attenuation narrows the gates' swing at the cost of the floating-gate error at outR. The window
itself had to grow, which the level-shifted FVF tail in the design failures under miota does.
