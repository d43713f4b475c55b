# outR loop margin: Rz at 250 um (reverted)

Row: ota_stability (ota_loop.pm_deg, at least 60 degrees).

Rz, the nulling resistor in series with the Miller capacitor Cc, went from 100 to 250 um of 0.35 um
res_high_po (about 280 kOhm), which puts the zero near OTA4's unity gain on the loaded v1. ota_loop
also holds every floating node at its capacitive level from this attempt on.

Result on its own branch (signoff sim of ota_loop at tt, ss_cold and ff_hot, commit 1e2a78b): 69.3,
71.5 and 66.1 degrees, OTA4 in the outR2-high state at each corner.

The whole circuit at ff_hot, -20 C and 1.9 V breaks into an oscillation near 13 MHz about 80 us
after the supply ramp, with v1 swinging from 0.03 to 1.12 V (the osc bench's deck run to 90 us on
commit c468ef5 with this miota). Above the zero the loop gain of an OTA flattens at about the
feedback share times gm times Rz, and with the pair at ff and -20 C that comes near 1. ota_loop runs
only tt, ss_cold and ff_hot (85 C), so it never saw the cold ff pair. The osc run at that point then
ran past the bench's 15 minutes. Reverted.
