# copy_phase on the extracted strings: a lead capacitor across each string

Row: copy_phase (miota_phase.copy_phase_deg, -0.3 to 0.3 degrees).

The row missed at ss_cold because of the string's own lag. The body and the contact heads of
the extracted string load every unit node to substrate, and a distributed RC line into a virtual
ground passes a current that lags v/R by about w R C / 6. The copy itself lags the current that
enters the sense node by only about 0.02 degrees (doc/attempts/copy_phase_switch_diffusion.md).

We put a MIM (Cff, W = L = 5 um, about 53 fF at typical) across each string, from a to b, so that
w R Cff cancels the lag. Both terms scale with R, so the correction follows the corners and most
of the trim range. Cff is part of the generated schematics of rset_trim and rset_damp
(scripts/rset_string.py) and is drawn by one procedure of the shared string script, right of the b
strap. The bottom plate faces the substrate, so it goes on a, which the OTA drives, and a reaches
it on metal3 along the bottom pads. The top plate joins b on metal4. Magic adds 1.9 fF from a to b
and 10.6 fF from a to vss (plate and line). rset_damp gets the same capacitor, for two reasons.
Its own lag is larger (1.2 times the resistance on longer units), and OTA2's and OTA3's v1 terms
into C2 nearly cancel. A lead in one of them only would leave a quadrature current from v1 into
C2 of about the size of Cq and move the oscillator's phase by far more than the copy does.

The size came from scratch copies of the miota_phase deck with an ideal capacitor and then with
the kit's MIM in place of the extracted one. In those runs the lead is about 0.005 degrees per
fF at tt, so 40 fF gave -0.100, -0.059 and -0.049 degrees at ss_cold, tt and ff_hot, and 60 fF
gave 0.010, 0.040 and 0.039. With a MIM of 5 um on rset_damp in the same deck (ctrl at 0), its
string read -0.013 to -0.036 degrees against -0.275 to -0.416 without it. The MIM also follows
the passive corners the right way (high at ss_cold, where the string lags most).

## Results

Every run below is `signoff sim` on commit c468ef5 with the change (the design of ee98016,
where miota_phase and sense_loop give the same figures again), on the extracted cells
(`make netlists cosim extract` first). The "before" figures of miota_phase and sense_loop come
from the same commands on c468ef5 without the change, the others from the clean-clone .ci/run of
commit 7c18427. The osc bench has injected its start-up noise as seeded tones since c468ef5, and
osc was not run on c468ef5 without the change, so a small part of the osc differences may be the
bench's.

| Run | Before | After |
|---|---|---|
| miota_phase, copy_phase_deg at tt, ss_cold, ff_hot | -0.257, -0.318, -0.224 | 0.026, 0.040, -0.007 |
| osc, tt (27 C, 1.8 V): code, f_khz, phase_deg | 8, 50.263, 89.644 | 8, 50.274, 89.390 |
| osc, ss_cold, -20 C, 1.7 V: code, f_khz, phase_deg | 15, 49.824, 89.331 | 15, 49.820, 89.067 |
| osc, ss_cold, -20 C, 1.7 V: startup_ms, kick_settle_us, ea_margin_high_mv | 1.226, 0.574, 238.6 | 1.205, 0.573, 245.2 |
| osc, ss_cold, 85 C, 1.7 V: code, f_khz, phase_deg | 15, 46.635, 91.446 | 15, 46.651, 91.185 |
| osc, ff_hot, -20 C, 1.9 V: code, f_khz, phase_deg | 0, 53.400, 88.839 | 0, 53.382, 88.549 |
| tuning, tt: reach_low_pct, reach_high_pct, step_max_pct | -20.755, 22.477, 2.971 | -20.736, 22.463, 2.966 |
| sense_loop, pm_deg at tt, ss_cold, ff_hot | 67.53, 66.41, 64.43 | 63.99, 61.98, 61.95 |
| model, tt: freq_err_pct | -0.516 | -0.478 |
| miota_fg, ff_hot, 85 C, 1.9 V: fg_out_mv | 21.8 | 21.77 |
| ota_loop, pm_deg at tt, ff_hot | 54.12, 54.10 | 54.11, 54.09 |

Commands:

    signoff sim signoff/nenquad.toml miota_phase --samples 0
    signoff sim signoff/nenquad.toml osc --corner tt --samples 0 --at temp=27 --at vdd=1.8
    signoff sim signoff/nenquad.toml osc --corner ss_cold --samples 0 --at temp=-20 --at vdd=1.7
    signoff sim signoff/nenquad.toml osc --corner ss_cold --samples 0 --at temp=85 --at vdd=1.7
    signoff sim signoff/nenquad.toml osc --corner ff_hot --samples 0 --at temp=-20 --at vdd=1.9
    signoff sim signoff/nenquad.toml tuning --corner tt --samples 0
    signoff sim signoff/nenquad.toml sense_loop --samples 0
    signoff sim signoff/nenquad.toml ota_loop --samples 0
    signoff sim signoff/nenquad.toml model --corner tt --samples 0
    signoff sim signoff/nenquad.toml miota_fg --corner ff_hot --samples 0 --at temp=85 --at vdd=1.9

The row reads the middle code. The lag grows with the square of the string's length and the
lead only in proportion, so the copy now leads at code 15 and lags at code 0. Scratch copies of
the miota_phase decks above with another tap selected read, before and after the change:
-0.455 and -0.102 degrees at tt and code 0, -0.164 and 0.069 at tt and code 15, -0.374 and -0.103
at ff_hot and code 0 (its trimmed code), -0.203 and 0.092 at ss_cold and code 15 (its trimmed
code). Before the change code 0 was outside the row's limits at tt and ff_hot.

The oscillator's phase fell by 0.25 to 0.29 degrees at the four points, as expected from the
lag that OTA1 and OTA2 no longer add. The extremes are still the same two points, so the span
moved from 88.84 to 91.45 degrees to 88.55 to 91.19 degrees. The smallest margin to 88 to 92
degrees is 0.55 degrees as before, now at the low end. The chosen codes, the frequencies and the
trim rows at tt did not move by more than 0.04%.

The sense_loop bench represents Rset by OTA4's single resistor. Cff loads the sense node
wherever outR holds still, so the bench now carries the same MIM from outR to sense. The margin
of the sense loop falls by 2.5 to 4.4 degrees, to 61.95 degrees at ff_hot against 60. OTA4,
which has no Cff, keeps the former figures. A smaller MIM buys little: in scratch copies of the
sense_loop decks, 4 um gives 62.77, 62.11 and 65.13 degrees at ff_hot, ss_cold and tt.

In ota_loop the margins of OTA1 to OTA3 move by at most 1.2 degrees, and OTA4 still sets the row. At ss_cold the bench stops on its state check
(sense1 31.4 mV and sense3 27.9 mV off vcm) as it did in the run of 7c18427 (37.5 and 27.9 mV),
and the margins it prints before stopping are within 1.2 degrees of that run's.

In signoff/core.toml, `signoff run signoff/core.toml --only drc,lvs` passes on all four drawn cells
(the kit's KLayout deck and Magic's rules, LVS with the MIM). The bounding boxes grow by the MIM's
column: rset_trim from 8836 to 9404 um2 and rset_damp from 22058 to 23223 um2.

Kept.
