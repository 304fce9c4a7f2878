Simulation cost
===============

A bench run in ngspice costs a fixed part, mostly reading the kit's models, and a transient part that
grows with the simulated time, the number of transistors and the number of time points. The CI budget
of the channel is kept in simulated ns per run, so we measure the transient part as CPU time per
simulated ns per transistor. The first bench measured this way is the single memory cell's read-back,
which signoff runs as the bench ``readback`` at every corner on the extracted cell.

What is measured
----------------

Each run of the read-back prints its cost together with its figures, and signoff records them as rows
without a limit, so they are in ``spec/values.csv`` of every run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``cpu_s``
     - CPU seconds of the ngspice process of the transient, from the change of
       ``getrusage(RUSAGE_CHILDREN)`` around it
   * - ``tran_cpu_s``
     - of which in the transient analysis, as ngspice's own ``rusage`` reports it
   * - ``load_cpu_s``
     - the rest of that process: reading the models and the netlist, setting up, and the measures
   * - ``check_cpu_s``
     - CPU seconds of the meter check, a deck with the same models, three transistors and one DC point,
       which serves as the trivial deck for the cost of loading the models
   * - ``sim_ns``
     - simulated time, ten writes of three 12.5 ns states
   * - ``transistors``
     - transistor instances in the simulated circuit: the extracted cell's and the bench's own (bias
       diodes and the stand-in's replicas); an instance with m = 2 counts once, as ngspice evaluates it
   * - ``timepoints``
     - time points of the transient
   * - ``cpu_ms_per_ns_per_transistor``
     - ``tran_cpu_s`` per simulated ns and transistor, in ms

The fixed part is left out of the cost per ns and transistor, because it does not grow with the length
of a run. It is small because signoff's header includes only the corner's own model files. The meter
check deck of the tt run of ``make reports`` took 0.31 to 0.48 s of CPU as written, and 7.2 to 9.5 s with
its header replaced by ``.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt``, the kit's whole
combined library (three runs each with ``/usr/bin/time ngspice -b``, on 2026-12-20 on commit 085fa27).

Step limit
----------

The read-back's states are 12.5 ns long and its switch and source edges take 0.1 ns (the meter's switch
50 ps). ngspice places a breakpoint at every corner of a PWL source, so every edge is resolved at any step
limit, and the limit only bounds the steps of the settling between edges. We set it to 50 ps, half an
edge, as ``readback_step`` in the ``[vars]`` of the sign-off configuration. To show that the figures do
not depend on it, the bench is run once more at 10 ps, five times finer:

.. code-block:: sh

   signoff sim signoff/cyclic_adc_sky130.toml readback -D readback_step=10p

Every figure must then move by less than a tenth of its limit: 0.1 % of 2R for the read-back error, the
meter check and the other figures in % of 2R, 0.1 % for the gain error, and 0.15 mV for the gate step (a
tenth of the 1.5 mV budget of the error budget's switch charge line). The cost figures are not compared.

Tolerance
---------

The tolerance of the transient mattered more than the step limit. With ``reltol=1e-4``, which the deck
used before, the read-back error of the schematic at ff_cold moved by 0.26 % of 2R over step limits from
5 to 100 ps, without converging. With ``reltol=1e-5`` it moved by 0.02 %, and the transient cost no more
at 50 ps. So the deck sets ``reltol=1e-5``. The figures below are from ``signoff sim
signoff/cyclic_adc_sky130.toml readback --corner ff_cold --schematic -D readback_step=S``, one run for
each step limit S, on 2026-12-20 on commit 2d03447, the second column with the deck's tolerance changed to
1e-5 and three runs at once.

.. list-table::
   :header-rows: 1

   * - step limit
     - read-back error, reltol=1e-4
     - transient CPU
     - read-back error, reltol=1e-5
     - transient CPU
   * - 100 ps
     - 1.81 %
     - 1.21 s
     - 2.00 %
     - 1.51 s
   * - 50 ps
     - 1.75 %
     - 1.84 s
     - 1.99 %
     - 1.53 s
   * - 25 ps
     - 1.70 %
     - 2.93 s
     -
     -
   * - 20 ps
     - 1.76 %
     - 4.15 s
     -
     -
   * - 10 ps
     - 1.88 %
     - 7.78 s
     - 1.98 %
     - 8.16 s
   * - 5 ps
     - 1.97 %
     - 15.50 s
     - 1.98 %
     - 14.16 s

Results
-------

Cost of the read-back on the extracted cell, at the bench's step limit and at the finer one:

.. include:: memory_cell_readback_cost.rst

Change of the figures between the two step limits:

.. include:: memory_cell_readback_step.rst

The tables of this section are written by ``make reports``, which runs the bench through signoff at every corner on the
extracted cell at both step limits and on the schematic, and writes the tables from signoff's
``values.csv``. The commit that ran is named above each table.

Cost on ihp-sg13g2
------------------

The cell has no layout on ihp-sg13g2 yet, so signoff does not run the read-back on that kit. We run the
same bench on the schematic instead, with the netlist that the operating-point deck writes from the
ihp-sg13g2 sizing file (one subcircuit a device, the kit's PSP models compiled as OSDI), at the tt corner
of the kit's locked limits:

.. code-block:: sh

   python3 benches/memory_cell_readback_ihp.py --corner tt --step 50p

The script sets up the run as signoff would, with a header holding only the corner's model sections and
temperature, and hands it to the same driver, so the figures and the cost are printed under the same
names as on sky130. ``make reports`` runs it at 50 ps and at 10 ps and writes the tables below, which are
judged as the sky130 tables are: every figure must move by less than a tenth of its limit between the two
step limits. Note that the transistor count is one lower than on the extracted sky130 cell, whose bias
source of two fingers is extracted as two transistors.

.. Begin of the ihp-sg13g2 tables, generated by benches/readback_report.py; do not edit.

Run at the bench's step limit: ``python3 benches/memory_cell_readback_ihp.py --corner tt --step 50p --out build/reports/ihp_50p`` on 2026-12-20 on commit 49e90fd.

Run at the finer limit: ``python3 benches/memory_cell_readback_ihp.py --corner tt --step 10p --out build/reports/ihp_10p`` on 2026-12-20 on commit 49e90fd.

.. list-table::
   :header-rows: 1

   * - corner
     - step limit
     - simulated
     - transistors
     - time points
     - CPU
     - transient
     - rest of the run
     - trivial deck
     - per ns and transistor
   * - tt (tt, 1.2 V, 27 C)
     - 50 ps
     - 375 ns
     - 22
     - 9246
     - 6.21 s
     - 5.82 s
     - 0.39 s
     - 0.33 s
     - 0.706 ms
   * - tt (tt, 1.2 V, 27 C)
     - 10 ps
     - 375 ns
     - 22
     - 38510
     - 23.18 s
     - 22.97 s
     - 0.21 s
     - 0.26 s
     - 2.785 ms

.. list-table::
   :header-rows: 1

   * - figure
     - largest change
     - at
     - bench's step
     - finer step
     - allowed
     - inside
   * - read-back error
     - 0.005 %
     - tt
     - 5.75 %
     - 5.75 %
     - 0.1 %
     - yes
   * - cell error
     - 0.005 %
     - tt
     - 4.15 %
     - 4.14 %
     - 0.1 %
     - yes
   * - stand-in share
     - 0.001 %
     - tt
     - 1.82 %
     - 1.82 %
     - 0.1 %
     - yes
   * - gain error
     - 0.002 %
     - tt
     - -3.369 %
     - -3.371 %
     - 0.1 %
     - yes
   * - constant
     - 0.000 %
     - tt
     - -2.77 %
     - -2.77 %
     - 0.1 %
     - yes
   * - residual
     - 0.001 %
     - tt
     - 0.90 %
     - 0.90 %
     - 0.1 %
     - yes
   * - gate step
     - 0.004 mV
     - tt
     - 3.40 mV
     - 3.40 mV
     - 0.15 mV
     - yes
   * - meter check
     - 0.000 %
     - tt
     - 0.047 %
     - 0.047 %
     - 0.1 %
     - yes

Every figure moved by less than a tenth of its limit.

.. End of the ihp-sg13g2 tables.

What is not measured yet
------------------------

- The cost on ihp-sg13g2 at the other corners and on an extracted cell, which comes with the cell's layout
  on that kit.
- The cost of the ``adc`` bench. The memory bank's cost is measured in Memory bank (section Simulation cost).
- Mismatch samples, which the read-back does not run.
