Read-back bench
===============

The read-back bench writes a current into one memory cell, parks it and reads it back onto the bus, for
nine currents over plus and minus 2R. It is the [[bench]] ``readback`` of the sign-off configuration, so
signoff runs it at every corner of the locked limits on the cell's extraction, and judges its row
``readback_error`` against the written current.

Operation
---------

Each current is written in one 12.5 ns state, parked on the hold line for the next state, and read onto
the bus into a meter at Vbus in the state after that. The pattern is -2R, 2R, -R, R, 0, 1.5R, -1.5R,
0.5R, -0.5R, with large steps between neighbours. One write of 0 before the pattern takes the cell away
from its DC point and is not judged. The freeze (``f_n`` falling) is made 0.4 ns before the end of the
write state, and the terminal moves make-before-break between the bus and the hold line.

The cell's shared input stage is not part of the cell, so an ideal stand-in replaces it in this bench: a
500 uS conductance from the bus to Vbus, as a common-gate input would present, and two currents
i0 exp(+-gma v / i0), with gma = 0.55 mS, into replicas of the branch's two halves with their cascodes.
The current into ``an`` stays between i0 / k and k i0, where k is the sizing file's ``an_cap`` factor,
because the bank's stage must cap that line. The current out of ``ap`` stays between i0 / 8 and 8 i0.
Each current fades out as its line reaches the rail, as a real stage's would. The bias lines come from
ideal currents into diode-connected devices. All sizes and currents are read from the sizing file when the
bench runs.

signoff calls ``benches/memory_cell_readback.py`` once for each corner. The script writes its decks into
the run's folder, includes signoff's header (the corner's models, temperature and supply) and netlist in
them, and runs ngspice with one thread. The transient step limit is an option of the script, set from
``readback_step`` in the configuration's ``[vars]`` (50 ps). The check at 10 ps is described in Simulation
cost, section Step limit.

Figures
-------

All currents are in % of 2R, where R is the sizing file's reference current.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Judged
   * - ``readback_error_pct``
     - largest difference between the read and the written current
     - at most 1 % of 2R
   * - ``meter_check_pct``
     - difference between the meter and a DC point of the bias source and transconductor alone, at the
       frozen gate and drain voltages of the read of +2R
     - at most 1 % of 2R, and the run fails above it
   * - ``stand_in_pct``
     - largest current in the stand-in's bus conductance at the end of a write
     - no
   * - ``cell_error_pct``
     - largest difference between the read current and the current that entered the cell (the written
       current less the stand-in's share), which is what the cell itself adds
     - no
   * - ``gain_error_pct``, ``offset_pct``, ``residual_pct``
     - gain error, constant and largest residual of a straight line of read against written current
     - no
   * - ``gate_step_mv``
     - largest change of the stored gate voltage from the end of a write to the start of its read
     - no
   * - ``cpu_s`` and the other cost figures
     - see Simulation cost, section What is measured
     - no

The read-back is judged against the written current because a write that has not finished leaves part
of the current in the stand-in's conductance, and subtracting that share would count an unfinished write
as no error. The share is printed apart as ``stand_in_pct``, so that we can see how much of the error is
the write loop's settling and how much the cell's own.

The meter check catches a meter of the wrong sense or scale, which the read-back error alone could pass
if the meter read the written current rather than the cell's. A meter check above 1 % of 2R makes the
script exit non-zero, which voids every figure of that corner, and signoff also judges it as its own row.
The DC point uses the devices of the sizing file, so it does not depend on the device names of the
netlist, which the extraction changes.

The script exits non-zero, with a message and no figures, when a signoff variable, the header or the
netlist is missing, when ngspice stops with an error or reports one, or when a measure or ngspice's time
report is missing or unreadable.

Results
-------

On Magic's extraction of the cell, with coupling capacitance:

.. include:: memory_cell_readback_extracted.rst

On the schematic netlist:

.. include:: memory_cell_readback.rst
