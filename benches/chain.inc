* ------------------------------------------------------------------
* chain.inc   whole stage with its sequencer, bench conditions
* ------------------------------------------------------------------
* The including deck sets the gain pins g1, g0, the input source and
* the analysis.
.include $ROOT/benches/stage.inc

* supply
vdd    vdd    0      {vdd}
