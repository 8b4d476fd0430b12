// ------------------------------------------------------------------
// baseband.sv   real-number model of the baseband stage
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module baseband_model #(
    // references
    parameter real VCM       = 0.9,        // V
    parameter real VX        = 0.57,       // V

    // resistor strings and SM units at VX
    parameter real RIN       = 50.0e3,     // ohm, IN to S1
    parameter real RF        = 50.0e3,     // ohm, VOUT to S3
    parameter real G_DIV     = 7.5e-6,     // S, one divider or v-to-i output unit
    parameter real G_HDC     = 8.25e-6,    // S, one M1 or M2 unit

    // 1/A of the op-amps as they act in place at the end of the sample
    // window (A2 with what its auto-zero leaves of the last held value,
    // design notes 24, 57 and 61) and at the VALID fall (A3)
    parameter real INV_A1_CODE0 = 1.4e-3,
    parameter real INV_A1_CODE3 = 1.0e-3,
    parameter real CURVE_A1_CODE0 = 0.0,   // 1/V, S1 error per V^2 of V1 at the
    parameter real CURVE_A1_CODE3 = 0.0,   // window's end (design note 64)
    parameter real INV_A2    = 7.0e-3,
    parameter real INV_A3    = 1.7e-3,
    parameter real HOLD_GAIN = 1.003,      // held O at VALID over O at the window's end

    // settling
    parameter real TAU_HDC   = 60.0,       // ns, sample window towards the input current
    parameter real TAU_OUT   = 30.0,       // ns, i-to-v output

    // offsets after auto-zero and unzeroed terms
    parameter real VOS_A1    = 0.0,        // V, held at S1
    parameter real VOS_A2    = 0.0,        // V, held at S2
    parameter real VOS_OUT   = 0.0,        // V, A3 and DC sink at VOUT

    // swing
    parameter real VOUT_MAX  = 1.5,        // V
    parameter real VOUT_MIN  = 0.3,        // V

    // sampled noise
    parameter real CH        = 1.0e-12,    // F
    parameter real CAZ1      = 2.9e-12,    // F
    parameter real CAZ2      = 2.1e-12,    // F
    parameter real TEMP      = 27.0,       // C
    parameter int  NOISE_ON  = 0,
    parameter int  SEED      = 1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] gain,
    input  real        vin,
    output real        vout,
    output logic       valid
);

  // ================================================================
  // sequencer
  // ================================================================
  logic paz1, paz2, pazn, ps, pvaz, pvazn;
  logic [3:1] en;

  sequencer seq (
      .clk    (clk),
      .in_vec ({rst_n, gain}),
      .out_vec({paz1, paz2, pazn, ps, pvaz, pvazn, en[3], en[2], en[1], valid})
  );

  // ================================================================
  // constants
  // ================================================================
  localparam real STEP       = 1.0;        // ns
  localparam real K_BOLTZ    = 1.380649e-23;
  localparam real KT         = K_BOLTZ * (TEMP + 273.15);
  localparam real HDC_STEP   = 1.0 - $exp(-STEP / TAU_HDC);
  localparam real OUT_STEP   = 1.0 - $exp(-STEP / TAU_OUT);

  // ================================================================
  // state
  // ================================================================
  real k;            // enabled divider units
  real inv_a1;       // 1/A1 with its load at this code
  real curve_a1;     // S1's bend at this code
  real bend;         // S1's even-order error
  real v1;           // A1 output about VX
  real vs1, vs2;     // summing nodes about VX
  real o_target;     // A2 output about VX in the sample loop
  real o_held;       // held on Ch
  real o_seen;       // what M2 sees
  real vs3;          // A3 summing node about VX
  real vout_target;  // about VCM
  real vout_state;   // about VCM
  real vos1, vos2;   // held offsets, with their sampled noise
  integer seed = SEED;

  function automatic real gauss(input real sigma);
    integer draw;
    draw = $dist_normal(seed, 0, 1000000);
    return sigma * draw / 1.0e6;
  endfunction

  initial begin
    o_held     = 0.0;
    vout_state = 0.0;
    vos1       = VOS_A1;
    vos2       = VOS_A2;
  end

  // ================================================================
  // v-to-i: Rin, A1 and the divider
  // ================================================================
  // With ideal op-amps the gain is G = -(RF/RIN)(8/k) (datasheet
  // section 1); the equations below add what each summing node misses.
  // The divider's k units carry the Rin current from S1 to V1, and the
  // eight output units carry it on from V1 to S2 (thesis sections 2.4
  // and 4.3). Both ends sit at VX only to within A1's and A2's finite
  // gain (thesis section 3.6.4), which sets the ratio's error. A1's
  // load is k + 8 units, so 1/A1 runs linearly in k between the two
  // codes measured.
  //   (vin - vs1) / RIN = k G_DIV (vs1 - v1),  vs1 = vos1 - v1 / A1
  //
  // A1's loop has not settled at the window's end: after its auto-zero
  // V1 starts from VX each period and climbs through the divider units,
  // whose conductance falls as V1 nears pinch-off (thesis section 2.3,
  // eqs. 2-3 and 2-5), so S1 is left further from VX at one sign of
  // the input than at the other (design note 47). The path run reads
  // the even part of that error at full scale as CURVE_A1 v1^2, which
  // leaves the gain between two levels of opposite sign unchanged. The
  // bend is small, so the linear solution is repeated with vos1 + bend.
  always @* begin
    k  = 1.0 + en[1] + 2.0 * en[2] + 4.0 * en[3];
    inv_a1   = INV_A1_CODE3 + (k - 1.0) / 7.0 * (INV_A1_CODE0 - INV_A1_CODE3);
    curve_a1 = CURVE_A1_CODE3 + (k - 1.0) / 7.0 * (CURVE_A1_CODE0 - CURVE_A1_CODE3);
    bend = 0.0;
    repeat (3) begin
      v1 = (-(vin - VCM) / RIN + (vos1 + bend) * (1.0 / RIN + k * G_DIV))
           / (k * G_DIV * (1.0 + inv_a1) + inv_a1 / RIN);
      bend = curve_a1 * v1 * v1;
    end
    vs1 = vos1 + bend - v1 * inv_a1;
  end

  // ================================================================
  // half-delay cell: A2, M1, M2 and Ch
  // ================================================================
  // In the sample loop the output units' current 8 G_DIV (v1 - vs2)
  // flows on through M1 (thesis section 2.2, eq. 2-2):
  //   8 G_DIV (v1 - vs2) = 8 G_HDC (vs2 - o),  vs2 = vos2 - o / A2
  always @* begin
    o_target = -(G_DIV * v1 - (G_DIV + G_HDC) * vos2)
               / (G_HDC + (G_DIV + G_HDC) * INV_A2);
    vs2 = vos2 - o_target * INV_A2;
  end

  // Each sample settles towards the input current from the previous
  // held value (thesis section 3.3, eq. 3-7); O sits at VX from A2's
  // auto-zero until SWn closes again (design note 57).
  always #(STEP) begin
    if (ps) o_held = o_held + (o_target - o_held) * HDC_STEP;
    o_seen = pazn ? o_held : 0.0;
  end

  // As SW opens, the held value takes the step that the path run reads
  // between the window's end and the VALID fall, and Ch's kT/C noise
  // (thesis section 3.4.2)
  always @(negedge ps) begin
    o_held = o_held * HOLD_GAIN;
    if (NOISE_ON != 0) o_held = o_held + gauss($sqrt(KT / CH));
  end

  // ================================================================
  // i-to-v: A3 and Rf
  // ================================================================
  // M2 carries 8 G_HDC (o - vs3) into S3 and Rf returns it (thesis
  // section 4.3), with beta = 8 G_HDC RF and A3's offset referred to VOUT:
  //   vout = (1 + beta) vs3 - beta o,  vs3 = VOS_OUT / (1 + beta) - vout / A3
  localparam real BETA = 8.0 * G_HDC * RF;

  always @* begin
    vout_target = (VOS_OUT - BETA * o_seen) / (1.0 + (1.0 + BETA) * INV_A3);
    vs3 = VOS_OUT / (1.0 + BETA) - vout_target * INV_A3;
  end

  always #(STEP) begin
    vout_state = vout_state + (vout_target - vout_state) * OUT_STEP;
    vout = VCM + vout_state;
    if (vout > VOUT_MAX) vout = VOUT_MAX;
    if (vout < VOUT_MIN) vout = VOUT_MIN;
  end

  // ================================================================
  // offsets held after auto-zero
  // ================================================================
  // CAZ2 as SW1 and SW2 open, CAZ1 as A1's auto-zero pair opens, each
  // with its kT/C noise (thesis sections 3.2.2 and 3.4.2)
  always @(negedge paz1)
    vos2 = VOS_A2 + ((NOISE_ON != 0) ? gauss($sqrt(KT / CAZ2)) : 0.0);

  always @(negedge pvaz)
    vos1 = VOS_A1 + ((NOISE_ON != 0) ? gauss($sqrt(KT / CAZ1)) : 0.0);

endmodule
