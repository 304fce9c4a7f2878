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
``pg``) with a PMOS cascode (``branch_cascode_p``, gate ``pc``) into the gate node ``g``, and an NMOS
cascode (``branch_cascode``, gate ``nc``) from ``g`` to node ``s`` over an NMOS sink (``branch_sink``,
gate ``an``). While writing, ``pg`` is connected to the amplifier line ``ap`` and the amplifier moves the
difference between the two halves in and out of the gate.

At the freeze, ``w_n`` opens the switch from ``ap`` and then ``f_n`` pulls ``pg`` to vdd and lifts ``s``
to vdd. Both halves stop at the same edge: the PMOS source turns off, and the NMOS cascode's gate sits
far below its source and drain. No switch touches the storage node, and every switch terminal is at Vbus
or at a fixed potential in every state. The charge that the freeze moves lands on the cascodes' sources,
which is why the PMOS half has a cascode at all.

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
     - the shared input stage's lines to the output branch's PMOS source and NMOS sink
   * - nc, pc
     - bias
     - gates of the NMOS and PMOS cascodes of the output branch
   * - w_n
     - switch gate
     - low while the cell is written (connects ``pg`` to ``ap``)
   * - f_n
     - switch gate
     - low while the cell is frozen (``pg`` and ``s`` to vdd)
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
Vbus (a common-gate input) and two currents i0 exp(+-gma v / i0), with gma = 1 mS, into diode-connected
copies of the branch's source and sink. The bias lines come from ideal currents into diode-connected
devices, with a 0.30 V drop below vdd for the PMOS cascode's bias.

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

.. include:: memory_cell_readback.rst

Sign-off
--------

``signoff run signoff/cyclic_adc_sky130.toml`` checks the cell in DRC (KLayout deck and Magic's full rules),
LVS against the generator's netlist, extraction and LEF. The cell's area and wiring capacitance are in
signoff's report (``build/signoff/cyclic_adc_sky130/report.json``). The cell has no [[spec]] rows of its own
yet: the memory_cell bench on the extracted bank, with copy gain, bow, settling, hold drift and phase margin,
comes with the memory bank.

Not checked yet
---------------

- The loop with a real input stage, its phase margin and its static error.
- The read-back on the extracted netlist; the bench above runs on the schematic.
- Mismatch, noise, and resistor and capacitor corners.
- Hold drift over three parked states.
