# Phase over mismatch: the output buffers' tail copy at four fingers, then two

Row: phase_mismatch (osc.phase_deg, 88 to 92 degrees), ten mismatch samples at tt.

Each output buffer lags its input by about 1.8 degrees at 50 kHz, set by its tail current through
the input pair's gm against C4. The tail is a copy of the 0.5 uA reference diode M12 (11 units of
1 x 1 um) by one unit, M19, an lvt pfet of 1 x 1 um. An AC deck of the bias block and three
outbufs, each with 2.5 pF, over 30 seeds at tt (run by hand) gave 0.48 degrees (one standard
deviation) between two buffers' phases; the nfet half of the copy (M2, M3, M9 at L = 16) changed
nothing (0.47), so M19 sets it.

The attempt made M19 four fingers (1 x 4 um) and the nfet diode M2 four fingers (8 x 4 um), so
that the tail stays at 8 units: 0.30 degrees between two buffers in the same deck. signoff sim of
buf_loop and buf_kick at tt, ss_cold and ff_hot over the points then missed buffer_offset
(-8.35 mV at ff, 85 C, 1.7 V), buffer_supply (2.28 uA at ff, 85 C, 1.9 V), buffer_input_range and
buffer_startup. The cascode M19c, still 1 um wide, carried four units and left M19 89 mV of
source-drain voltage against its 78 mV Vdsat at ff, 85 C and 1.7 V. A wider M19c would restore
that, but the three extra units add about 0.1 uA to a buffer_supply that read 1.90 uA at ff, 85 C
and 1.9 V against its 2 uA. Reverted.

Then two fingers: M19 at 1 x 2 um, M2 at 8 x 2 um and M19c at 4 x 2 um, so that M19c carries two
units at its old density. The AC deck gave 0.36 degrees between two buffers. signoff sim of
buf_loop and buf_kick over the points met every buffer row but buffer_distortion, which was open
before (0.306% at ff, 85 C, 1.9 V against 0.331%), with buffer_supply at 1.977 uA against its
2 uA at ff, 85 C and 1.9 V. The deck of tt sample 1 from the clean-clone .ci/run of 959723a, with
this outbuf swapped into its cells and run by hand, read 88.028 degrees. Kept.
