Current memory cell
===================

The memory cell stores a current on the gate of an NMOS transconductor and gives it back later. Its
terminal ``d`` joins the transconductor's drain and a PMOS bias source of I_B = 3R (15 uA), so the cell
sinks y = I_TC - I_B, between -2R and +2R. While the cell is written, the shared amplifier drives the
gate until the cell sinks exactly the current arriving on the bus. At the freeze the amplifier's drive is
cut and the gate holds its voltage on a 350 fF MIM capacitor, which joins the gate through a 4 kOhm
series resistor. When the cell is read, it sinks the same
current from whatever node its terminal is switched to.

The cell has one topology on both kits, and the same generator draws it on sky130 and on ihp-sg13g2
from each kit's sizing file. Both layouts are clean in DRC, LVS, extraction and LEF.

Design
------

The cell holds only the amplifier's output branch. The input stage that senses the bus is shared by the
four cells of a bank and is not part of this cell. The branch has two halves that meet at the storage
node ``g``:

- a PMOS source (``branch_source``, gate ``ap``) into ``pq``, and a PMOS cascode (``branch_cascode_p``,
  gate ``pcg``) from ``pq`` into ``g``,
- an NMOS cascode (``branch_cascode``, gate ``nc``) from ``g`` to ``s``, and an NMOS sink
  (``branch_sink``, gate ``an``) from ``s`` to vss.

While the cell is written, the shared stage moves the difference between the two halves in and out of
the gate, which is the loop's only integrator. In the bank the loop's other poles left it 12 to 25 degrees
of phase margin at the worst corner, so the capacitor's top plate sits on its own node ``store`` and a
poly resistor of 4 kOhm (``series_resistance`` in the sizing file) joins ``store`` to ``g``. It is a
``res_xhigh_po_0p35`` on sky130 and an ``rhigh`` on ihp-sg13g2. The zero it adds raised the margin to 64 to 77 degrees with an ideal resistor (exploratory AC runs
with estimated wiring, not kept; Design review, row 27). On the extracted bank the margin is 39.8 to 59.3
degrees (Memory bank, section Figures). The resistor carries no
DC current, so the operating point does not change. The PMOS cascode's gate is biased inside the cell by a
diode-connected PMOS from vdd (``cascode_diode``) and a small NMOS mirror of ``nc`` (``cascode_bias``).
That holds ``pq`` about 0.3 V below vdd on sky130 and 0.17 V on ihp-sg13g2 at the slow cold corner, whatever
the gate does (see Operating point), so the source stays saturated and the gate can sit as low as the
transconductor needs at -2R.

Freeze
~~~~~~

The freeze is one control, ``f_n``, low while the cell is frozen. It closes three PMOS switches, each
between two nodes that sit at Vbus or at a fixed bias level:

.. list-table::
   :header-rows: 1

   * - Switch
     - Between
     - Effect
   * - ``cascode_off``
     - ``pcg`` and ``pq``
     - the PMOS cascode's gate meets its source, so it stops with a threshold voltage to spare
   * - ``dump_switch``
     - ``pq`` and ``hold``
     - the branch source's current goes into the hold line instead of the gate, and ``pq`` falls to Vbus
   * - ``sink_off``
     - ``s`` and ``hold``
     - ``s`` is lifted to Vbus and the NMOS cascode stops, and the sink draws its current from the hold
       line

With ``f_n`` low, both cascodes are cut at the same edge, and no switch touches the storage node. The
source and the sink keep their currents, so they need no time to start again. The hold line carries the
difference between them, which is the local bias current of the PMOS cascode's gate at rest.

We first followed the plan's suggestion and steered the source's current at ``pq`` with a write switch
in series with a PMOS cascode whose gate sat on a fixed bias line. That keeps every switch at a high
level, but after the freeze the node between the switch and the cascode floats. It drains into the gate
through the cascode in weak inversion with a logarithmic tail, so the gate keeps moving while the cell is
held. In exploratory read-back runs on sky130 (not kept) the held gate moved by 0.3 to 2.2 mV over two
states at ss 85 C. Shorting the cascode's gate to its source cuts it hard instead, and the node that the
plan's write switch would have isolated does not exist.

The switches that conduct pass only Vbus or ``pq`` when it is pulled to Vbus, so every one of them keeps
more than 0.15 V of overdrive at ss, -40 C and the minimum supply on both kits (see Operating point).
The terminal ``d`` has three PMOS switches, to the bus (``b_n``), the hold line (``h_n``) and a comparator
input (``c_n``), all at Vbus. The terminal moves make-before-break, so it never floats.

Frozen cells and the shared sink line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A frozen cell's sink still follows ``an``, which the shared stage drives for the cell being written.
When that cell is written downwards at full scale, the stage raises ``an`` and every frozen sink asks for
the same current. It must come from the hold line through ``sink_off``, never from a held gate. We meet
this with a cap on the drive of ``an``: the bank's stage must limit every branch's sink current to
``an_cap`` times the quiescent branch current (4 x 8 uA = 32 uA on sky130, 6 x 6 uA = 36 uA on
ihp-sg13g2, from the sizing files). ``sink_off`` is sized so that a frozen cell whose ``an`` sits at the cap
keeps ``s`` at least 0.3 V above the point where its NMOS cascode conducts. The operating-point deck shows
it in its ``capped`` state. The hold-line buffer of the bank must carry three frozen sinks at that cap.
Frozen sinks that are not driven by the live line would need a switch at the level of ``an``, which no
PMOS switch passes on ihp-sg13g2.

Sizes
~~~~~

Sizes are in ``designs/cyclic_adc/sizing/sky130.toml`` and ``designs/cyclic_adc/sizing/ihp-sg13g2.toml``.
A few values are worth a note:

- The branch current is 8 uA on sky130. At 6 uA the extracted write loop had too little phase margin with
  the stand-in input stage, because the poles of ``ap``, ``pq``, ``s`` and ``d`` each cost a few degrees
  (Design review, row 24).
- The NMOS cascode is short and narrow (1/0.15 um on sky130) to keep its channel charge out of the gate at
  the freeze. The sink (2/0.5 um) and ``sink_off`` (5/0.35 um) carry the capped current.
- ``cascode_off`` is 2 um wide so that it overpowers the local bias current at once. At 0.42 um the
  cascode's gate took about 2 ns to reach ``pq`` at ss 85 C on the extracted cell, and the gate gained
  2.9 mV in that time (Design review, row 23).
- On ihp-sg13g2 the transconductor is 0.4/0.5 um, so that the gate sits between 0.54 and 0.80 V at the
  slow cold corner (see Operating point). A wider one puts the gate lower, and a frozen NMOS cascode with
  its gate at ``nc`` then comes too close to conducting from ``s`` into ``g``. The bank's ``nc`` (a 0.15/1
  um diode) sits high enough to keep the written cell's sink saturated, and the narrower transconductor
  and a 0.6/0.3 um ``cascode_diode`` were chosen so that the cut margin and the local bias still pass with
  it (Design review, row 39). The saturation margin left at ss_cold is 7 mV, on the PMOS cascode at +2R.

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
     - the shared input stage's lines to the gates of the output branch's PMOS source and NMOS sink;
       the drive on ``an`` is capped as described above
   * - nc
     - bias
     - gate of the NMOS cascode and of the PMOS cascode's local bias mirror
   * - f_n
     - switch gate
     - low while the cell is frozen
   * - b_n, h_n, c_n
     - switch gate
     - low to connect the terminal to the bus, the hold line or the comparator input

All switch gates are driven rail to rail. The bank adds the local inverters.

Operating point
---------------

``benches/memory_cell_op.py`` runs the cell's schematic at the ss_cold corner of each kit's locked limits
(ss, -40 C, 1.62 V on sky130 and 1.08 V on ihp-sg13g2, with IHP's PSP models loaded from their OSDI files
under PDK_ROOT). On both kits the netlist is the generator's. Every state runs at stored currents of -2R, 0 and +2R:

.. list-table::
   :header-rows: 1

   * - State
     - Terminal on
     - ``an``
   * - write
     - bus, held at Vbus by the stand-in input stage (the same as in the read-back bench)
     - the stand-in's loop
   * - hold
     - hold line
     - quiescent
   * - compare
     - comparator input
     - quiescent
   * - read
     - bus, held at Vbus by the meter
     - quiescent
   * - capped
     - hold line
     - at the cap

The write state is a DC operating point of the closed loop, and gives the written gate voltages. The
loop is closed by the same ideal stand-in for the shared input stage as in the read-back bench. The
stand-in exists only in these two benches of the single cell: the cell holds no ideal element, and the
bank replaces the stand-in with its real stage. A frozen
gate has no DC path, so the other states start a short transient from the written gate voltage and take
its first point. The deck judges three figures, with the model's own threshold and saturation voltage at
each device's bias:

- every PMOS switch that conducts in a state: Vsg minus the model's |Vth|, at least 0.15 V,
- every device that must be saturated (the transconductor and bias source in every state, and the branch
  in write): Vds minus Vdsat, at least 0,
- each cascode of a frozen cell: how far its gate-source voltage stays below its threshold, at least
  0.3 V, with the lower terminal (NMOS) or the higher one (PMOS) taken as the source, because a frozen gate
  can sit below ``s``.

The run fails if any figure misses its limit, a figure is missing or unreadable, or ngspice reports an
error. The code that picks the worst device and computes each figure has its own tests
(``tests/test_memory_cell_op.py``), among them a check of one switch against a hand calculation from the
model's printed threshold: a 1/0.13 um sg13_lv_pmos with its source at 0.8 V, gate at 0 V and n-well at
1.08 V, at ss and -40 C, has Vth = 0.583 V, so its overdrive is 0.800 - 0.583 = 0.217 V.

.. include:: memory_cell_op.rst

Read-back bench
---------------

.. include:: memory_cell_readback_bench.rst
   :start-line: 3

Layout
------

.. image:: memory_cell.png
   :width: 100%

The PMOS devices sit in one row in an n-tap ring from the cell's left edge, and the NMOS devices in a
p-tap ring beside them. Their wiring runs over the rows: met1 stubs rise from the devices' met2 pins to
met2 tracks, and nets whose spans keep apart share a track. The storage capacitor lies over the NMOS ring
and the right end of the PMOS ring. Its met3 bottom plate (vss) shields the wiring below from the top
plate, and its tab is tied to the p ring. The series resistor stands right of the capacitor on the
substrate. Its upper end meets the ``g`` track, and its lower end climbs to met4 and runs onto the top
plate. The devices on ``g`` sit where the rings meet, and the wires of ``g`` and ``store`` keep 2.5 um from
those of ``s``, ``pcg``, ``pq`` and the switch lines, both between stubs and between tracks. ``d``, ``nc``
and ``an`` keep 1.5 um, and a vss track runs right over the ``g`` track as far as the p ring's right side.
The resistor stands 2.5 um right of the last stepping wire and 1.5 um right of the last of the others, and
the drawn body of 0.57 um gives 3.99 kOhm at tt. What still couples into ``g`` lies mostly inside the
devices on it and where the ``g`` track crosses the stubs of the other nets on its way to the resistor.

Every port is a met4 pin on the left edge, and a met3 column left of the capacitor takes each port from its
track up or down to its pin, so the bank can join the pins with met4 jogs to the left of x = 0. From the
bottom the pins are vdd, ``f_n``, ``b_n``, ``h_n``, ``c_n``, vss, ``bus``, ``hold``, ``cmp``, ``ap``, vdd,
``an``, vdd, ``nc`` and ``bp``. So vss parts the switch lines from the analog lines, and ``an`` has a vdd pin
on either side, because it swings against ``ap`` and ``nc`` in the write loop. Each vdd pin runs as far as
the longer of its neighbours. The ``an`` track also keeps a free track from those of ``ap`` and ``nc``. The
origin is the lower left corner of the cell, which takes 43.645 x 13.36 um (583 um²).

The extracted couplings per cell, from ``signoff extract`` of the single cell. "Before" is the layout of
41.085 x 13.36 um on commit 8f55910, where ``g`` kept its distance only from the stepping nets and the pins
went up the edge in the order of their tracks. "Now" is commit 2968791, whose PMOS cascode has three
fingers; its wider drain on ``g`` is most of what ``g`` still sees of ``pcg`` and ``pq``.

=====================  ==========  ========
nets                   before      now
=====================  ==========  ========
g, d                   2.04 fF     0.40 fF
g, nc                  0.92 fF     0.42 fF
g, pcg                 0.53 fF     0.95 fF
g, s                   0.41 fF     0.40 fF
g, pq                  0.39 fF     1.09 fF
g, an                  0.26 fF     0.04 fF
g and store, in all    4.75 fF     3.50 fF
an, nc                 4.01 fF     0.15 fF
ap, f_n                0.97 fF     0.08 fF
bus, b_n               0.70 fF     0.34 fF
=====================  ==========  ========

Layout on ihp-sg13g2
~~~~~~~~~~~~~~~~~~~~

.. image:: memory_cell_ihp.png
   :width: 100%

The generator names its layers by role, and the kit file maps each role to a layer of the kit. On
ihp-sg13g2 the first metal over the contacts (role ``li``) is Metal1, so every role above it lies one metal
higher than on sky130: the devices' pins are on Metal3 and the pins of the cell on
Metal5. The MIM lies between Metal5 and TopMetal1, so the bottom plate is Metal5 and the top plate is
reached through Vmim. TopMetal1 must be 1.64 um wide (TM1.a), so the resistor's end meets the top plate
through a 1.64 um pad. The track pitch follows the kit's metal space (0.49 um against 0.42 um on sky130).
IHP has no low-threshold PMOS, so the PMOS cascode and the switches are ``sg13_lv_pmos``. The cell takes
46.06 x 16.425 um (757 um², signoff run on 445b8be), more than on sky130, because the PMOS row is longer. The pins are in the same
order as on sky130.

Sign-off
--------

``signoff run signoff/cyclic_adc_sky130.toml`` and ``signoff run signoff/cyclic_adc_sg13g2.toml`` check
the cell in DRC (the kit's KLayout deck, and on sky130 also Magic's full rules), LVS against the
generator's netlist, extraction and LEF, and run the read-back bench at every corner of the kit on the
extracted cell. Their reports are ``build/signoff/<configuration>/report.json``.

Read-back on ihp-sg13g2, extracted cell, 50 ps step limit, signoff run on commit 445b8be (23 transistors,
375 ns):

=======  ===============  ===========  ==========  ========  =========  ========
corner   read-back error  meter check  gain error  offset    gate step  transient
=======  ===============  ===========  ==========  ========  =========  ========
tt       3.83 %           0.048 %      -3.21 %     -1.10 %   1.94 mV    7.1 s
ss_cold  9.51 %           0.045 %      -7.62 %     -0.57 %   5.28 mV    8.7 s
ss_hot   10.08 %          0.045 %      -8.35 %     -1.30 %   7.36 mV    8.2 s
ff_cold  4.36 %           0.048 %      -1.75 %     -2.93 %   2.93 mV    6.5 s
=======  ===============  ===========  ==========  ========  =========  ========

Errors are in % of 2R. The transient cost 0.75 to 1.01 ms per simulated ns and transistor. The cell of
commit 174b81f, with a 0.6/0.5 um transconductor, read back within 2.41 to 7.97 %; the narrower
transconductor that the bank's ``nc`` needs (Design review, row 39) has less transconductance, so the same
charge at the freeze is a larger current error. At 10 ps at tt the read-back error of 174b81f moved from
2.4054 % to 2.4056 %.

Open items and what is not checked yet
--------------------------------------

- On the extracted cell the read-back misses 1 % of 2R at every corner, from 3.73 % at tt to 8.76 % at
  ss_hot, in signoff's run at 50 ps on commit 49e90fd. Since the read-back of the compact layout (0.80 % at
  tt) the cell gained its series resistor and a PMOS cascode three times as wide, both set for the bank's
  real stage, and the single-cell bench still drives it with the stand-in of the first cell. The bank's
  memory_cell bench judges the cell with the real stage (Memory bank); the read-back's row stays open.
- Mismatch and noise.
- On ihp-sg13g2 the read-back misses 1 % of 2R at every corner too, from 3.83 % at tt to 10.08 % at
  ss_hot (commit 445b8be), mostly as gain error with the same stand-in stage.
- The operating point of the ihp-sg13g2 cell at corners other than ss_cold. Exploratory runs of the
  operating-point deck at the other three corners (not kept) left the saturation and cut margins within
  0.04 V of their limits.
