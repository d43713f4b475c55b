// Stand-alone run of the model: +code, +stop_us, +out and +from_us, samples every 250 ns.
// With +step_us the code runs up from +code by one every step_us after from_us, for the
// tuning curve in one run; the sample lines then carry the code.

`timescale 1ns / 1ps

module model_run;

  real vout1, vout2, vout3, ctrl;
  logic ckout;
  logic [3:0] trim;

  nenquad_model #(.PARAMS("model.params")) model (
      .trim(trim), .vout1(vout1), .vout2(vout2), .vout3(vout3), .ctrl(ctrl), .ckout(ckout));

  initial begin
    int code, fd;
    real stop_us, from_us, step_us, next_us;
    string out;
    if (!$value$plusargs("code=%d", code) || !$value$plusargs("stop_us=%f", stop_us) ||
        !$value$plusargs("out=%s", out))
      $fatal(1, "model_run: +code, +stop_us and +out are needed");
    if (!$value$plusargs("from_us=%f", from_us)) from_us = 0.0;
    if (!$value$plusargs("step_us=%f", step_us)) step_us = 0.0;
    trim = code[3:0];
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "model_run: cannot write %s", out);
    #(from_us * 1.0e3 + 1.0);
    next_us = from_us + step_us;
    while ($realtime < stop_us * 1.0e3) begin
      if (step_us > 0.0 && $realtime >= next_us * 1.0e3 && trim != 4'd15) begin
        trim = trim + 4'd1;
        next_us += step_us;
      end
      $fdisplay(fd, "%.9e %.9e %.9e %.9e %0d %.9e %0d", $realtime * 1.0e-9, vout1, vout2, vout3,
                ckout, ctrl, trim);
      #250;
    end
    $fclose(fd);
    $finish;
  end

endmodule
