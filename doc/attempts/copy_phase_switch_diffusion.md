# copy_phase on the extracted strings: tap switches with the sense node on their middle contacts

Row: copy_phase (miota_phase.copy_phase_deg, -0.3 to 0.3 degrees).

With rset_trim drawn and extracted (commit 8c4b6c5), `signoff sim signoff/nenquad.toml miota_phase
--samples 0` reads -0.264 degrees at tt, -0.328 at ss_cold and -0.230 at ff_hot, against -0.213,
-0.271 and -0.180 on the schematic string (commit 41c3d19), so the row misses at ss_cold. The first
guess was the sense node, which the extraction loads with every switch's diffusion and the b lines
(60 fF of wiring, and two outer contacts of each finger pair).

The attempt moved b to the shared middle contact of each finger pair and the tap to the two outer
contacts, joined beyond the fingers, which took the sense node's wiring to 52 fF and halved its
diffusion. Result (the same command, on commit 8c4b6c5 with that change to layout/rset_string.tcl):
-0.279 degrees at tt, -0.346 at ss_cold and -0.242 at ff_hot. Reverted.

The figure is the string's own lag. miota_phase takes the voltage across the string as the Rset
current, and against the current that enters the sense node (a 0 V source between the string and
sense in a copy of the deck) the copy lags by only 0.019 to 0.025 degrees at the three corners. The
extra lag comes from the contact heads of the 48 units (0.88 fF to vss at every unit node), which
the kit's model leaves out. An AC run of rset_trim alone at ss_cold and code 8 gives 0.296 degrees of
lag, 0.251 with the unit-node capacitances taken out, and 0.270 with 24 units of twice the length in
place of 48 (a scratch build, not committed), which would bring copy_phase to about -0.30 degrees and
no further. This record does not show the row out of reach.
