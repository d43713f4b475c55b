// Self-checking Icarus bench of testmode

`timescale 1ns / 1ps

module testmode_tb;

  localparam realtime ClockPeriod = 250.0;

  logic clk = 0, rst_n, load = 0, sdi = 0;
  logic clock_on = 0, free = 0, locked = 0, on_grid = 0;
  realtime osc_period = 20000.0;
  realtime loaded_at;
  wire sdo, flag, done;
  logic [11:0] seen;
  int failures = 0, reset_unknowns = 0;

  testmode dut (.*);

  always #(ClockPeriod / 2) if (clock_on) clk = ~clk;

  // free-running oscillator, and one locked at 80 clocks with its edges 60 ns after clk
  initial forever #(osc_period / 2) free = ~free;
  initial #60 forever #10000 locked = ~locked;
  wire osc = on_grid ? locked : free;

  // the last twelve bits on sdo, taken on falling edges as a tester would
  always @(negedge clk) seen <= {seen[10:0], sdo};

  // Icarus 13 gets $isunknown of a concatenation of nets wrong, so reduce with XOR instead
  task automatic check_known(string when);
    if ((^{sdo, flag, done}) === 1'bx) begin
      reset_unknowns++;
      $display("unknown output %s: sdo %b flag %b done %b", when, sdo, flag, done);
    end
  endtask

  task automatic shift_window(input logic [11:0] low, input logic [11:0] high);
    logic [23:0] bits = {low, high};
    @(negedge clk) load = 1;
    for (int i = 23; i >= 0; i--) begin
      sdi = bits[i];
      @(negedge clk);
    end
    load = 0;
    sdi = 0;
    loaded_at = $realtime;
  endtask

  task automatic measure(input string name, input real expected, input logic [11:0] low,
                         input logic [11:0] high, input logic expect_flag);
    shift_window(low, high);
    if (done || flag) begin
      failures++;
      $display("%s: done or flag still high after the window was loaded", name);
    end
    @(posedge done);
    #1;
    if ($realtime - loaded_at < (expected - 1) * ClockPeriod) begin
      failures++;
      $display("%s: done after %0.0f ns, sooner than eight periods", name, $realtime - loaded_at);
    end
    if ($itor(seen) < expected - 1.0 || $itor(seen) > expected + 1.0 || flag !== expect_flag) begin
      failures++;
      $display("%s: count %0d flag %b, expected %0.1f flag %b", name, seen, flag, expected, expect_flag);
    end else $display("%s: count %0d flag %b", name, seen, flag);
  endtask

  initial begin
    // reset with the clock stopped
    rst_n = 0;
    #10 check_known("in reset");
    #100 rst_n = 1;
    #100 check_known("after reset");
    if (sdo !== 0 || flag !== 0 || done !== 0) begin
      failures++;
      $display("outputs not low after reset");
    end
    clock_on = 1;

    // 50 kHz, inside and outside the window
    measure("50 kHz inside", 8 * 20000.0 / ClockPeriod, 12'd630, 12'd650, 1);
    measure("50 kHz below", 8 * 20000.0 / ClockPeriod, 12'd645, 12'd700, 0);
    measure("50 kHz above", 8 * 20000.0 / ClockPeriod, 12'd600, 12'd635, 0);
    measure("swapped bounds", 8 * 20000.0 / ClockPeriod, 12'd650, 12'd630, 0);

    // asynchronous and off-nominal periods
    osc_period = 21277.0;
    measure("47 kHz", 8 * 21277.0 / ClockPeriod, 12'd600, 12'd700, 1);
    osc_period = 18518.5;
    measure("54 kHz", 8 * 18518.5 / ClockPeriod, 12'd580, 12'd700, 1);

    // bounds are inclusive: a period of exactly 80 clocks, edges away from clk
    on_grid = 1;
    measure("low bound", 640, 12'd640, 12'd700, 1);
    measure("high bound", 640, 12'd600, 12'd640, 1);
    measure("one above", 640, 12'd641, 12'd700, 0);

    // saturation instead of wrapping
    on_grid = 0;
    osc_period = 1.2e6;
    measure("saturated", 4095, 12'd4000, 12'd4095, 1);
    osc_period = 20000.0;
    on_grid = 1;

    // a new window in the middle of a count starts again
    shift_window(12'd0, 12'd4095);
    repeat (300) @(posedge clk);
    measure("restart", 640, 12'd630, 12'd650, 1);

    // reset in the middle of a shift
    shift_window(12'd0, 12'd4095);
    wait (dut.state == dut.Shift);
    rst_n = 0;
    #10 check_known("reset during shift");
    if (sdo !== 0 || flag !== 0 || done !== 0) begin
      failures++;
      $display("outputs not low in reset");
    end
    rst_n = 1;

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

  initial begin
    #50ms;
    $display("time-out");
    $display("failures = %0d", failures + 1);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
