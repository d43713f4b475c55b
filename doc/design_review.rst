Design review
=============

The findings below come from a design review of the plan, held before any circuit existed
(D1 to D10), and from a second reading of the plan and the specification (R1 to R4). Each
has the failing case as it was shown, its severity, what was changed, and the test or run
that now covers it. Where a covering run needs the other
corners or the crossings, that is said, and the missing part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A demodulator switch closing onto a held 1 pF moved the bare 10.6 pF integrating
       nodes by up to 34 mV every cycle (THD 4 to 7%, phase 86.7 to 88.5 degrees).
     - high
     - Three class AB unity buffers drive VOUT1 to VOUT3; C1, C2 and v1 stay inside.
     - osc at every corner, with the switches clocked from CKOUT. The comparison with the
       switch removed and with a bench clock at 49, 50 and 51 kHz is not built yet.
   * - D2
     - One shared MI-OTA at 4.5 uA could not be fast enough for OTA1 and stable as OTA4,
       whose outR drives three OTA inputs, a buffer, the comparator and the peak detector.
     - high
     - OTA4 keeps the shared cell. Its load is light because the buffers take the pins,
       and a nulled Miller capacitor sets about 4 MHz of unity gain in every OTA.
     - ota_loop at every corner breaks each OTA's outR loop in place in the core with its
       real loads and prints the smallest margin. OTA1 reaches about 4.3 MHz at tt, short
       of the planned 6 MHz; the quadrature is judged directly by the phase row.
   * - D3
     - Weak-inversion detector followers conduct only near the peaks, so a replica at
       their average current would settle the loop near 270 mV.
     - high
     - The replica runs at the detectors' peak current density; Ramp comes from the
       peakdet transfer run.
     - peakdet (row peak_detector) at every corner; amplitude rows in osc.
   * - D4
     - After the supply ramp the floating gates sit about 0.1 V off and take up to 0.4 s to
       recover at ss_cold.
     - high
     - por turns the pseudo-resistors on, and lvt switches across every input capacitor
       equalise the gates in por, because the standard pseudo-resistors are too weak at
       ss_cold. Floating-gate simulations use gmin = 1e-15.
     - miota_ramp (row floating_gates) at every corner. The osc run at ss_cold from a
       settled operating point, for comparison, is not built yet.
   * - D5
     - Four switched segments reach only 1.465 in range, short of the corner spread.
     - high
     - trim_dec selects one of 16 geometric taps of 3% (range 1.558); Rset keeps
       w = 0.35 um so that the poly width term cancels part of the sheet spread.
     - The osc bench writes the tuning curve at every corner; the frequency row runs at
       -20 and 85 C and at 1.7 and 1.9 V at each corner.
   * - D6
     - Copying the whole outR stage current added the feedback capacitor's current and led
       the integrator by 1.5 to 2 degrees.
     - high
     - Rset returns into a sense node held at vcm by its own amplifier, and only that
       stage's current is copied.
     - miota_phase (row copy_phase) at every corner; phase_deg in osc.
   * - D7
     - With its body at VSS the triode device needed over 1.62 V of gate at ss_cold.
     - high
     - nfet_01v8_lvt pair in an isolated p-well at vcm, gate driven about the channel
       midpoint through a 0.65 capacitive divider.
     - osc prints the error amplifier's margin to each rail (rows ea_margin_low and
       ea_margin_high) at every corner.
   * - D8
     - Nothing set the error amplifier at power-up, so start-up took 3 to 9 ms or never
       grew.
     - high
     - por presets the integrator and a replica clamp holds it just below conduction.
     - osc start-up at every corner. The runs with the error amplifier output forced to
       each rail at t = 0 are not built yet.
   * - D9
     - 10 MOhm across an IBIAS pin at 0.57 V lost 5.7% of Iamp.
     - medium
     - A regulated input holds IBIAS near 0.15 V.
     - osc at ff_hot with the real IBIAS source; bias and bias_loop at every corner. The
       amplitude rows at the crossings are not run yet.
   * - D10
     - A tuning curve from the ideal w0 equation misses the oscillator by about 3%.
     - medium
     - The osc bench fits the frequency of a short core transient at the middle code and
       scales it by each code's measured transconductance.
     - osc at every corner. The model bench and the comparison of the chosen code with
       its neighbours are not built yet.
   * - R1
     - With ff transistors against high passives (or ss against low) the poly width term
       adds to the sheet spread and the frequency leaves 46.5 to 53.5 kHz.
     - high
     - None yet. A wide Rset removes the width term but leaves a spread of 1.65 at the
       sign-off corners, wider than the 1.558 that 16 taps of 3% can reach, so it would
       move the miss onto ss_cold and ff_hot.
     - Open, listed in pending. The crossings have not been run.
   * - R2
     - The output buffers, the MI-OTA sense loop and the IBIAS regulation had no
       stability check, and a buffer ringing after each switch edge could pass every row.
     - medium
     - Rows of our own at every corner. The sense loop had 28 degrees at ss_cold and now
       has a nulling resistor.
     - buf_loop (switch open and closed), sense_loop and bias_loop at every corner.
   * - R3
     - A bench switch clocked at a fixed 50 kHz drifts against the oscillator, so the kick
       on VOUT2 can miss its peaks and the THD row can pass a buffer that fails in use.
     - medium
     - The benches clock the switches from CKOUT through an inverter chain on the bench
       supply; the VOUT2 switch closes at the positive peak of VOUT2 in every cycle.
     - osc and testmode at every corner.
   * - R4
     - An OTA4 variant would be left out of the layout and of the extracted core.
     - medium
     - No variant was needed: OTA4 is the same miota cell, so all four OTAs are drawn and
       extracted together.
     - Layout is not built yet (pending).
