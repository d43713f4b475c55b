// Testbench of the test-mode logic, run by a tester on the real-number model's CKOUT

`timescale 1ns / 1ps

// Icarus passes no string parameter down to an instance, so the model's file comes as a macro.
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "tests/cases/model_tt.params"
`endif

module logic_tb #(
    // Finer than the model's default so that the tester can predict a CKOUT edge within
    // about 40 ns, against the 62 ns it keeps between its clock edges and the count's ends.
    parameter real Step = 20.0
);

  localparam realtime Tick = 250.0;
  localparam int Bits = 12;
  localparam int Top = 4095;
  localparam realtime Settled = 1.6ms;
  localparam realtime Retrimmed = 0.8ms;

  logic [3:0] trim = 4'd8;
  real vout1, vout2, vout3, ctrl;
  logic ckout;
  logic clk = 1'b0, rst_n, load = 1'b0, sdi = 1'b0;
  wire sdo, flag, done;

  // The bench's own oscillator takes the model's place for the known answer and for saturation.
  logic use_model = 1'b1, hand_on = 1'b0, hand_osc = 1'b0;
  realtime hand_period;
  wire osc = use_model ? ckout : hand_osc;

  nenquad_model #(.PARAMS(`MODEL_PARAMS), .STEP_NS(Step)) model (
      .trim(trim), .vout1(vout1), .vout2(vout2), .vout3(vout3), .ctrl(ctrl), .ckout(ckout));

  testmode dut (
      .clk(clk), .rst_n(rst_n), .osc(osc), .load(load), .sdi(sdi), .sdo(sdo), .flag(flag),
      .done(done));

  int failures = 0, reset_unknowns = 0;

  // tester clock, low while stopped
  logic running = 1'b0;
  realtime first_rise;

  always @(posedge running) begin
    #(first_rise - $realtime);
    while (running) begin
      clk = 1'b1;
      #(Tick / 2) clk = 1'b0;
      #(Tick / 2);
    end
  end

  task automatic start_clock(input realtime at);
    if (at <= $realtime) $fatal(1, "logic_tb: clock started in the past");
    first_rise = at;
    running = 1'b1;
  endtask

  // stops after a falling edge, and returns once the generator has let go
  task automatic stop_clock();
    @(negedge clk) running = 1'b0;
    #(Tick);
  endtask

  // high for a quarter period, so that a count from a falling edge would show
  always begin
    wait (hand_on);
    hand_osc = 1'b1;
    #(hand_period / 4) hand_osc = 1'b0;
    #(hand_period * 3 / 4);
  end

  // edges and samples
  realtime osc_rises[$], clk_rises[$];
  logic sdo_seen[$], done_seen[$];

  always @(posedge osc) begin
    osc_rises.push_back($realtime);
    if (osc_rises.size() > 64) void'(osc_rises.pop_front());
  end

  always @(posedge clk) clk_rises.push_back($realtime);

  // reference
  function automatic int next_rise(input realtime after);
    foreach (osc_rises[i]) if (osc_rises[i] > after) return i;
    return -1;
  endfunction

  function automatic int rises_between(input realtime first, input realtime last);
    int count = 0;
    foreach (clk_rises[i]) if (clk_rises[i] > first && clk_rises[i] < last) count++;
    return count;
  endfunction

  function automatic realtime gap_to_clock(input realtime at);
    realtime gap = 1.0e9, distance;
    foreach (clk_rises[i]) begin
      distance = (clk_rises[i] > at) ? clk_rises[i] - at : at - clk_rises[i];
      if (distance < gap) gap = distance;
    end
    return gap;
  endfunction

  // The counter starts on the first synchronised osc rise after load falls and stops on the
  // ninth, so it holds the clk rises that lie strictly between those two osc rises.
  task automatic reference(input realtime after, output int count, output realtime first,
                           output realtime ninth);
    int index;
    index = next_rise(after);
    count = -1;
    if (index < 0 || index + 8 >= osc_rises.size()) return;
    first = osc_rises[index];
    ninth = osc_rises[index+8];
    count = rises_between(first, ninth);
  endtask

  // serial count: the last twelve sdo samples before done is first seen high, MSB first
  function automatic int decoded();
    int value = 0, at = -1;
    foreach (done_seen[i]) if (at < 0 && done_seen[i] === 1'b1) at = i;
    if (at < Bits) return -1;
    for (int i = at - Bits; i < at; i++) begin
      if (sdo_seen[i] !== 1'b0 && sdo_seen[i] !== 1'b1) return -1;
      if (done_seen[i] !== 1'b0) return -1;
      value = 2 * value + int'(sdo_seen[i]);
    end
    return value;
  endfunction

  // checks
  function automatic bit known(input logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

  task automatic expect_count(input string what, input int expected, input int got);
    if (got != expected) begin
      failures++;
      $display("%s: expected %0d, got %0d", what, expected, got);
    end
  endtask

  task automatic expect_bit(input string what, input logic expected, input logic got);
    if (got !== expected) begin
      failures++;
      $display("%s: expected %b, got %b", what, expected, got);
    end
  endtask

  task automatic fail(input string what);
    failures++;
    $display("%s", what);
  endtask

  task automatic check_reset_value(input string when, input string name, input logic value);
    if (!known(value)) begin
      reset_unknowns++;
      $display("%s: %s expected 0 or 1, got %b", when, name, value);
    end
    expect_bit($sformatf("%s: %s", when, name), 1'b0, value);
  endtask

  task automatic check_reset(input string when);
    check_reset_value(when, "sdo", sdo);
    check_reset_value(when, "flag", flag);
    check_reset_value(when, "done", done);
  endtask

  // The reference and the decoding run on hand-made edges and bits first: a known answer,
  // then a missing edge and garbled bits, which must give no result.
  task automatic self_test();
    int count;
    realtime first, ninth;
    logic [Bits-1:0] word = 12'd640;

    for (int k = 0; k < 800; k++) clk_rises.push_back(100.0 + k * Tick);
    for (int k = 0; k < 10; k++) osc_rises.push_back(1060.0 + k * 20000.0);
    reference(0.0, count, first, ninth);
    expect_count("self-test, reference count at exactly 50 kHz", 640, count);
    reference(30000.0, count, first, ninth);
    expect_count("self-test, reference count with the ninth edge missing", -1, count);

    repeat (3) begin
      sdo_seen.push_back(1'b1);
      done_seen.push_back(1'b0);
    end
    for (int i = Bits - 1; i >= 0; i--) begin
      sdo_seen.push_back(word[i]);
      done_seen.push_back(1'b0);
    end
    sdo_seen.push_back(1'b0);
    done_seen.push_back(1'b1);
    expect_count("self-test, decoded 640", 640, decoded());
    sdo_seen[7] = 1'bx;
    expect_count("self-test, decoded with an unknown bit", -1, decoded());
    done_seen[done_seen.size()-1] = 1'b0;
    expect_count("self-test, decoded with no done", -1, decoded());

    clk_rises.delete();
    osc_rises.delete();
    sdo_seen.delete();
    done_seen.delete();
  endtask

  // tester steps
  realtime load_fell;

  // Raises load with the clock low, then shifts the low bound and the high bound, MSB first.
  // A running clock must have just fallen.
  task automatic shift_window(input int low, input int high, input realtime start);
    logic [2*Bits-1:0] bits;
    bits = {low[Bits-1:0], high[Bits-1:0]};
    clk_rises.delete();
    load = 1'b1;
    sdi = bits[2*Bits-1];
    if (!running) start_clock(start);
    for (int i = 2 * Bits - 2; i >= 0; i--) @(negedge clk) sdi = bits[i];
    @(negedge clk);
    load = 1'b0;
    sdi = 1'b0;
    load_fell = $realtime;
  endtask

  task automatic collect(input realtime limit, output realtime done_at, output bit unknown);
    sdo_seen.delete();
    done_seen.delete();
    done_at = 0.0;
    unknown = 0;
    while (done_at == 0.0 && $realtime < limit) begin
      @(negedge clk);
      if (!known(sdo) || !known(flag) || !known(done)) unknown = 1;
      sdo_seen.push_back(sdo);
      done_seen.push_back(done);
      if (done === 1'b1) done_at = $realtime;
    end
  endtask

  // Reads the result after load fell (or the clock started), stops the clock and checks it
  // all against the reference. A case that aims at an exact count gives it as aim.
  task automatic judge(input string name, input int low, input int high, input realtime after,
                       input realtime period, input int aim);
    realtime limit, done_at, first, ninth, model_period;
    bit unknown;
    int count, result, index;
    logic expected_flag, flag_at_done;

    limit = after + 10 * period + 40 * Tick;
    collect(limit, done_at, unknown);
    flag_at_done = flag;
    if (done_at > 0.0)
      repeat (4) begin
        @(negedge clk);
        if (done !== 1'b1 || flag !== flag_at_done) begin
          fail($sformatf("%s: done and flag expected held at 1 and %b, got %b and %b", name,
                         flag_at_done, done, flag));
          break;
        end
      end

    // the clock runs on to the ninth CKOUT rise even if done came early
    reference(after, count, first, ninth);
    while (count < 0 && $realtime < limit) begin
      @(negedge clk);
      reference(after, count, first, ninth);
    end
    stop_clock();
    if (count < 0) begin
      fail($sformatf("%s: expected nine CKOUT rises after %0.0f ns, got fewer", name, after));
      return;
    end

    // Both ends of the count must be clear of the synchroniser's clock edges and of load.
    if (gap_to_clock(first) < 1.0 || gap_to_clock(ninth) < 1.0)
      fail($sformatf("%s: CKOUT rose within 1 ns of a clock edge, so the reference is ambiguous",
                     name));
    index = next_rise(after - 3 * Tick);
    if (first - after < 3 * Tick || osc_rises[index] != first)
      fail($sformatf("%s: CKOUT rose within 3 clocks of load, so the first edge is ambiguous",
                     name));

    // reference against the oscillator's frequency, 8 x 4 MHz / f
    index = next_rise(first - 1.0);
    if (!use_model) model_period = hand_period;
    else if (index >= 16) model_period = (first - osc_rises[index-16]) / 16;
    else model_period = 0.0;
    if (model_period == 0.0)
      fail($sformatf("%s: expected 16 CKOUT periods before the count, got fewer", name));
    else if ((count - 8 * model_period / Tick) ** 2 > 4.0)
      fail($sformatf("%s: reference expected %0.1f within 2 from the CKOUT frequency, got %0d",
                     name, 8 * model_period / Tick, count));
    if (aim >= 0)
      expect_count($sformatf("%s: reference count that the case aims at", name), aim, count);

    result = (count > Top) ? Top : count;
    expected_flag = (result >= low) && (result <= high);
    if (done_at == 0.0) fail($sformatf("%s: expected done, got none by %0.0f ns", name, $realtime));
    else begin
      if (done_at - ninth < Bits * Tick)
        fail($sformatf("%s: done expected %0.0f ns or more after the ninth edge, got %0.0f ns",
                       name, Bits * Tick, done_at - ninth));
      expect_count($sformatf("%s: count on sdo", name), result, decoded());
      expect_bit($sformatf("%s: flag", name), expected_flag, flag_at_done);
    end
    if (unknown) fail($sformatf("%s: sdo, flag and done expected 0 or 1, got x or z", name));
    $display("%s: count %0d flag %b, reference %0d in %0d to %0d", name, decoded(), flag_at_done,
             count, low, high);
  endtask

  // last CKOUT rise and the mean of the eight periods before it
  task automatic recent(output realtime last, output realtime period);
    int size = osc_rises.size();
    last = osc_rises[size-1];
    period = use_model ? (last - osc_rises[size-9]) / 8 : hand_period;
  endtask

  // Waits for a CKOUT rise with the clock stopped, loads the window and reads the count.
  // An aligned case starts the clock so that its rising edges fall mid-way on the longer arc
  // between the predicted first and ninth CKOUT rise, at least 62 ns from both, and aims at
  // the count this predicts. The window is given relative to the expected count.
  task automatic measure(input string name, input int below, input int above, input bit aligned);
    realtime last, period, span, arc, phase, first, start;
    int expected, low, high;

    @(posedge osc);
    #1;
    recent(last, period);
    first = last + period;
    span = 8 * period;
    if (aligned) begin
      arc = span - Tick * $floor(span / Tick);
      phase = (arc <= Tick / 2) ? (arc + Tick) / 2 : arc / 2;
      expected = $rtoi((span - phase) / Tick) + 1;
      start = first + phase - Tick * $floor((first + phase - last - 1000.0) / Tick);
    end else begin
      expected = $rtoi(span / Tick + 0.5);
      start = last + 1037.5;
    end
    low = expected + below;
    high = expected + above;

    shift_window(low, high, start);
    expect_bit($sformatf("%s: flag after the window", name), 1'b0, flag);
    expect_bit($sformatf("%s: done after the window", name), 1'b0, done);
    judge(name, low, high, load_fell, period, aligned ? expected : -1);
  endtask

  // the bench's oscillator, with an absolute window and a count known beforehand
  task automatic measure_known(input string name, input realtime period, input int low,
                               input int high, input int count);
    use_model = 1'b0;
    hand_period = period;
    hand_on = 1'b1;
    repeat (2) @(posedge osc);
    #1;
    shift_window(low, high, osc_rises[osc_rises.size()-1] + 1037.5);
    expect_bit($sformatf("%s: flag after the window", name), 1'b0, flag);
    expect_bit($sformatf("%s: done after the window", name), 1'b0, done);
    judge(name, low, high, load_fell, period, count);
    hand_on = 1'b0;
    #(period);
    use_model = 1'b1;
  endtask

  task automatic edges_and_window(input string code);
    measure({code, ", inside"}, -20, 20, 0);
    measure({code, ", at the low bound"}, 0, 20, 1);
    measure({code, ", at the high bound"}, -20, 0, 1);
    measure({code, ", one below the low bound"}, 1, 20, 1);
    measure({code, ", one above the high bound"}, -20, -1, 1);
    measure({code, ", window above"}, 100, 200, 0);
    measure({code, ", window below"}, -200, -100, 0);
  endtask

  task automatic print_frequency(input int code);
    realtime last, period;
    recent(last, period);
    $display("code %0d: CKOUT at %0.3f kHz, %0.1f counts", code, 1.0e6 / period, 8 * period / Tick);
  endtask

  // special cases
  task automatic straight_after_reset();
    realtime last, period, start;
    @(posedge osc);
    #1;
    recent(last, period);
    // CKOUT is still high when the clock starts, which must not count as a rising edge
    start = last + 1037.5;
    clk_rises.delete();
    start_clock(start);
    #(start - $realtime);
    judge("code 8, straight after reset", 0, 0, start, period, -1);
  endtask

  task automatic swapped_bounds();
    measure("code 8, bounds swapped", 20, -20, 0);
  endtask

  // a CKOUT rise, then the widest window, and back with the count under way
  task automatic begin_count(output realtime period);
    realtime last;
    @(posedge osc);
    #1;
    recent(last, period);
    shift_window(0, Top, last + 1037.5);
  endtask

  // a new window in the middle of a count starts a new measurement
  task automatic reload_in_count();
    realtime period;
    begin_count(period);
    #(4 * period);
    @(posedge osc);
    @(negedge clk);
    shift_window(600, 700, 0.0);
    judge("code 8, window loaded again in a count", 600, 700, load_fell, period, -1);
  endtask

  // reset now, released with the clock stopped, and a measurement after it
  task automatic reset_and_measure(input string when);
    rst_n = 1'b0;
    #10 check_reset({"code 8, in reset ", when});
    if (running) stop_clock();
    #100 rst_n = 1'b1;
    #100 check_reset({"code 8, after reset ", when});
    measure({"code 8, after the reset ", when}, -20, 20, 0);
  endtask

  task automatic reset_in_count();
    realtime period;
    begin_count(period);
    #(4 * period);
    @(negedge clk);
    reset_and_measure("in a count");
  endtask

  task automatic reset_in_shift();
    realtime period;
    begin_count(period);
    repeat (9) @(posedge osc);
    repeat (6) @(negedge clk);
    reset_and_measure("in the shift");
  endtask

  // done and flag are high before this reset, with the clock stopped
  task automatic reset_after_done();
    measure("code 8, before the reset after done", -20, 20, 0);
    reset_and_measure("after done");
  endtask

  // While TM_CLK is stopped the counter has no time base, so it must not finish and its
  // outputs must hold, known, however many CKOUT periods pass. The count it holds then means
  // nothing to a tester, which loads the window again, and that measurement must be right.
  task automatic clock_stopped_in_count();
    realtime period;
    logic [2:0] held;
    begin_count(period);
    #(3 * period);
    stop_clock();
    held = {sdo, flag, done};
    repeat (10) begin
      @(posedge osc);
      #1;
      if (!known(sdo) || !known(flag) || !known(done) || done !== 1'b0 ||
          {sdo, flag, done} !== held) begin
        fail($sformatf("code 8, clock stopped in a count: sdo flag done expected %b, got %b%b%b",
                       held, sdo, flag, done));
        break;
      end
    end
    measure("code 8, window loaded after the clock stopped", -20, 20, 0);
  endtask

  // run
  int codes[3] = '{0, 15, 4};

  initial begin
    self_test();

    // reset from X at power-up, so that the flops see a falling edge, with the clock stopped
    #1 rst_n = 1'b0;
    #99 check_reset("in reset at power-up");
    #100 rst_n = 1'b1;
    #100 check_reset("after reset at power-up");

    #(Settled - $realtime);
    print_frequency(8);
    straight_after_reset();
    edges_and_window("code 8");
    swapped_bounds();
    reload_in_count();
    reset_in_count();
    reset_in_shift();
    reset_after_done();
    clock_stopped_in_count();

    foreach (codes[i]) begin
      trim = codes[i][3:0];
      #(Retrimmed);
      print_frequency(codes[i]);
      edges_and_window($sformatf("code %0d", codes[i]));
    end

    measure_known("bench oscillator at 50 kHz", 20000.0, 630, 650, 640);
    measure_known("bench oscillator at 7.69 kHz, saturated", 130000.0, 4000, Top, 4160);

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

  initial begin
    #60ms;
    $display("time-out at %0.3f ms, the bench did not finish", $realtime / 1.0e6);
    $finish;
  end

endmodule
