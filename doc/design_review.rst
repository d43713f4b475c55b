Design review
=============

The findings below come from a design review of the plan, held before any circuit existed
(D1 to D10), from a second reading of the plan and the specification (R1 to R4), and from
the review of the first cut as it worked at typical (E1 to E11). C1, C2 and C4 record changes of
the architecture made later, and C3 a gap in the documents, with the cases that called for them. Each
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
     - osc at every corner, with the switches clocked from CKOUT. ``make d1-switch-clock``
       (once, at tt, on the design before the gate attenuation) compared it with the
       switches removed and with a bench clock at 49, 50 and 51 kHz: the frequency moved
       by 0.015 kHz and the phase by under 0.05 degrees, and the switches raised the THD of
       VOUT2 from 0.25% to 0.35%.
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
     - miota_ramp (row floating_gates) at every corner. ``make d4-settled-start`` is built
       but gave no result: ngspice finds no operating point of the whole circuit with the
       supply up, and the start with every node at 0 V did not finish in 25 minutes
       (pending d4-settled-start).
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
       stage's current is copied. A MIM across each string cancels the string's own
       distributed lag.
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
     - osc start-up at every corner; osc_ea_low and osc_ea_high hold the error amplifier at
       each rail until 0.5 ms and judge the recovery (rows recovery_ea_low and
       recovery_ea_high).
   * - D9
     - 10 MOhm across an IBIAS pin at 0.57 V lost 5.7% of Iamp.
     - medium
     - A regulated input holds IBIAS near 0.15 V.
     - osc at ff_hot with the real IBIAS source; bias and bias_loop at every corner. The
       amplitude rows at the crossings are not run yet.
   * - D10
     - A tuning curve from the ideal w0 equation misses the oscillator by about 3%.
     - medium
     - The real-number model takes its C1 and C2 and the loss on C1 from a short core
       transient at the middle code, and each code's transconductance from a block run. The
       osc bench takes its code from the model's tuning curve.
     - osc, model (model_agreement) and tuning at every corner. ``make d10-neighbours``
       (once, at tt, on the design before the gate attenuation and before the model) found the
       chosen code 6 nearest to 50 kHz on the core, with 48.84, 50.25 and 51.70 kHz on codes
       5, 6 and 7.
   * - R1
     - With ff transistors against high passives (or ss against low) the poly width term
       adds to the sheet spread and the frequency leaves 46.5 to 53.5 kHz.
     - high
     - None yet. A wide Rset removes the width term but leaves a spread of 1.65 at the
       sign-off corners, wider than the 1.558 that 16 taps of 3% can reach, so it would
       move the miss onto ss_cold and ff_hot.
     - Open, listed in pending. ``make crossings`` ran the pairings once (doc/crossings.md).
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
     - The drawn miota holds all four OTAs' cell (signoff/core.toml).
   * - E1
     - The floating gates had no DC equilibrium: the por switches' wells sat on the gates and
       the pseudo-resistor gates idled at vcm, so both rectified the swing. The 85 C runs
       clipped (THD 29 to 37%).
     - high
     - Each bridge is a symmetric lvt pseudo-resistor pair with its gates and body on its
       own n-well, which two MIMs (13 um for the inputs, 7 um for the class AB gates) hold
       at the middle of the swing; the por switch shares that well. Every well carries a
       well-to-substrate junction in the simulation (spice/core.spice, at the drawn size).
     - miota_fg finds each gate's settled DC at full swing from the cycle-averaged current
       (rows floating_gates_settled at every corner, floating_gates_points,
       floating_gates_mismatch with 10 samples; core:floating_gates_settled on the drawn
       cell). The 85 C osc runs show no clipping (rows distortion_points).
   * - E2
     - At ss_cold the start-up overshoot took OTA2's gates below its NMOS pair's range and
       the circuit stayed at v1 = v2 = 0 V, v3 = 1.58 V.
     - high
     - lvt input pair (W 16, L 2) and 0.72 pF from each gate to vcm, so that a gate moves
       0.58 of its inputs' average and v1 at a rail keeps OTA2 inside its range.
     - miota_range (row input_range) at every corner; osc_latched, osc_ea_low and
       osc_ea_high release the circuit from the latched state and from the error
       amplifier at each rail (rows recovery_latched, recovery_ea_low, recovery_ea_high,
       and recovered_frequency and recovered_amplitude for each, so that a recovery into
       a wrong oscillation fails). The latched state itself is left by the restart block
       (C1).
   * - E3
     - The start-up and amplitude figures measured the buffer's kick after each switch
       edge, not the sine.
     - high
     - Envelope from each cycle's fundamental (measure.cycle_amplitudes, tested with a
       narrow glitch at the peak); osc prints kick_mv and kick_settle_us after each closing
       edge; outbuf was redesigned to settle within 0.6 us at 1.65 uA.
     - osc (row switch_kick) and buf_kick (rows buffer_kick_settling, buffer_supply,
       buffer_distortion, buffer_offset) at every corner and point.
   * - E4
     - ota_loop took its margins at a rail-stuck operating point.
     - high
     - v2 and v3 held at vcm for DC only; the bench stops when the operating point strays
       over 20 mV, and reports margins with outR at the ends of the swing.
     - ota_loop (row ota_stability) at every corner.
   * - E5
     - The trim was centred 3% low and short of the reach over the pairings of transistors
       and passives.
     - high
     - Rset at w = 1.41 um (width term 0.8%), 16 taps of 2.99% recentred on 274.55 kOhm;
       osc prints the reach (code 0 and code 15) at 27 C and says when it picks an end
       code.
     - osc at every corner and point (row frequency); ``make trim-reach`` over every
       pairing and ``make crossings``, both outside CI. The pairings against each other
       remain short of the reach (pending).
   * - E6
     - Mismatch moved the amplitude from 96 to 333 mV over 10 samples.
     - high
     - Copy and sink devices in strong or moderate inversion at L = 2 (M6s, M7s, Ms3, Ms4 at
       W 8; sinks at W 2 to 8).
     - Rows amplitude_mismatch, startup_mismatch and distortion_mismatch with 10 samples.
   * - E7
     - A sample's trim decks and its whole circuit were different dies.
     - high
     - The trim search runs with mismatch off (MC_MM_SWITCH = 0), as a tester would choose
       the corner's code; the whole circuit runs with the sample's mismatch.
     - osc under samples; stretch row frequency_spread prints the spread.
   * - E8
     - ff_hot drew 88.4 uW against 80 uW.
     - high
     - outbuf from 3.35 to 1.65 uA at tt, OTA output stages at 1 uA from ratioed mirrors.
     - Rows power_corners and power_points.
   * - E9
     - Rows judged only at the corners hid failures at the supply and temperature points.
     - high
     - Rows phase_points, distortion_points, amplitude_low_points, amplitude_high_points
       and startup_points.
     - osc at -20 and 85 C and 1.7 and 1.9 V at every corner.
   * - E10
     - ``make osc`` wrote no plot, and CI never ran it.
     - medium
     - The Makefile reads the run folder that signoff writes for the point; .ci/run runs
       ``make osc`` after ``make test``.
     - .ci/run.
   * - E11
     - The floating-gate design was simulated without MIM bottom plates, well junctions or
       wire loads.
     - high
     - miota, cint and the Rset strings are drawn (layout/) and every bench simulates
       their extracted netlists; the well junctions stay in spice/core.spice because
       extraction does not give them.
     - signoff/core.toml (DRC, LVS, extraction) and every nenquad bench that lists a
       drawn cell.
   * - C1
     - Released from the latched state of E2, the core kept the gate charge that por had set at
       the held levels: at tt it oscillated around v1 = 0.2 V (35.2 kHz, 99.5 mV) without
       crossing vcm, and at ss_cold it stayed latched. On silicon a supply dip can leave the same
       state at any corner.
     - high
     - A restart block (cells/restart.sch) repeats por on the four MI-OTAs and erramp for 23 to
       41 us when CKOUT stays at one level for 0.62 to 1.29 ms after por, or stays low for 31 to
       58 us while v1 is below about 0.5 V. The first time-out outlasts a start's growth from
       noise to the comparator's hysteresis (about 0.46 ms at 20,000 per s). The second needs
       v1 far from vcm, which a start from noise never shows.
     - restart (rows restart_quiet, restart_timeout_low, restart_timeout_high,
       restart_timeout_latched) and osc_latched (recovery_latched, recovered_frequency_latched,
       recovered_amplitude_latched) at every corner, and osc at every corner and point, where a
       false restart would move the start-up.
   * - C2
     - At ss, 85 C well junctions pulled the floating gates 50 to 70 mV low; after 12 ms:
       45.79 kHz, 92.75 degrees, 1.38% THD.
     - high
     - Each miota mirrors replica-well leakage into its wells.
     - osc_settled at ss_cold, 85 C; miota_fg.
   * - C3
     - A 1 us ramp left vcm_buf oscillating and a 1 ms ramp the phase outside 88 to 92
       degrees at ss, -20 C; no document named the ramp.
     - medium
     - The datasheet and README state the 20 us ramp.
     - Documents only.
   * - C4
     - Settled amplitude 241 mV at ss, 85 C, 1.9 V: floating-gate offsets moved v1's centre,
       which the detector read against vcm.
     - medium
     - A second erramp pair adds the outputs' mean centre less vcm.
     - settled_amplitude_high; peak_detector_centre.
