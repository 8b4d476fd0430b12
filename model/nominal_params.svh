// ------------------------------------------------------------------
// nominal_params.svh   model parameters without a corner
// ------------------------------------------------------------------
// Written by hand from the cells' stated values at tt, 1.8 V, 27 C; the
// bench measure.model writes the same list for each corner.
.VCM(0.9),
.VX(0.57),
.RIN(50.0e3),
.RF(50.0e3),
.G_DIV(7.5e-6),
.G_HDC(8.25e-6),
.INV_A1_CODE0(8.0e-4),
.INV_A1_CODE3(5.0e-4),
.INV_A2(7.0e-3),
.INV_A3(1.7e-3),
.HOLD_GAIN(1.003),
.TAU_HDC(60.0),
.TAU_OUT(20.0),
.VOS_A1(0.0),
.VOS_A2(0.0),
.VOS_OUT(0.0),
.VOUT_MAX(1.5),
.VOUT_MIN(0.3),
.CH(0.53e-12),
.CAZ1(2.9e-12),
.CAZ2(2.1e-12),
.TEMP(27.0),
.NOISE_ON(0),
.SEED(1)
