# Amplitude over mismatch: four copies of the Iamp mirror

Row: amplitude_mismatch (osc.amp_min_mv over the ten mismatch samples at tt, at least 160 mV),
with peak_detector (peakdet.pk_err_mv, within 10 mV at every corner) kept.

With the centre reference in place (doc/attempts/amplitude_high_points_centre_reference.md) the
ten samples at tt read 157.15 to 227.36 mV (signoff sim of osc with the second erramp pair at its
first size). In the whole-circuit decks of samples 1, 3 and 7, run again by hand with peakdet's
nodes saved, Iamp x Ramp read 211.0, 175.6 and 218.4 mV and erramp's input offset -0.4, -8.9 and
+4.9 mV, so the reference current and the error amplifier set most of the spread. A DC deck of
bias, vcm_buf and peakdet over 40 seeds at tt put Iamp x Ramp at 199.5 mV with 8.8 mV of standard
deviation, 1.6% of it (3.3 mV) in Iamp itself and most of the rest in the Vt mismatch of M8 and M9.

The attempt made M8 and M9 four parallel copies each of the 1 x 32 um device (M8b to M8d, M9b to
M9d). In the same 40-seed deck the spread fell to 5.7 mV, but each copy carries a quarter of the
current, deeper in weak inversion, where M9's higher drain voltage raises its current more: at tt
Iamp x Ramp rose from 200.6 to 211.7 mV without mismatch. With Ramp cut to 1012 um for 200 mV at
tt, peakdet's error read 0.3 mV at tt and -30.4 mV at ff_hot (signoff sim of peakdet), against
-1.8 and -5.5 mV with the single pair. Not kept: peak_detector fails at ff_hot.
