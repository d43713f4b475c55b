# Input range: a wider FVF tail with 22 um attenuation capacitors

Row: input_range (miota_range.range_margin_mv, at least 20 mV).

The pair works while its common source x stays between the saturation voltage of the FVF tail M5
(about 0.35 V) and Vgs of M5 less the saturation voltage of M1, since M1's drain d1 is M5's gate.
Near the low end M5 falls into triode and d1 rises, and the difference in drain voltage between M1 and
M2 moves outR by 10 mV, which is where the bench reads the end of the range. A wider M5 saturates
lower. The attempt took M5 from W 0.5 to 0.6 (L 8) and Cat1 and Cat2 from 19 to 22 um, so that the
attenuation needed less help than in the 24 um attempt.

Result (signoff sim of miota_range at ss_cold and ff_hot on commit 4d14294 with those sizes):
22 um alone had given 52.4 mV at tt, 5.3 mV at ss_cold and 41.9 mV at ff_hot (a run on Rz at 300 um, which does not bear on this bench). With the wider M5 the low end at
ss_cold fell from 0.608 to 0.589 V (margin 24.5 mV), but the top at ff_hot fell from 1.254 to 1.215 V
(margin 3.2 mV). The top moves by twice what the bottom gains, because Vgs of M5 falls with its
overdrive and d1 with it. Reverted.
