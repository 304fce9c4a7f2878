.. Written by benches/memory_cell_readback.py --report; do not edit.

Run: ``benches/memory_cell_readback.py --report``, run on 2026-12-19 on commit 68bba33, on the netlist ``build/sky130/memory_cell.spice``.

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
     - 0.28 %
     - +0.088 %
     - -0.14 %
     - 0.08 %
     - 2.94 %
     - 0.41 mV
     - 0.046 %
   * - ss_cold (ss, 1.62 V, -40 C)
     - pass
     - 0.58 %
     - +0.139 %
     - -0.34 %
     - 0.15 %
     - 9.19 %
     - 0.85 mV
     - 0.045 %
   * - ss_hot (ss, 1.62 V, 85 C)
     - pass
     - 0.98 %
     - +0.495 %
     - +0.47 %
     - 0.24 %
     - 4.94 %
     - 1.41 mV
     - 0.043 %
   * - ff_cold (ff, 1.98 V, -40 C)
     - pass
     - 0.95 %
     - -0.207 %
     - -0.75 %
     - 0.01 %
     - 2.62 %
     - 0.94 mV
     - 0.050 %
