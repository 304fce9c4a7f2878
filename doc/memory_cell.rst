Current memory cell (sky130)
============================

The memory cell stores a current on the gate of an NMOS transconductor and gives it back later. Its
terminal ``d`` joins the transconductor's drain and a PMOS bias source of I_B = 3R (15 uA), so the cell
sinks y = I_TC - I_B, between -2R and +2R. While the cell is written, the shared amplifier drives the
gate until the cell sinks exactly the current arriving on the bus. At the freeze the amplifier's drive is
cut and the gate holds its voltage on a 350 fF MIM capacitor. When the cell is read, it sinks the same
current from whatever node its terminal is switched to.

Design
------

The cell holds only the amplifier's output branch; the input stage that senses the bus is shared by the
four cells of a bank and is not part of this cell. The branch is a PMOS source (``branch_source``, gate
``ap``) with a PMOS cascode (``branch_cascode_p``, local gate ``pcg``) into the gate node ``g``, and an
NMOS cascode (``branch_cascode``, gate ``nc``) from ``g`` to node ``s`` over an NMOS sink
(``branch_sink``, gate ``an``). While writing, ``cascode_switch`` connects ``pcg`` to the bias line
``pc`` and the amplifier moves the difference between the two halves in and out of the gate.

At the freeze, ``w_n`` opens ``cascode_switch`` and then ``f_n`` pulls ``pcg`` to vdd and lifts ``s`` to
the hold line. Both cascodes turn off at that edge: the PMOS cascode's gate sits at its source's
potential or above, and ``s`` rises until the NMOS cascode has less than a threshold voltage from its
gate to either terminal. With the PMOS cascode off, the node ``pq`` between the PMOS source and its
cascode rises to vdd and cannot drain into the gate while the cell holds. The source's gate stays on
``ap``, so ``ap`` carries the gate capacitance of every cell of the bank. No switch touches the storage
node, and every switch terminal is at Vbus or at a fixed potential in every state.

Opening ``cascode_switch`` kicks ``pcg`` upwards and briefly cuts the PMOS half while the NMOS half still
sinks, so ``g`` loses charge before ``f_n`` closes. The gate capacitance of ``cascode_load`` on ``pcg``
keeps that kick small. Lifting ``s`` to the hold line rather than vdd cuts its step from about 1.45 V to
0.8 V, and with it the charge that the wiring from ``s`` couples into ``g``. The hold line supplies the
sink's current (6 uA) to every frozen cell.

The terminal ``d`` has three PMOS switches, to the bus (``b_n``), the hold line (``h_n``) and a comparator
input (``c_n``). All three nodes are held at Vbus, and the terminal moves make-before-break, so it never
floats. All switches are pfet_01v8_lvt, because a regular PMOS has too little overdrive at ss -40 C.

The write loop has a single integrator, the gate node. This needs an input stage that presents a low
impedance to the bus, such as a common-gate input held near Vbus, so that the bus itself is no second
integrator. The plan's series resistor with the storage capacitor is not used; the design review
(finding 11) gives the reason.

Sizes are in ``designs/cyclic_adc/sizing/sky130.toml``, and the layout is drawn by
``designs/cyclic_adc/memory_cell.py`` from the library's primitives: the NMOS devices in a p-tap guard ring,
the PMOS devices in an n-tap ring, the MIM capacitor beside them, and a channel of met4 tracks with met3
risers above the rows. The cell uses no SwitchCap, because nothing may switch its storage node.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Kind
     - Meaning
   * - vdd, vss
     - supply
     - core supply; vdd also biases the n-wells
   * - bus, hold, cmp
     - current
     - the bus, the hold line and a comparator input, each held at Vbus outside the cell
   * - bp
     - bias
     - gate line of the bias source (I_B)
   * - ap, an
     - amplifier
     - the shared input stage's lines to the gates of the output branch's PMOS source and NMOS sink
   * - nc, pc
     - bias
     - gate of the NMOS cascode, and the line that ``pcg`` takes while the cell is written
   * - w_n
     - switch gate
     - low while the cell is written (connects ``pcg`` to ``pc``)
   * - f_n
     - switch gate
     - low while the cell is frozen (``pcg`` to vdd, ``s`` to the hold line)
   * - b_n, h_n, c_n
     - switch gate
     - low to connect the terminal to the bus, the hold line or the comparator input

All switch gates are driven rail to rail; the bank adds the local inverters.

Read-back bench
---------------

``benches/memory_cell_readback.py`` runs ``benches/memory_cell_readback.sp`` on the built schematic netlist
at the four corners of the locked limits (process and supply as named, resistor and capacitor models at
their typical values). Each current of the pattern -2R, 2R, -R, R, 0, 1.5R, -1.5R, 0.5R, -0.5R is written
in one 12.5 ns state, parked on the hold line for one state, and read onto the bus into a meter at Vbus in
the next. One write of 0 before the pattern takes the cell away from its DC point and is not judged. The
freeze is made 0.4 ns before the end of the write state.

An ideal stand-in replaces the shared input stage in this bench only: a 500 uS conductance from the bus to
Vbus (a common-gate input) and two currents i0 exp(+-gma v / i0), with gma = 0.55 mS, into diode-connected
copies of the branch's source and sink. The bias lines come from ideal currents into diode-connected
devices, with a 0.40 V drop below vdd for the PMOS cascode's bias. The drop sets the source's
drain-source voltage, and we need more than 0.3 V of it so that the source can supply a step from -2R to
+2R at ss -40 C. A larger gma settles faster at ss 85 C but rings at ss -40 C on the extracted netlist.

With ``--netlist build/extracted/memory_cell.spice`` (written by ``signoff extract``) the bench runs on
Magic's flat extraction of the cell, coupling capacitance included.

The bench reports, in % of 2R:

- the read-back error, the largest difference between the read current and the current that entered the
  cell (the written current less what the stand-in's conductance took at the end of the write),
- the gain error and constant of a straight-line fit of read against entered current, and the largest
  residual from that line,
- the stand-in's static current, the gate step at the freeze in mV, and the meter check.

The meter check is a second simulation. A DC operating point of the bias source and the transconductor
alone, at the gate voltage and drain voltage that the bench saw during the read of +2R, gives the current
that the cell should sink; it must agree with the meter within 1 % of 2R. This catches a meter of the wrong
sense or scale.

The bench fails where the read-back error or the meter check is above 1 % of 2R, where ngspice stops with an
error, or where a measurement is missing or unreadable.

Results
-------

On the schematic netlist:

.. include:: memory_cell_readback.rst

On Magic's extraction of the layout, with coupling capacitance (``make readback-extracted``). The ss_cold
corner is a listed miss: it is reported and kept in ``signoff/pending`` until it meets 1 %.

.. include:: memory_cell_readback_extracted.rst

Layout
------

.. image:: memory_cell.png
   :width: 100%

The NMOS devices sit in a p-tap ring on the left, the PMOS devices in an n-tap ring beside them, and the
storage capacitor on the right. Above the rings runs a channel with one met4 track a net and met3 risers
down to the devices' met2 pins. The branch's inner nets (``pq``, ``pcg``, ``s``, ``d``) take the lowest
tracks, so that their risers stay short, and the storage node's track lies between vss and vdd.

Sign-off
--------

``signoff run signoff/cyclic_adc_sky130.toml`` checks the cell in DRC (KLayout deck and Magic's full rules),
LVS against the generator's netlist, extraction and LEF. The cell's area and wiring capacitance are in
signoff's report (``build/signoff/cyclic_adc_sky130/report.json``). The cell has no [[spec]] rows of its own
yet: the memory_cell bench on the extracted bank, with copy gain, bow, settling, hold drift and phase margin,
comes with the memory bank.

Open items and what is not checked yet
--------------------------------------

- The extracted read-back at ss_cold is 1.01 % of 2R, over the 1 % limit: the write of +2R after -2R rings
  and has not quite settled at the freeze. The margins elsewhere are thin too (0.98 % on the schematic at
  ss_hot). Both figures are from the runs in the tables above (commit 68bba33).
- The loop with a real input stage, its phase margin and its static error are not checked.
- The load of four source gates on ``ap`` and of the frozen cells' sinks on the hold line.
- Mismatch, noise, and resistor and capacitor corners.
- Hold drift over three parked states.
