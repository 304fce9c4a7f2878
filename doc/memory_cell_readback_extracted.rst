.. Written by benches/memory_cell_readback.py --report; do not edit.

Run: ``benches/memory_cell_readback.py --report``, run on 2026-12-19 on commit 68bba33, on the netlist ``build/extracted/memory_cell.spice``.

.. list-table::
   :header-rows: 1

   * - corner
     - verdict
     - read-back error
     - gain error
     - constant
     - residual
     - stand-in static
     - gate step
     - meter check
   * - tt (tt, 1.8 V, 27 C)
     - pass
     - 0.42 %
     - +0.211 %
     - +0.29 %
     - 0.18 %
     - 2.85 %
     - 0.53 mV
     - 0.048 %
   * - ss_cold (ss, 1.62 V, -40 C)
     - miss
     - 1.01 %
     - -0.018 %
     - -0.20 %
     - 0.80 %
     - 10.30 %
     - 0.64 mV
     - 0.046 %
   * - ss_hot (ss, 1.62 V, 85 C)
     - pass
     - 0.85 %
     - +0.472 %
     - +0.26 %
     - 0.48 %
     - 5.07 %
     - 0.80 mV
     - 0.048 %
   * - ff_cold (ff, 1.98 V, -40 C)
     - pass
     - 0.47 %
     - +0.163 %
     - +0.30 %
     - 0.09 %
     - 2.55 %
     - 0.38 mV
     - 0.050 %
