// Stand-alone run of the model: +code, +stop_us, +out and +from_us, samples every 250 ns

`timescale 1ns / 1ps

module model_run;

  real vout1, vout2, vout3, ctrl;
  logic ckout;
  logic [3:0] trim;

  nenquad_model #(.PARAMS("model.params")) model (
      .trim(trim), .vout1(vout1), .vout2(vout2), .vout3(vout3), .ctrl(ctrl), .ckout(ckout));

  initial begin
    int code, fd;
    real stop_us, from_us;
    string out;
    if (!$value$plusargs("code=%d", code) || !$value$plusargs("stop_us=%f", stop_us) ||
        !$value$plusargs("out=%s", out))
      $fatal(1, "model_run: +code, +stop_us and +out are needed");
    if (!$value$plusargs("from_us=%f", from_us)) from_us = 0.0;
    trim = code[3:0];
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "model_run: cannot write %s", out);
    #(from_us * 1.0e3 + 1.0);
    while ($realtime < stop_us * 1.0e3) begin
      $fdisplay(fd, "%.9e %.9e %.9e %.9e %0d %.9e", $realtime * 1.0e-9, vout1, vout2, vout3, ckout,
                ctrl);
      #250;
    end
    $fclose(fd);
    $finish;
  end

endmodule
