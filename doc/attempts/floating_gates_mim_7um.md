# Floating-gate error: 7 um coupling MIMs above their wells

Rows: floating_gates_settled, floating_gates_points, floating_gates_mismatch (miota_fg.fg_out_mv, at most 20 mV).

The first extraction at the redesigned sizes had the coupling MIMs of the input bridges in row b, 40 um
away from their bridge wells, and read 46.9 mV at tt. Each well node then carried about 15 fF to vss and
16 to 20 fF to other nets. The attempt moved the 7 um coupling MIMs into row a, directly above their
wells, spaced the wells to follow them and moved the loop capacitors to row b.

Result (miota_fg on the extracted miota): 27.8 mV at tt, with 11 fF to vss and 20 fF in all on a well
node. About 4 fF of that is the n-well itself (33.5 um2), so no placement of a 7 um MIM can reach the
schematic's figure. Editing the extracted netlist to 10 and 12 um MIMs gave 14.8 and 10.6 mV at tt,
which set the next attempt.
