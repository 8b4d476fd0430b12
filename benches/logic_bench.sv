// ------------------------------------------------------------------
// logic_bench.sv   self-checking sequencer bench around the model
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_bench;

  localparam real HALF       = 62.5;      // ns, half a CLK cycle
  localparam int  PHASES     = 16;        // half cycles in one period
  localparam real VDC        = 0.018;     // V, DC input about VCM
  localparam real SINE_FREQ  = 4.0e3;     // Hz
  localparam real SINE_OUT   = 0.15;      // V, output amplitude of the sine
  localparam real STOP       = 3000.0;    // ns, added to one half cycle
  localparam int  SYNC_EDGES = 4;         // rising edges from release to the first period

  // The model's gain at nominal parameters falls short of 2^code by the
  // finite gain of A1, A2 and A3 in place, under 3 % at DC (the bench
  // prints its worst). GAIN_TOL allows about twice that and is still a
  // tenth of a one-code slip (50 %).
  localparam real GAIN_TOL   = 0.05;      // of G times the input
  localparam real OFFSET_TOL = 1.0e-3;    // V at VOUT

  // A conversion that VALID marks must equal the last one of the same
  // code and input to within the settling limit of one conversion
  // (0.4 % of the 200 mV full scale), which a step of the input or of
  // the code is allowed to leave.
  localparam real SETTLE_TOL = 0.8e-3;    // V

  localparam logic [9:0] RESET_VALUE = 10'b11_0_0_1_0_111_0;

  // ================================================================
  // stage
  // ================================================================
  logic       clk   = 1'b0;
  logic       rst_n;
  logic [1:0] gain  = 2'd0;
  real        vin   = 0.0;
  real        vout;
  logic       valid;

  baseband_model #(
`include "model_params.svh"
  ) dut (
      .clk  (clk),
      .rst_n(rst_n),
      .gain (gain),
      .vin  (vin),
      .vout (vout),
      .valid(valid)
  );

  // VIN and VOUT are node voltages about the model's own VCM
  real vcm;
  initial begin
    vcm = dut.VCM;
    vin = vcm + VDC;
  end

  wire [9:0] out_vec = dut.seq.out_vec;
  wire       paz1    = out_vec[9];
  wire       paz2    = out_vec[8];
  wire       pazn    = out_vec[7];
  wire       ps      = out_vec[6];
  wire       pvaz    = out_vec[5];
  wire       pvazn   = out_vec[4];
  wire [3:1] en      = out_vec[3:1];
  wire       seq_valid = out_vec[0];

  // ================================================================
  // failures
  // ================================================================
  integer failures = 0;
  integer checks   = 0;

  task automatic fail(input string text);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, text);
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real gain_of(input logic [1:0] code);
    return real'(1 << code);
  endfunction

  task automatic expect_true(input bit condition, input string text);
    checks++;
    if (!condition) fail(text);
  endtask

  // ================================================================
  // clock, stopped on request
  // ================================================================
  real stop_length = 0.0;
  bit  stopped     = 1'b0;

  always begin
    #(HALF);
    if (stop_length > 0.0) begin
      stopped = 1'b1;
      #(stop_length);
      stop_length = 0.0;
      stopped = 1'b0;
    end
    clk = ~clk;
  end

  // ================================================================
  // reference of the datasheet's period
  // ================================================================
  // position counts half cycles from the rising edge that begins a
  // period. After reset is released, switches may only open until a
  // rising edge gives the table's state at 0 ns, which begins the first
  // period.
  int         position       = 0;
  bit         synced         = 1'b0;
  int         release_edges  = 0;
  real        edge_time      = -1.0;
  real        reset_time     = -1.0;
  real        period_start   = 0.0;
  logic [1:0] code_in_effect = 2'd0;
  logic [1:0] sample_code    = 2'd0;
  real        sample_vin     = 0.0;
  int         blank          = 2;
  bit         valid_period   = 1'b0;
  bit         disturbed      = 1'b0;
  event       period_begins;

  // k = 8, 4, 2, 1 divider units for codes 0 to 3, from groups of 1, 2
  // and 4 units on EN1, EN2 and EN3 beside the unit that is always on
  function automatic logic [3:1] enables(input logic [1:0] code);
    return {code == 2'd0, code <= 2'd1, code <= 2'd2};
  endfunction

  function automatic logic [9:0] expected(input int at, input logic [1:0] code, input bit marked);
    logic sw1, swn, sw, az1, normal1, high;
    sw1     = at <= 1;                      // 0 - 125 ns
    sw      = at >= 3 && at <= 7;           // 187.5 - 500 ns
    swn     = at >= 3 && at <= 14;          // 187.5 - 937.5 ns
    az1     = at == 9 || at == 10;          // 562.5 - 687.5 ns
    normal1 = !(at >= 8 && at <= 11);       // open 500 - 750 ns
    high    = marked && (at == 12 || at == 13);   // 750 - 875 ns
    return {sw1, sw1, swn, sw, az1, normal1, enables(code), high};
  endfunction

  function automatic string bits(input logic [9:0] value);
    return $sformatf("%b_%b_%b_%b_%b_%b_%b_%b", value[9], value[8], value[7], value[6],
                     value[5], value[4], value[3:1], value[0]);
  endfunction

  always @(clk) begin
    edge_time = $realtime;
    if (synced) position = (position + 1) % PHASES;

    // code taken at 500 ns, two conversions blanked after a change or reset
    if (synced && position == 8) begin
      sample_code = code_in_effect;
      sample_vin  = vin;
      if (gain != code_in_effect) blank = 2;
      else if (blank > 0) blank--;
      code_in_effect = gain;
    end
    if (synced && position == 12) valid_period = (blank == 0);
    if (synced && position == 0) begin
      disturbed = 1'b0;
      period_start = edge_time;
      ->period_begins;
    end

    #(1.0);
    if (!rst_n) begin
      expect_true(out_vec === RESET_VALUE,
                  $sformatf("output %s in reset, reset value %s", bits(out_vec), bits(RESET_VALUE)));
    end else if (!synced) begin
      if (clk && out_vec === expected(0, 2'd0, 1'b0)) begin
        synced       = 1'b1;
        position     = 0;
        disturbed    = 1'b0;
        period_start = edge_time;
        ->period_begins;
      end else begin
        expect_true(out_vec[3:0] === RESET_VALUE[3:0] && (out_vec[9:4] & ~RESET_VALUE[9:4]) === 6'b0,
                    $sformatf("output %s after release, before the first period", bits(out_vec)));
        if (clk) release_edges++;
        if (release_edges == SYNC_EDGES + 1)
          fail($sformatf("no period began within %0d rising edges of the release", SYNC_EDGES));
      end
    end
    if (rst_n && synced) begin
      expect_true(out_vec === expected(position, code_in_effect, valid_period),
                  $sformatf("output %s at %0.1f ns of the period, table %s", bits(out_vec),
                            position * HALF, bits(expected(position, code_in_effect, valid_period))));
      expect_true(valid === seq_valid, "the VALID pin differs from the sequencer's VALID");
    end
  end

  // ================================================================
  // break-before-make and edges
  // ================================================================
  real        opened [6];
  logic [9:0] last_out = RESET_VALUE;

  initial foreach (opened[index]) opened[index] = -1.0e9;

  // a switch closes at least a half cycle after its partner opened
  task automatic gap(input int b, input string pair);
    expect_true($realtime - opened[b] >= HALF - 1.0e-3,
                $sformatf("%s closes %0.3f ns after its partner opened", pair,
                          $realtime - opened[b]));
  endtask

  always @(out_vec) begin
    bit at_reset;
    at_reset = ($realtime == reset_time);

    checks++;
    if (!at_reset && $realtime != edge_time)
      fail($sformatf("output moved from %s to %s off a clock edge", bits(last_out), bits(out_vec)));
    if (!at_reset && en !== last_out[3:1] && !(synced && position == 8))
      fail($sformatf("enables moved from %b to %b at %0.1f ns of the period", last_out[3:1], en,
                     position * HALF));

    // pairs that are never closed together; at the reset instant the
    // reset value is checked once it has settled
    if (!at_reset) begin
      expect_true(!((paz1 || paz2) && ps), "SW1 or SW2 closed with SW");
      expect_true(!((paz1 || paz2) && pazn), "SW1 or SW2 closed with SWn");
      expect_true(!(pvaz && pvazn), "A1's auto-zero pair closed with its normal path");
      expect_true(!(ps && pazn) || (synced && position >= 3 && position <= 7),
                  $sformatf("SW and SWn closed together at %0.1f ns of the period", position * HALF));
    end

    // gaps between opening one and closing the other
    foreach (opened[index])
      if (last_out[9 - index] === 1'b1 && out_vec[9 - index] === 1'b0) opened[index] = $realtime;
    if (!at_reset) begin
      if (paz1 && !last_out[9]) begin gap(3, "SW1 after SW"); gap(2, "SW1 after SWn"); end
      if (paz2 && !last_out[8]) begin gap(3, "SW2 after SW"); gap(2, "SW2 after SWn"); end
      if (pazn && !last_out[7]) begin gap(0, "SWn after SW1"); gap(1, "SWn after SW2"); end
      if (ps && !last_out[6]) begin gap(0, "SW after SW1"); gap(1, "SW after SW2"); end
      if (pvaz && !last_out[5]) gap(5, "A1's auto-zero pair after its normal path");
      if (pvazn && !last_out[4]) gap(4, "A1's normal path after its auto-zero pair");
    end
    last_out = out_vec;
  end

  // ================================================================
  // conversions at VALID's falling edge
  // ================================================================
  real        segment [$];
  logic [1:0] segment_code = 2'd0;
  real        segment_vin  = 0.0;
  bit         sine_on      = 1'b0;

  task automatic close_segment();
    real settled;
    if (segment.size() > 0) begin
      settled = segment[segment.size() - 1];
      for (int index = 0; index < segment.size(); index++)
        expect_true(magnitude(segment[index] - settled) <= SETTLE_TOL,
                    $sformatf("marked conversion %0d of code %0d is %0.3f mV from the settled %0.4f V",
                              index, segment_code, 1e3 * (segment[index] - settled), settled - vcm));
      segment.delete();
    end
  endtask

  integer conversions = 0;
  real    worst_error = 0.0;

  always @(negedge seq_valid) begin
    real target, tolerance;
    if ($realtime != reset_time && !disturbed) begin
      conversions++;
      target    = vcm - gain_of(sample_code) * (sample_vin - vcm);
      tolerance = GAIN_TOL * gain_of(sample_code) * magnitude(sample_vin - vcm) + OFFSET_TOL;
      expect_true(magnitude(vout - target) <= tolerance,
                  $sformatf("VOUT %0.4f V at code %0d and input %0.4f V, expected %0.4f V about VCM",
                            vout - vcm, sample_code, sample_vin - vcm, target - vcm));
      if (!sine_on &&
          magnitude((vout - vcm) / (target - vcm) - 1.0) > magnitude(worst_error))
        worst_error = (vout - vcm) / (target - vcm) - 1.0;
      if (!sine_on) begin
        if (segment.size() > 0 && (sample_code != segment_code || sample_vin != segment_vin))
          close_segment();
        segment_code = sample_code;
        segment_vin  = sample_vin;
        segment.push_back(vout);
      end
    end
  end

  // ================================================================
  // stimulus
  // ================================================================
  task automatic at_position(input real ns);
    @(period_begins);
    #(period_start + ns - $realtime);
  endtask

  task automatic periods(input int count);
    repeat (count) @(period_begins);
  endtask

  task automatic assert_reset();
    rst_n = 1'b0;
    reset_time = $realtime;
    synced = 1'b0;
    release_edges = 0;
    code_in_effect = 2'd0;
    blank = 2;
    valid_period = 1'b0;
    #(0.5);
    expect_true(out_vec === RESET_VALUE,
                $sformatf("output %s as reset is asserted, reset value %s", bits(out_vec),
                          bits(RESET_VALUE)));
  endtask

  task automatic stop_clock();
    logic [9:0] frozen;
    logic       valid_before;
    frozen = out_vec;
    valid_before = valid;
    disturbed = 1'b1;
    stop_length = STOP;
    wait (stopped);
    wait (!stopped);
    expect_true(out_vec === frozen && valid === valid_before,
                $sformatf("outputs moved from %s to %s while CLK was stopped", bits(frozen),
                          bits(out_vec)));
  endtask

  // The code is changed at several points of a period: just ahead of
  // and just after the 500 ns edge, mid window and near the period's end.
  int  codes   [8] = '{1, 2, 3, 0, 2, 0, 3, 1};
  real changes [8] = '{499.0, 501.0, 100.0, 960.0, 600.0, 250.0, 490.0, 510.0};

  real sine_start = 0.0;

  always #(5.0)
    if (sine_on)
      vin = vcm + SINE_OUT / gain_of(gain)
                  * $sin(2.0 * 3.14159265358979 * SINE_FREQ * 1.0e-9 * ($realtime - sine_start));

  initial begin
    // power-up in reset
    reset_time = 0.0;
    rst_n = 1'b0;
    #(300.0);
    rst_n = 1'b1;
    periods(8);

    // gain changes at a DC input
    for (int index = 0; index < 8; index++) begin
      at_position(changes[index]);
      gain = 2'(codes[index]);
      periods(6);
    end

    // codes that toggle between two 500 ns edges are not taken
    at_position(600.0);
    gain = 2'd3;
    at_position(400.0);
    gain = 2'd1;
    at_position(510.0);
    gain = 2'd0;
    at_position(480.0);
    gain = 2'd1;
    periods(4);

    // reset asserted in each half cycle
    for (int half = 0; half < PHASES; half++) begin
      at_position(half * HALF + HALF / 2);
      gain = 2'(half);
      assert_reset();
      #(4 * 2 * HALF);
      rst_n = 1'b1;
      periods(5);
    end

    // CLK stopped in each half cycle
    gain = 2'd2;
    periods(4);
    for (int half = 0; half < PHASES; half++) begin
      at_position(half * HALF + HALF / 2);
      stop_clock();
      periods(2);
    end

    // slow sine at codes 2 and 3
    close_segment();
    sine_start = $realtime;
    sine_on = 1'b1;
    periods(250);
    gain = 2'd3;
    periods(130);

    $display("logic bench: %0d checks, %0d conversions against -G VIN, worst gain error at DC %0.2f %%",
             checks, conversions, 100.0 * worst_error);
    $display("failures = %0d", failures);
    $finish;
  end

  // a bench that hangs is a failure
  initial begin
    #(2.0e6);
    fail("the bench did not reach its end");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
