// ------------------------------------------------------------------
// logic_reset.sv   sequencer reset test, unknown outputs
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_reset;

  localparam real HALF    = 62.5;        // ns, half a CLK cycle
  localparam int  PHASES  = 16;          // half cycles in one period
  localparam int  OFFSETS = 2;           // 1 ns after the edge, mid half cycle
  localparam int  CASES   = 2 * PHASES * OFFSETS + 2;
  localparam real SETTLE  = 0.5;         // ns, after reset is asserted

  // ================================================================
  // one sequencer per case
  // ================================================================
  // Cases 0 to 63 run the clock and assert RST_N in each of the 16 half
  // cycles from 4 us on, either after a reset (the sequencer running) or
  // from power-up with every flop unknown. Cases 64 and 65 assert it
  // from power-up with CLK held low and high, and never clock it.
  logic             clk_run;
  logic [CASES-1:0] clk, rst_n;
  logic [1:0]       gain [CASES];
  logic [9:0]       out_vec [CASES];

  genvar i;
  generate
    for (i = 0; i < CASES; i++) begin : dut
      sequencer seq (.clk(clk[i]), .in_vec({rst_n[i], gain[i]}), .out_vec(out_vec[i]));
    end
  endgenerate

  initial clk_run = 1'b0;
  always #(HALF) clk_run = ~clk_run;

  // ================================================================
  // unknown output bits
  // ================================================================
  integer unknown_outputs = 0;
  integer samples = 0;

  function automatic int unknown_bits(input logic [9:0] value);
    int count = 0;
    for (int bit_index = 0; bit_index < 10; bit_index++)
      if ($isunknown(value[bit_index])) count++;
    return count;
  endfunction

  task automatic check(input int index, input string when);
    int count;
    count = unknown_bits(out_vec[index]);
    samples++;
    if (count != 0) begin
      unknown_outputs += count;
      $display("UNKNOWN case %0d %s at %0.3f ns: out_vec %b", index, when, $realtime, out_vec[index]);
    end
  endtask

  // ================================================================
  // clocked cases
  // ================================================================
  // Reset is asserted at 4 us plus the half cycle and offset of the
  // case, held for four cycles with the clock running and released at
  // the same point of the cycle; every bit is then read mid way through
  // each of the next 48 half cycles (three periods).
  task automatic clocked_case(input int index, input bit from_power_up);
    int  phase  = (index / OFFSETS) % PHASES;
    real offset = (index % OFFSETS == 0) ? 1.0 : HALF / 2;
    real assert_at = 4000.0 + phase * HALF + offset;

    gain[index]  = 2'(index);
    rst_n[index] = from_power_up ? 1'b1 : 1'b0;
    if (!from_power_up) begin
      #(HALF);
      rst_n[index] = 1'b1;
    end

    #(assert_at - $realtime);
    rst_n[index] = 1'b0;
    #(SETTLE);
    check(index, "as reset is asserted");
    for (int half = 0; half < 6; half++) begin
      #(HALF);
      check(index, "in reset");
    end

    #(assert_at + 8 * HALF - $realtime);
    rst_n[index] = 1'b1;
    #(SETTLE);
    check(index, "as reset is released");
    #(($floor(($realtime - HALF / 2) / HALF) + 1.0) * HALF + HALF / 2 - $realtime);
    for (int half = 0; half < 48; half++) begin
      check(index, "after release");
      #(HALF);
    end
  endtask

  generate
    for (i = 0; i < 2 * PHASES * OFFSETS; i++) begin : clocked
      assign clk[i] = clk_run;
      initial clocked_case(i, i >= PHASES * OFFSETS);
    end
  endgenerate

  // ================================================================
  // cases without a clock
  // ================================================================
  generate
    for (i = 2 * PHASES * OFFSETS; i < CASES; i++) begin : stopped
      assign clk[i] = (i % 2 == 1);
      initial begin
        gain[i]  = 2'd3;
        rst_n[i] = 1'b1;
        #(100.0);
        rst_n[i] = 1'b0;
        #(SETTLE);
        check(i, "as reset is asserted without a clock");
        #(1000.0);
        check(i, "in reset without a clock");
      end
    end
  endgenerate

  // ================================================================
  // result
  // ================================================================
  initial begin
    #(10000.0);
    $display("reset test: %0d cases, %0d reads of the 10 output bits", CASES, samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
