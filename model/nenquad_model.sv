// Real-number model of the nenquad quadrature oscillator.
//
// Two integrators on the effective capacitance C give C dv2/dt = Gm1 v1 and
// C dv3/dt = Gm2 (v2 - v1) + Gm3 v1 with v1 = -v3, which is
// s^2 C1 C2 + s C1 (Gm3 - Gm2) + Gm1 Gm2 = 0. The amplitude loop holds the peak of
// v1 and v3 at the detector's set point by raising Gm3 with the triode NMOS across
// Rset3. Every parameter comes from block simulations at one corner, read from PARAMS.
//
// The OTAs' Gm holds within 0.1% from 20 mV to 0.7 V and their harmonics keep their ratio to
// the fundamental over that range (block runs of miota with either string), so each OTA's
// harmonic terms are scaled to the present amplitude A: i = Gm (v + c2 A0 v^2 / A +
// c3 A0^2 v^3 / A^2), with c2 and c3 fitted at A0. The error amplifier's pair steers its whole
// tail for a large error, so its integral and proportional paths share one current that
// saturates: rate = S tanh(Ki e / S), d(integral)/dt = rate, ctrl = integral + Kp / Ki rate.

`timescale 1ns / 1ps

module nenquad_model #(
    parameter string PARAMS = "nenquad_model.params",
    parameter real   STEP_NS = 100.0
) (
    input  logic [3:0] trim,
    output real        vout1,
    output real        vout2,
    output real        vout3,
    output real        ctrl,
    output logic       ckout
);

  localparam int Taps = 16;
  localparam int TriodePoints = 64;
  localparam int Swings = 3;
  localparam int Scalars = 25;
  localparam real Pi = 3.14159265358979;

  // block figures
  real gm_trim[Taps];        // OTA with rset_trim, S at 50 kHz
  real gm_damp[Taps];        // OTA with rset_damp, triode off
  real triode_ctrl[TriodePoints];
  real triode_swing[Swings];
  real triode_gm[Swings][TriodePoints];  // added Gm3 against ctrl at each swing
  int  triode_count;
  real c_eff;                // C1 = C2 with their loads
  real c1_loss;              // conductance on C1 that makes v2 lead, S
  real inp1_weight;          // OTA2's weight of v2 on inp1 against v1 on inn
  real lag_trim, lag_damp;   // OTA phase lag at 50 kHz, rad
  real hd_trim2, hd_trim3;   // i = Gm (v + c2 v^2 + c3 v^3)
  real hd_damp2, hd_damp3;
  real hd_amplitude;         // A0, the amplitude at which c2 and c3 were fitted
  real pk_gain, pk_offset, pk_droop;
  real ea_kp, ea_ki, ea_min, ea_max, ea_preset;
  real ea_slew_up, ea_slew_down;  // integral path's rate for a large error either way, V/s
  real por_time, start_level, vdd;
  real swing_high, swing_low;  // OTA output compliance about vcm

  // state
  real v1, v2, v3;
  real lagged1, lagged2, lagged3;
  real detector, integral;
  real gm1, gm2, gm3;
  real tau_trim, tau_damp;
  int  code;

  // harmonic terms of an OTA whose input swings with amplitude a about now
  function automatic real shaped(input real x, input real c2, input real c3, input real a);
    real s;
    s = (a > (x < 0.0 ? -x : x)) ? a : (x < 0.0 ? -x : x);
    if (s < 1.0e-12) return x;
    return x + c2 * hd_amplitude * x * x / s + c3 * hd_amplitude * hd_amplitude * x * x * x / (s * s);
  endfunction

  // the error amplifier's current, as a rate of its integral path
  function automatic real ea_rate(input real error);
    real linear;
    linear = ea_ki * error;
    return (linear > 0.0) ? ea_slew_up * $tanh(linear / ea_slew_up)
                          : ea_slew_down * $tanh(linear / ea_slew_down);
  endfunction

  function automatic real clamp(input real x, input real low, input real high);
    return (x < low) ? low : (x > high) ? high : x;
  endfunction

  // The ctrl points are evenly spaced, which read_parameters checks. Between the swings
  // the triode's Gm is interpolated on the amplitude, and held beyond them.
  function automatic real triode(input real level, input real amplitude);
    real position, share, at_swing[Swings];
    int k, j;
    position = (level - triode_ctrl[0]) / (triode_ctrl[1] - triode_ctrl[0]);
    k = (position <= 0.0) ? 0 : $rtoi(position);
    if (k >= triode_count - 1) begin
      k = triode_count - 2;
      position = k + 1.0;
    end
    if (position < 0.0) position = 0.0;
    for (j = 0; j < Swings; j++)
      at_swing[j] = triode_gm[j][k] + (triode_gm[j][k+1] - triode_gm[j][k]) * (position - k);
    if (amplitude <= triode_swing[0]) return at_swing[0];
    for (j = 1; j < Swings; j++)
      if (amplitude <= triode_swing[j]) begin
        share = (amplitude - triode_swing[j-1]) / (triode_swing[j] - triode_swing[j-1]);
        return at_swing[j-1] + (at_swing[j] - at_swing[j-1]) * share;
      end
    return at_swing[Swings-1];
  endfunction

  // parameter file
  task automatic read_parameters();
    int fd, fields, seen, tables;
    bit known;
    string key, line;
    real value;
    fd = $fopen(PARAMS, "r");
    if (fd == 0) $fatal(1, "nenquad_model: cannot open %s", PARAMS);
    seen = 0;
    tables = 0;
    triode_count = 0;
    while ($fgets(line, fd)) begin
      if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
      fields = $sscanf(line, "%s %f", key, value);
      if (fields != 2) $fatal(1, "nenquad_model: unreadable line in %s: %s", PARAMS, line);
      seen++;
      if (key == "c_eff_f") c_eff = value;
      else if (key == "c1_loss_s") c1_loss = value;
      else if (key == "inp1_weight") inp1_weight = value;
      else if (key == "lag_trim_rad") lag_trim = value;
      else if (key == "lag_damp_rad") lag_damp = value;
      else if (key == "hd_trim2_per_v") hd_trim2 = value;
      else if (key == "hd_trim3_per_v2") hd_trim3 = value;
      else if (key == "hd_damp2_per_v") hd_damp2 = value;
      else if (key == "hd_damp3_per_v2") hd_damp3 = value;
      else if (key == "hd_amplitude_v") hd_amplitude = value;
      else if (key == "pk_gain") pk_gain = value;
      else if (key == "pk_offset_v") pk_offset = value;
      else if (key == "pk_droop_v_per_s") pk_droop = value;
      else if (key == "ea_kp") ea_kp = value;
      else if (key == "ea_ki_per_s") ea_ki = value;
      else if (key == "ea_min_v") ea_min = value;
      else if (key == "ea_max_v") ea_max = value;
      else if (key == "ea_preset_v") ea_preset = value;
      else if (key == "ea_slew_up_v_per_s") ea_slew_up = value;
      else if (key == "ea_slew_down_v_per_s") ea_slew_down = value;
      else if (key == "por_s") por_time = value;
      else if (key == "start_v") start_level = value;
      else if (key == "vdd_v") vdd = value;
      else if (key == "swing_high_v") swing_high = value;
      else if (key == "swing_low_v") swing_low = value;

      else begin
        known = 0;
        for (int k = 0; k < Taps; k++) begin
          if (key == $sformatf("gm_trim_s_%0d", k)) begin gm_trim[k] = value; known = 1; end
          if (key == $sformatf("gm_damp_s_%0d", k)) begin gm_damp[k] = value; known = 1; end
        end
        for (int k = 0; k < TriodePoints; k++) begin
          if (key == $sformatf("triode_ctrl_v_%0d", k)) begin
            triode_ctrl[k] = value;
            known = 1;
            if (k + 1 > triode_count) triode_count = k + 1;
          end
          for (int j = 0; j < Swings; j++)
            if (key == $sformatf("triode_s_%0d_%0d", j, k)) begin triode_gm[j][k] = value; known = 1; end
        end
        for (int j = 0; j < Swings; j++)
          if (key == $sformatf("triode_swing_v_%0d", j)) begin triode_swing[j] = value; known = 1; end
        if (known) tables++;
        if (!known) $fatal(1, "nenquad_model: unknown parameter %s", key);
      end
    end
    $fclose(fd);
    // every scalar once, and every table entry
    if (seen - tables != Scalars || tables != 2 * Taps + Swings + triode_count * (1 + Swings) ||
        c_eff <= 0.0 || vdd <= 0.0 || triode_count < 2 || hd_amplitude <= 0.0 ||
        ea_slew_up <= 0.0 || ea_slew_down <= 0.0)
      $fatal(1, "nenquad_model: %s is incomplete (%0d scalars, %0d table entries)", PARAMS,
             seen - tables, tables);
    for (int k = 2; k < triode_count; k++)
      if ((triode_ctrl[k] - triode_ctrl[k-1]) - (triode_ctrl[1] - triode_ctrl[0]) > 1.0e-6 ||
          (triode_ctrl[k] - triode_ctrl[k-1]) - (triode_ctrl[1] - triode_ctrl[0]) < -1.0e-6)
        $fatal(1, "nenquad_model: the triode's ctrl points in %s are not evenly spaced", PARAMS);
  endtask

  // one integration step, the second integrator taking the first one's new value
  task automatic advance(input real dt, input bit powered);
    real i1, i2, i3, peak, level, amplitude, rate;

    code = trim;
    amplitude = (detector + pk_offset) / pk_gain;
    gm1 = gm_trim[code];
    gm2 = gm_trim[code];
    gm3 = gm_damp[code] + triode(ctrl, amplitude);

    // OTA2's input v2 - v1 swings sqrt(2) times v1
    v1 = -v3;
    lagged1 += (shaped(v1, hd_trim2, hd_trim3, amplitude) - lagged1) * dt / (tau_trim + dt);
    lagged2 += (shaped(inp1_weight * v2 - v1, hd_trim2, hd_trim3, 1.41421356 * amplitude) - lagged2)
               * dt / (tau_trim + dt);
    lagged3 += (shaped(v1, hd_damp2, hd_damp3, amplitude) - lagged3) * dt / (tau_damp + dt);

    if (powered) begin
      i1 = gm1 * lagged1;
      v2 = clamp(v2 + (i1 - c1_loss * v2) * dt / c_eff, -swing_low, swing_high);
      i2 = gm2 * lagged2;
      i3 = gm3 * lagged3;
      v3 = clamp(v3 + (i2 + i3) * dt / c_eff, -swing_low, swing_high);
    end

    // peak detector on v1 and v3 = -v1, with droop between peaks
    peak = (v1 > 0.0) ? v1 : -v1;
    level = pk_gain * peak - pk_offset;
    detector = (level > detector) ? level : detector - pk_droop * dt;

    // PI error amplifier with its slew, clamped, preset while powering up
    rate = ea_rate(detector);
    if (powered) integral = clamp(integral + rate * dt, ea_min, ea_max);
    else integral = ea_preset;
    ctrl = clamp(integral + (powered ? ea_kp / ea_ki * rate : 0.0), ea_min, ea_max);
  endtask

  initial begin
    real dt;
    bit started;
    read_parameters();
    dt = STEP_NS * 1.0e-9;

    // each OTA's lag at 50 kHz as a first-order delay
    tau_trim = $tan(lag_trim) / (2.0 * Pi * 50.0e3);
    tau_damp = $tan(lag_damp) / (2.0 * Pi * 50.0e3);
    v1 = 0.0; v2 = 0.0; v3 = 0.0;
    lagged1 = 0.0; lagged2 = 0.0; lagged3 = 0.0;
    detector = -pk_offset;
    integral = ea_preset;
    ctrl = ea_preset;
    ckout = 1'b0;
    started = 0;
    forever begin
      if (!started && $realtime * 1.0e-9 >= por_time) begin
        // the oscillation grows from the noise level once the power-on pulse ends
        v3 = start_level;
        started = 1;
      end
      advance(dt, started);
      vout1 = vdd / 2.0 + v1;
      vout2 = vdd / 2.0 + v2;
      vout3 = vdd / 2.0 + v3;
      if (v1 > 0.0) ckout = 1'b1;
      else if (v1 < 0.0) ckout = 1'b0;
      #(STEP_NS);
    end
  end

endmodule
