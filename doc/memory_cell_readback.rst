.. Written by benches/memory_cell_readback.py --report; do not edit.

Run: ``benches/memory_cell_readback.py --report``, run on 2026-12-19 on commit 74f2c31 with uncommitted changes.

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
     - 0.09 %
     - +0.011 %
     - +0.08 %
     - 0.01 %
     - 0.71 %
     - 0.15 mV
     - 0.046 %
   * - ss_cold (ss, 1.62 V, -40 C)
     - pass
     - 0.19 %
     - +0.030 %
     - +0.15 %
     - 0.03 %
     - 2.71 %
     - 0.21 mV
     - 0.048 %
   * - ss_hot (ss, 1.62 V, 85 C)
     - pass
     - 0.45 %
     - -0.015 %
     - +0.34 %
     - 0.29 %
     - 1.21 %
     - 0.78 mV
     - 0.045 %
   * - ff_cold (ff, 1.98 V, -40 C)
     - pass
     - 0.55 %
     - -0.158 %
     - -0.41 %
     - 0.02 %
     - 0.36 %
     - 0.50 mV
     - 0.048 %
