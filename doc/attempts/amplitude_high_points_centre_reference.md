# Amplitude at ss, 85 C: a replica that stands on the outputs' own centre

Rows: amplitude_high_points (osc.amp_max_mv at 4 ms) and settled_amplitude_high
(osc_settled.amp_max_mv at 12 ms), each at most 240 mV, at ss_cold's devices and passives, 85 C and
1.9 V; amplitude_mismatch (at least 160 mV over the ten samples at tt) and peak_detector kept.

Before: 243.45 mV at 4 ms (clean-clone .ci/run of 61e5d18) and 241.04 mV after 12 ms, 232.57 mV at
1.7 V (signoff sim of osc_settled on e2b8ebd with the settled row).

Cause, from a peakdet transfer deck at ss, 85 C and 1.9 V with the bias block, vcm_buf and v1 and
v3 as ideal antiphase sines (amplitude where vpk meets vrep): 231.1 mV with both centres at vcm,
239.6 mV with v1's centre 17 mV low, 244.9 mV with it 30 mV low and 220.9 mV with it 17 mV high.
The full-wave detector reads the higher of the two peaks against vcm, and when one output sits
low the other charges the hold node alone, once a period. Iamp x Ramp itself is 233.5 mV there.

Change: RA1 and RA3 (res_xhigh_po, 0.35 x 1356 um, about 10 MOhm each) average v1 and v3 into a
node whose signal cancels; M12 follows it (cenf) and M13 follows vcm (cmf), both 4 x 8 um lvt on a
unit each. erramp takes cmf and cenf on a second pair with its own tail, equal to the first, so
the loop settles where vpk - vrep equals cenf - cmf. In the same deck, with erramp's two inputs
read as (vpk - vrep) - (cenf - cmf), the amplitude reads 228.7 to 231.2 mV over those centre
offsets and over both centres 20 mV high.

First whole-circuit runs (signoff sim): osc at ss_cold, 85 C, 1.9 V 231.64 mV at 4 ms;
osc_settled 232.99 and 224.08 mV at 1.9 and 1.7 V after 12 ms. The ten samples at tt then read
157.15 to 227.36 mV: the second pair doubles the current in erramp's load mirrors, whose mismatch
then counts twice at the input. A DC deck of erramp alone over 40 seeds put its input offset at
3.7 mV (one standard deviation) with one pair and 5.6 mV with two. The pairs (4 x 32 um) and the
load mirrors (M8, M9, M13, M14 at 32 um, M10 and M17 at 12 um, M11 and M12 at 4 um, the same
lengths and current ratios) are now four times the area: 3.05 mV in the same deck, and ea_loop's
phase margin 123 to 131 degrees.

Result with the larger erramp (signoff sim): osc_settled 234.24 and 225.39 mV after 12 ms at 1.9
and 1.7 V, with 46.91 and 46.80 kHz, 90.93 and 91.05 degrees and 0.38% THD; the ten samples at tt
164.01 to 226.6 mV, phase 88.42 to 90.47 degrees; peakdet's error -5.5 to -1.8 mV and -4.9 to
-0.8 mV with v1's centre 20 mV low. Kept. The 10 MOhm to the centre node adds about 80 fF and a
loss of about 0.1 uS to C2, which lowers the frequency at ss, 85 C by about 0.1 kHz.
