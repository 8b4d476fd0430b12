// ------------------------------------------------------------------
// tb_tone.sv   model samples of a sine input, for the records
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_tone;

  // ================================================================
  // settings from plusargs
  // ================================================================
  integer code    = 0;
  integer samples = 128;
  integer skip    = 24;
  real    amp     = 0.05;    // V peak at VIN
  real    freq    = 15625.0; // Hz

  initial begin
    void'($value$plusargs("code=%d", code));
    void'($value$plusargs("samples=%d", samples));
    void'($value$plusargs("skip=%d", skip));
    void'($value$plusargs("amp=%f", amp));
    void'($value$plusargs("freq=%f", freq));
  end

  // ================================================================
  // stage
  // ================================================================
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [1:0] gain;
  real        vin, vout;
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

  assign gain = code[1:0];

  initial begin
    #1;
    forever begin
      clk = 1'b1;
      #62.5 clk = 1'b0;
      #62.5;
    end
  end

  initial #2001 rst_n = 1'b1;

  // input, updated every nanosecond from 2 us on
  real start = 2000.0;

  always #1 vin = dut.VCM + (($realtime < start) ? 0.0 : amp * $sin(6.283185307179586 * freq * ($realtime - start) * 1.0e-9));

  // ================================================================
  // samples: input as the window closes, VOUT at the VALID fall
  // ================================================================
  real    vin_sampled;
  integer count = 0;

  always @(negedge dut.ps) vin_sampled = vin;

  always @(negedge valid) begin
    count = count + 1;
    if (count > skip)
      $display("sample %0d %.9g %.9g", count - skip - 1, vin_sampled - dut.VCM, vout - dut.VCM);
    if (count == skip + samples) $finish;
  end

endmodule
