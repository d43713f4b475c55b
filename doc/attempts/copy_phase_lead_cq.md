# Oscillator phase after the strings' lead capacitor: Cq at 7.6 um

Rows: phase and phase_points (osc.phase_deg, 88 to 92 degrees).

The lead capacitor across each Rset string (doc/attempts/copy_phase_lead_cap.md) took 0.25 to
0.29 degrees off the oscillator's phase, so the span over the points moved from 88.84 to 91.45
degrees to 88.55 to 91.19 degrees, 0.55 degrees inside the low limit. Cq from v1 to v2 leads v2,
so a smaller Cq raises the phase. From the earlier step of 8.5 to 7.9 um (0.25 degrees at both
ends), 7.6 um was expected to add about 0.12 degrees and centre the span.

Result, signoff sim on commit c468ef5 with the lead capacitor and xcq at W = L = 7.6 um in
spice/core.spice (a copy of the worktree built with `make netlists cosim extract`):

| Point | Cq 7.9 um | Cq 7.6 um |
|---|---|---|
| osc, ss_cold, 85 C, 1.7 V: phase_deg, f_khz | 91.185, 46.651 | 91.259, 46.670 |
| osc, ff_hot, -20 C, 1.9 V: phase_deg, f_khz | 88.549, 53.382 | 88.586, 53.406 |

Commands:

    signoff sim signoff/nenquad.toml osc --corner ss_cold --samples 0 --at temp=85 --at vdd=1.7
    signoff sim signoff/nenquad.toml osc --corner ff_hot --samples 0 --at temp=-20 --at vdd=1.9

The phase rose by only 0.04 to 0.07 degrees, and the frequency at ff_hot, -20 C and 1.9 V, which
is 0.2% under its limit of 53.5 kHz, rose by 0.05%. The low end gains 0.04 degrees of margin
and the tightest frequency point loses a fifth of its margin. Reverted, and Cq stays at 7.9 um.
