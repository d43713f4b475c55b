# Phase over mismatch: the amplitude reference matched

Row: phase_mismatch (osc.phase_deg, 88 to 92 degrees), ten mismatch samples at tt.

The clean-clone .ci/run of commit 83b3728 read 87.846 degrees at sample 1, with 255 to 267 mV on
the outputs and 0.64% THD. The amplitude reference was matched (peakdet's M8 and M9 at 1 x 32 um,
its followers at 2 x 4 um, erramp's input pair at 4 x 8 um, M10 and M17 at 10 x 3 um, M11 and M12
at 20 x 1 um, Ramp 1068 um), so that sample 1 settles near 200 mV.

Result (the ten tt sample decks of that run, with the new peakdet and erramp netlists swapped into
each deck's cells and run to 3 ms by hand): sample 1 at 220.95 to 231.25 mV, 0.60% THD, and
87.97 degrees between VOUT1 and VOUT2 from rising crossings (88.90 between their fundamentals).
The same deck read 88.63 degrees between the core nodes v1 and v2, so the output buffers took
0.66 degrees of it. Kept for the amplitude (doc/failures.md, Amplitude loop); the row stays open.
