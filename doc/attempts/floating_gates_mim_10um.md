# Floating-gate error: 10 um coupling MIMs

Rows: floating_gates_settled, floating_gates_points, floating_gates_mismatch (miota_fg.fg_out_mv, at most 20 mV).

The coupling MIMs of the four input bridges went to 10 um in the schematic and the layout, so that the
well's own capacitance is a smaller share of Cm.

Result (miota_fg on the extracted miota): 19.3 mV at tt, 16.5 mV at ss_cold and 23.7 mV at ff_hot. A
well node of an input bridge has 13 fF to vss and 24 fF in all. The row still misses at ff_hot, where
the pseudo-resistors conduct most and rectify what the well does not follow.
