// ------------------------------------------------------------------
// tb_gaindc.sv   model gain of each code from two DC levels
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_gaindc;

  // ================================================================
  // clock, reset and pins as in the transistor deck
  // ================================================================
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [1:0] gain = 2'd0;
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

  initial begin
    #1;
    forever begin
      clk = 1'b1;
      #62.5 clk = 1'b0;
      #62.5;
    end
  end

  initial #2001 rst_n = 1'b1;

  // ================================================================
  // VOUT at each VALID fall
  // ================================================================
  real vout_at_fall;
  real fall_time = -1.0;

  always @(negedge valid) begin
    vout_at_fall = vout;
    fall_time    = $realtime;
  end

  // ================================================================
  // stimulus: two levels a code, each read 4.25 us after it is applied
  // ================================================================
  real levels[4] = '{0.05, 0.025, 0.0125, 0.00625};
  real out_plus, out_minus, in_plus, in_minus;
  integer code;

  task automatic read_at(input real when, output real value);
    #(when - $realtime);
    if (fall_time < when - 200.0 || fall_time > when + 1.0) begin
      $display("error: no VALID fall near %0.1f ns (last at %0.1f ns)", when, fall_time);
      $finish;
    end
    value = vout_at_fall;
  endtask

  initial begin
    vin = dut.VCM;
    for (code = 0; code < 4; code = code + 1) begin
      #(code * 10000.0 + 5000.0 * (code > 0) - $realtime);
      gain = code[1:0];
      if (code == 0) begin
        vin = dut.VCM + levels[0];
      end else begin
        vin = dut.VCM + levels[code];
      end
      read_at(code * 10000.0 + 9250.0 + 50.0, out_plus);
      in_plus = vin;
      #(code * 10000.0 + 10000.0 - $realtime);
      vin = dut.VCM - levels[code];
      read_at(code * 10000.0 + 14250.0 + 50.0, out_minus);
      in_minus = vin;
      $display("model_gain_%0d = %.9g", code, (out_plus - out_minus) / (in_plus - in_minus));
      $display("model_out_plus_%0d = %.9g", code, out_plus);
      $display("model_out_minus_%0d = %.9g", code, out_minus);
    end
    $finish;
  end

endmodule
