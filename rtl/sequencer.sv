// ------------------------------------------------------------------
// sequencer.sv   phase and gain-enable sequencer, 1 MS/s
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic [2:0] in_vec,
    output logic [9:0] out_vec
);

  // inputs
  logic       rst_n;
  logic [1:0] gain;
  assign {rst_n, gain} = in_vec;

  // reset: asynchronous assert, release on a rising clk edge
  logic [1:0] reset_sync;
  logic       run;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  assign run = reset_sync[1];

  // clk cycle within the period (8 cycles of 125 ns)
  logic [2:0] phase;
  logic [2:0] next_phase;
  assign next_phase = phase + 3'd1;

  // enables of the gain code
  logic [3:1] code_en;
  assign code_en = {gain == 2'd0, gain <= 2'd1, gain <= 2'd2};

  // rising-edge bank: edges at 0, 125, 500, 750, 875 ns
  logic       paz1, paz2, ps_rise_half, pvazn, valid;
  logic [1:0] blank;
  logic [3:1] en;
  always_ff @(posedge clk or negedge run)
    if (!run) begin
      phase        <= 3'd7;
      paz1         <= 1'b1;
      paz2         <= 1'b1;
      ps_rise_half <= 1'b0;
      pvazn        <= 1'b0;
      valid        <= 1'b0;
      blank        <= 2'd2;    // held value stale after reset
      en           <= 3'b111;
    end else begin
      phase        <= next_phase;
      paz1         <= (next_phase == 3'd0);
      paz2         <= (next_phase == 3'd0);
      ps_rise_half <= (next_phase >= 3'd1) && (next_phase <= 3'd3);
      pvazn        <= (next_phase != 3'd4) && (next_phase != 3'd5);
      valid        <= (next_phase == 3'd6) && (blank == 2'd0);

      // The code is taken at 500 ns, as the sample ends, so that A1's
      // auto-zero that follows serves the new code. A1's normal path then
      // closes at 750 ns with the new current, inside VALID of the old
      // conversion, and the first conversion with the new code still
      // carries part of the change (1.6 % of full scale at ss, 125 C,
      // 1.4 V), so VALID stays low for both.
      if (next_phase == 3'd4) begin
        en <= code_en;
        if (code_en != en)
          blank <= 2'd2;
        else if (blank != 2'd0)
          blank <= blank - 2'd1;
      end
    end

  // falling-edge bank: edges at 187.5, 562.5, 687.5, 937.5 ns
  logic pazn, ps_fall_half, pvaz;
  always_ff @(negedge clk or negedge run)
    if (!run) begin
      pazn         <= 1'b0;
      ps_fall_half <= 1'b0;
      pvaz         <= 1'b1;
    end else begin
      pazn         <= (phase >= 3'd1) && (phase <= 3'd6);
      ps_fall_half <= (phase >= 3'd1) && (phase <= 3'd3);
      pvaz         <= (phase == 3'd4);
    end

  // PS rises on a falling edge (187.5 ns) and falls on a rising edge
  // (500 ns), so no single-edge flop can make it. It is the AND of one
  // flop from each bank; at every clk edge at most one of the two moves,
  // so it cannot glitch.
  logic ps;
  assign ps = ps_rise_half & ps_fall_half;

  assign out_vec = {paz1, paz2, pazn, ps, pvaz, pvazn, en[3], en[2], en[1], valid};

endmodule
