The table lists every row of the specification with its worst figure in this landing, from the
runs named below it. The half-delay cell is the extracted layout in every chain figure; every
other block is a schematic.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Run
     - Status
   * - whole chain does its job at typical
     - at most 10 %
     - 1.21 %
     - tt, gain code 0
     - A
     - met
   * - whole chain does its job at every corner
     - at most 10 %
     - 10.01 %
     - ff_hot_lv, gain code 3
     - A
     - missed (pending)
   * - input-referred offset at 18 dB, \|mean\|+3 sigma of 30 samples
     - at most 3 mV
     - 2.65 mV
     - tt (mean 0.16 mV, sigma 0.83 mV)
     - A
     - met
   * - each gain step within 0.5 dB of nominal
     - at most 0.5 dB
     - 0.79 dB
     - ff_hot_lv, gain code 3
     - A
     - missed (pending)
   * - THD at 400 mVpp out, 15.625 kHz, each gain
     - at most -45 dB
     - -39.2 dB
     - ss_hot_lv, gain code 3 (-48.0 dB or better elsewhere there)
     - A
     - missed (pending)
   * - half-delay cell settling at the end of one half period
     - at most 0.4 %
     - 2.65 %
     - ss_hot_lv (tt 0.33, ss_cold 0.14, ff_hot 0.34, ff_hot_lv 1.09 %)
     - A
     - missed (pending)
   * - supply current at tt, clock running
     - at most 400 uA
     - 356.2 uA
     - tt
     - A
     - met
   * - power-up to valid held output
     - at most 20 us
     - 13.25 us
     - ss_hot_lv (8.25 us at ff_hot_lv)
     - A
     - met
   * - op-amp and DC sink loop phase margin, each gain, five corners and ss_cold at 1.95 V
     - at least 55 deg
     - 63.9 deg
     - ss_cold at 1.95 V (64.4 deg at ss_hot_lv)
     - A
     - met
   * - input-referred noise at 18 dB from .noise, an estimate (stretch)
     - at most 60 uV
     - 121.4 uV
     - ff_hot, gain code 3
     - A
     - missed (stretch)
   * - conversion after a gain change (project row)
     - at most 0.4 %
     - 2.46 %
     - ff_hot_lv (tt 0.79, ss_hot_lv 1.57 %)
     - A
     - missed (pending)

Run A is ``signoff run signoff/baseband.toml`` of commit 8416d40 on a clean clone (2995 s on a
machine shared with other simulations); its cells are those of this landing. The loop-gain bench
keeps hdc as a schematic, because its probes open A2's loop inside the cell.
