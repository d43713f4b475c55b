// Test-mode frequency counter of nenquad.
//
// The counter measures the oscillator against the tester clock. It counts clk
// cycles between the first and the ninth synchronised rising edge of osc, which
// is exactly eight oscillator periods (about 640 counts at 50 kHz and 4 MHz).
// The 12-bit result is compared with a window that the tester shifted in, then
// shifted out on sdo with the most significant bit first, and done marks the end.
//
// | Port  | Dir | Function                                                     |
// |-------|-----|--------------------------------------------------------------|
// | clk   | in  | tester clock TM_CLK, 4 MHz, stopped while idle               |
// | rst_n | in  | asynchronous reset, active low                               |
// | osc   | in  | comparator output CKOUT, asynchronous to clk                 |
// | load  | in  | high while the window is shifted in                          |
// | sdi   | in  | window data, sampled on rising clk while load is high        |
// | sdo   | out | count, one bit per clk period, MSB first                     |
// | flag  | out | count lies inside the window, bounds included                |
// | done  | out | high once the last bit has been shifted out                  |
//
// The counter samples and launches every signal on the rising edge of clk, and
// the tester changes its inputs and samples sdo on the falling edge.
//
// | Step    | Tester                                    | Counter                                  |
// |---------|-------------------------------------------|------------------------------------------|
// | reset   | rst_n low, then high with clk stopped     | outputs low, window 0, armed             |
// | window  | load high for 24 clocks, sdi is low bound | shifts sdi in, clears flag and done      |
// |         | (12 bits, MSB first), then high bound     |                                          |
// | arm     | load low, clock keeps running             | waits for a rising edge of osc           |
// | count   | clock keeps running                       | counts until the ninth rising edge       |
// | shift   | samples sdo on the falling clk edges      | sdo gives b11 first, a bit per period    |
// | done    | the 12 bits are the last 12 falling edges | done and flag held until load or reset   |
// |         | before done rises                         |                                          |
//
// The count saturates at 4095. Raising load again at any time starts a new
// measurement, and a measurement also runs straight after reset with an empty
// window (flag stays low).

`timescale 1ns / 1ps

module testmode (
    input  logic clk,
    input  logic rst_n,
    input  logic osc,
    input  logic load,
    input  logic sdi,
    output logic sdo,
    output logic flag,
    output logic done
);

  localparam int Width = 12;
  localparam int Periods = 8;
  localparam logic [Width-1:0] Full = '1;

  typedef enum logic [1:0] {
    Arm,
    Count,
    Shift,
    Finished
  } state_t;

  state_t state;
  logic [2*Width-1:0] window;
  logic [Width-1:0] count, shifter;
  logic [$clog2(Periods)-1:0] periods;
  logic [$clog2(Width)-1:0] bit_index;
  logic osc_meta, osc_sync, osc_last;

  // The synchroniser resets high, so that an osc already high when the clock starts after
  // reset is not taken for a rising edge.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {osc_meta, osc_sync, osc_last} <= '1;
    else {osc_meta, osc_sync, osc_last} <= {osc, osc_meta, osc_sync};

  wire osc_rise = osc_sync & ~osc_last;
  wire [Width-1:0] count_next = (count == Full) ? Full : count + 1'b1;
  wire [Width-1:0] low = window[2*Width-1:Width];
  wire [Width-1:0] high = window[Width-1:0];

  assign sdo = shifter[Width-1];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= Arm;
      window <= '0;
      count <= '0;
      shifter <= '0;
      periods <= '0;
      bit_index <= '0;
      flag <= 1'b0;
      done <= 1'b0;
    end else if (load) begin
      state <= Arm;
      window <= {window[2*Width-2:0], sdi};
      shifter <= '0;
      flag <= 1'b0;
      done <= 1'b0;
    end else begin
      case (state)
        Arm:
          if (osc_rise) begin
            state <= Count;
            count <= '0;
            periods <= '0;
          end

        Count: begin
          count <= count_next;
          if (osc_rise) begin
            periods <= periods + 1'b1;
            if (periods == Periods - 1) begin
              state <= Shift;
              shifter <= count_next;
              bit_index <= '0;
              flag <= (count_next >= low) && (count_next <= high);
            end
          end
        end

        Shift: begin
          shifter <= shifter << 1;
          bit_index <= bit_index + 1'b1;
          if (bit_index == Width - 1) begin
            state <= Finished;
            done <= 1'b1;
          end
        end

        default: ;
      endcase
    end

endmodule
