Memory bank
===========

The memory bank is one ADC's set of four current memory cells on a shared bus, with everything they need
to work on their own: the amplifier input stage that all four share, the hold line and its buffer, the
bias lines and a switch driver for every switch. The same generator draws it on sky130 and on
ihp-sg13g2, and both are clean in DRC, LVS, extraction and LEF (``memory_bank`` in
``signoff/cyclic_adc_sky130.toml`` and ``signoff/cyclic_adc_sg13g2.toml``). Its testbench is signoff's
``memory_cell`` bench, which writes, parks and reads back sixteen currents at full timing on the extracted
bank at every corner of each kit.

.. figure:: memory_bank.png
   :width: 100%

   sky130, 101.5 x 66.6 um

.. figure:: memory_bank_ihp.png
   :width: 100%

   ihp-sg13g2, 108.5 x 82.6 um

Design
------

The design below is described with the sky130 sizes. The ihp-sg13g2 bank has the same topology and is
described after it.

Each cell (Current memory cell) holds its transconductor, storage capacitor, bias source and its half of
the amplifier, the output branch. Only one cell of the bank is written in any state, so the part of the
amplifier that senses the bus is shared and lives in the stage. The stage, its bias and the hold-line
buffer are one block (``bank_stage``); the hold line's MOS capacitor is a block of its own under the
spine, and the sixteen inverters that drive the cells' switch gates are another (``bank_drivers``).

Input stage
~~~~~~~~~~~

The bus is held near Vbus by a PMOS common gate (``input_cg``), whose source is the bus and whose gate
``vcg`` sits one gate-source voltage below Vbus. ``input_bias`` feeds it 24 uA from ``bp``, so the bus
stays low-impedance until 24 uA leaves it, more than the 20 uA of a full-scale step against the written
cell's old value. A current the written cell does not yet sink goes through ``input_cg`` into ``x``.
``x_offset`` takes a fixed 13 uA off ``x`` and the rest flows in ``x_diode``, which is mirrored twice:

- ``ap_mirror`` pulls its copy out of ``ap_diode``, a replica of the cells' branch source, so more
  current into the bus lowers ``ap`` and every branch source pushes more current into its gate,
- ``an_mirror`` takes its copy from ``an_source``'s 32 uA before the rest reaches ``an_diode``, a replica
  of the branch sink, so more current into the bus lowers ``an``.

Because ``an_diode`` can never carry more than ``an_source`` gives, no branch sink is driven above 32 uA,
four times its quiescent 8 uA. That is the cap that keeps the frozen cells' sinks within what their
``sink_off`` switches and the hold line can carry when another cell is written downwards (design review,
row 15). The loop gain from the bus into the storage node is about 4 x 8 uA / 12 uA = 2.7, set by
geometry. The short mirrors off ``x`` settle the branch's balance at about 10.5 uA in ``x`` rather than
12 uA, so ``x_offset`` is sized to leave no constant copy error at tt.

``vcg`` comes from a replica of the input: ``replica_source`` and ``replica_cg`` at the same current
density, with ``replica_diode`` as the drain load. A small amplifier (``ota_*``) compares the replica's
source with ``vbus`` and moves ``vcg`` through a follower until they agree, so the bus sits at Vbus when
the input carries its bias current. The ``vbus`` pin drives the amplifier's gate only. The follower
reaches ``vcg`` through a long triode NMOS (``vcg_filter``, about 200 kOhm at tt, 100 to 400 kOhm over
the corners in an exploratory DC run, not kept) onto a MOS capacitor (``vcg_cap``), and the amplifier's output has a capacitor of its own
(``ota_cap``). Without the filter the
bus and the hold line kicked ``vcg`` through the common gates' overlap by up to 70 mV within a state, the
amplifier answered with a slow swing, and every write ended on a moving input (exploratory schematic runs
at tt, not kept; Design review, row 28).

The write loop's only integrator is the storage node. Its other poles (the bus, ``x``, ``ap`` and ``an``
with four cells' gates each, and the cells' cascode nodes) left too little phase margin, so each cell
joins its capacitor through a 4 kOhm series resistor, whose zero near the crossover buys back the margin
(Current memory cell, Design).

Hold line
~~~~~~~~~

The hold line carries the parked cells' terminals, the frozen cells' dumped branch currents and the
local bias of their cascode gates. ``hold_cg`` is a common gate like the input's, on the same ``vcg``
and at the replica's current density, with a fixed sink (``hold_sink``) at its drain ``hx``. ``hx`` drives
``hold_push``, a PMOS from vdd into the hold line, so the three transistors form a flipped follower that
sources whatever the line needs while ``hold_cg`` keeps its own current. ``hold_shunt``, also on ``vcg``,
sinks current pushed into the line, with a current that grows as the line rises. ``hold_cap`` (128 um² of
gate, about 1.1 pF by hand at 8.5 fF/um²) holds the line through the fast edges of the frozen branches.

Bias
~~~~

``ibias`` (5 uA into ``bias_diode``) is the only bias input. Its mirrors set ``bp`` (half of I_B in
``bp_diode``, with ``bp_cap`` on the line), the amplifier's tail, the follower's sink, ``hold_sink`` and
``x_offset``. ``bp`` in turn sets ``nc`` (the branch current in ``nc_diode``), the replica's and the
input's bias and ``an_source``. ``bp`` sets I_B of every cell, so a kick on it at a freeze is stored
in the written cell, about 2 LSB a millivolt (by hand: the bias source's 150 uS or so times 1 mV is
0.15 uA).

Switch drivers
~~~~~~~~~~~~~~

Every switch gate of a cell (``f_n``, ``b_n``, ``h_n``, ``c_n``) is driven by its own inverter from a
logic-level control port, so the controls are active high: ``freeze_k`` high freezes cell k, and
``to_bus_k``, ``to_hold_k`` and ``to_cmp_k`` high close its terminal switches.

On ihp-sg13g2
~~~~~~~~~~~~~

Vbus is 0.8 V and the supply 1.08 to 1.32 V, so ``input_bias`` has 0.28 V of headroom at the low supply.
The kit has no low-threshold PMOS, so the common gates (``input_cg``, ``replica_cg``, ``hold_cg``,
``hold_shunt``) and ``ap_diode`` are ``sg13_lv_pmos``, short (0.13 um) where they sit on ``vcg``. The
main differences in size, all in ``designs/cyclic_adc/sizing/ihp-sg13g2.toml``:

.. list-table::
   :header-rows: 1

   * - device
     - sky130
     - ihp-sg13g2
   * - ``input_bias``
     - 4.25/1 x 3
     - 8/1 x 3
   * - ``input_cg``
     - 4.25/0.35 x 3, lvt
     - 4/0.13 x 3
   * - ``x_offset``
     - 2.6/1 x 2
     - 3.2/1, centred between the corners rather than at tt
   * - ``an_source``, ``an_diode``
     - 4.25/1 x 4, 2/0.5
     - 8/1 x 4, 9/0.5
   * - ``ap_diode``
     - 3/0.5, lvt
     - 6.75/0.3, so each branch copies 8/9 of its diode (Design review, row 41)
   * - ``nc_diode``
     - 0.5/1.3
     - 0.15/1, shared with the cell's operating point (Design review, row 39)
   * - ``vcg_filter``
     - 0.42/10
     - 0.15/10
   * - branch current and ``an`` cap
     - 8 uA, 4 times
     - 6 uA, 6 times

At ss 85 C the cells' I_B is only about 13 uA, so a cell written at -2R keeps just 1.5 uA in its
transconductor. With ``x_offset`` centred at tt the offset took the rest, the written gate fell to 0.04 V
and the loop lost -2R at ss_hot; centring it between the corners keeps every corner in range.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ``vdd``, ``vss``
     - supply
     - core supply
   * - ``vbus``
     - input
     - bus potential (1.15 V on sky130, 0.8 V on ihp-sg13g2), drives gates only
   * - ``ibias``
     - input
     - master bias current, 5 uA into the bank
   * - ``bus``
     - inout
     - the bank's bus, held at Vbus by the stage
   * - ``cmp_a``, ``cmp_b``
     - inout
     - comparator inputs of cells 1 and 2, and of cells 3 and 4, held at Vbus by the comparator blocks
   * - ``freeze_k``
     - input
     - high: cell k frozen, low: cell k written (k = 1 to 4)
   * - ``to_bus_k``, ``to_hold_k``, ``to_cmp_k``
     - input
     - high: cell k's terminal on the bus, the hold line or its comparator input

Testbench
---------

``benches/memory_bank.py`` is a signoff command bench (``memory_cell`` in the configuration). signoff runs
it once for each corner on the bank that Magic extracted, and it prints its figures as ``name = number``.
``--kit`` selects the kit's sizing and device cards. The bench's own elements are ideal: the supply,
``vbus`` (1.15 V or 0.8 V), 5 uA into ``ibias`` with a 1 GOhm
output resistance, the two comparator inputs held at Vbus, 100 fF on the bus for the reference and the
input, the written current from a supply of its own, and the meter.

States last 12.5 ns. A written cell is released 0.5 ns after its state starts and frozen 0.5 ns before it
ends, and the written current changes only while every cell is frozen. A terminal switch that closes at
a state's start has closed 0.1 ns before it and the one it replaces opens 0.1 ns after it, so no terminal
floats. The pattern is:

1. four warm-up writes (+2R, -2R, +2R, -2R into cells 1 to 4), not judged,
2. a tare state with the meter on the bus and no cell on it,
3. four groups of four writes into cells 1 to 4 in turn, as a conversion uses them, each followed by
   four read states in the same order, so every written value is parked for exactly three states (cells 1
   and 3 on their comparator input for the first of them, as the comparator blocks judge them, the others
   on the hold line) before it is read,
4. four slow writes, each three states long, of the currents whose normal writes took the largest steps.

The sixteen currents cover -2R to +2R in steps of 4R/15. Cell 4 goes from -2R to +2R in the first group
and from +2R to -2R in the second, while cells 1 to 3 are parked: that is the case of design review row
15, a held cell read after another cell was written downwards at full scale.

In a read state the meter, an ideal source at Vbus, holds the bus. The stage's input shares the bus, so
the meter source's own current also carries what the common gate takes (``stage_offset_ua``, a few uA
that move with ``vcg``). The read is therefore taken by an ammeter that the bench puts in series with each
cell's bus terminal in its copy of the netlist. A cell that sinks from the bus reads positive, in the
sense of the written current. The meter check repeats the largest positive read as a DC point of the
cell's bias source, transconductor and bus switch at the read's gate voltage and ``bp``, with the switch
onto Vbus.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
     - Limit (own row)
   * - ``copy_gain_error_pct``
     - slope of a least-squares line of read against written current, minus 1
     - within 0.05 %
   * - ``copy_bow_lsb``
     - largest distance of a read from that line, in 8-bit LSB (R/64 = 78.125 nA)
     - 0.1 LSB
   * - ``copy_offset_pct_of_threshold``
     - the line's constant, in % of T = R/2
     - within 10 %
   * - ``settling_error_lsb``
     - largest difference between the value a write leaves and the value its slow repeat leaves, each read
       off the gate 0.35 ns after the freeze and turned into current with the transconductance of the
       sixteen writes
     - 0.1 LSB
   * - ``hold_drift_lsb``
     - largest change of a parked gate from 0.4 ns into its first parked state to the end of its third,
       turned into current the same way
     - 0.05 LSB
   * - ``phase_margin_deg``
     - the write loop's phase margin in state 3, worst of cell 3 written at -2R, 0 and +2R
     - at least 60 degrees
   * - ``idd_ua``
     - average current from vdd and ``vbus`` over the whole pattern, ``ibias`` included
     - at most 130 uA
   * - ``meter_check_pct``
     - the meter check's difference, in % of 2R
     - at most 1 %
   * - ``margin_check_deg``
     - difference between the AC margin at zero and the margin from a step's overshoot at zero
     - at most 15 degrees

The bench prints every figure it could measure and exits non-zero if one is missing, so a run that
loses a figure fails its rows rather than passing them. A step that overshoots past 100 % still leaves the
AC margins.

The loop runs start from a DC operating point of state 3: cell 3 written, cells 1 and 2 on the bus as if
read, cell 4 on the hold line, and the three frozen gates held at the voltage where a cell holds zero by
100 MOhm from ideal sources. Cell 3's gate gets a 1 MOhm holder too, which gives the DC point a start and
lies far below the loop's crossover. The loop is opened at the written cell's transconductor gate: a 1 MH
inductor closes it at DC and a 1 F capacitor drives the gate with the AC test signal, and the returned
signal is the storage node ``g``. The same state with the loop closed is stepped by 0.1R at the input, and the overshoot
of the gate gives a second phase margin through the two-pole relation. The two agree within a few
degrees where the loop is well damped, which catches a margin off by a factor of two or a loop of the
wrong sense.

Figures
-------

On sky130 the bank is clean in drc, lvs, pex and lef. Of its bench rows only the margin check passes: the write loop
is stable at every corner, but after extraction it settles too slowly for the accuracy the rows ask. The figures below are
from ``signoff run signoff/cyclic_adc_sky130.toml`` on commit 49e90fd (the run on 445b8be gave the same values), on the extracted bank at a 50 ps
step limit. ``make reports`` writes the same figures with the step check into Figure tables below.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - copy gain error
     - within 0.05 %
     - +12.70 %
     - -1.30 %
     - -2.14 %
     - -2.03 %
   * - copy bow
     - 0.1 LSB
     - 20.9 LSB
     - 41.9 LSB
     - 42.0 LSB
     - 13.6 LSB
   * - copy offset
     - within 10 % of T
     - +2.4 %
     - -41.0 %
     - -30.8 %
     - +10.0 %
   * - largest copy error
     -
     - 38.0 LSB
     - 56.7 LSB
     - 54.6 LSB
     - 14.5 LSB
   * - settling error
     - 0.1 LSB
     - 61.1 LSB
     - 37.8 LSB
     - 36.6 LSB
     - 56.1 LSB
   * - hold drift
     - 0.05 LSB
     - 2.17 LSB
     - 2.94 LSB
     - 5.66 LSB
     - 2.86 LSB
   * - phase margin (worst of -2R, 0, +2R)
     - at least 60 degrees
     - 54.9
     - 57.0
     - 59.3
     - 39.8
   * - highest crossover
     -
     - 88 MHz
     - 91 MHz
     - 62 MHz
     - 143 MHz
   * - margin at zero, AC / from a step
     - within 15 degrees
     - 59.1 / 55.7
     - 63.5 / 60.7
     - 65.0 / 65.4
     - 56.0 / 46.0
   * - supply current
     - at most 130 uA
     - 244 uA
     - 221 uA
     - 228 uA
     - 261 uA
   * - meter check
     - at most 1 % of 2R
     - 0.94 %
     - 1.36 %
     - 0.98 %
     - 1.48 %

On ihp-sg13g2 the bank is clean in drc, lvs, pex and lef too, and the same bench gives the figures below,
from ``signoff run signoff/cyclic_adc_sg13g2.toml`` in the CI run on commit 4e6d839, on the extracted bank
at a 50 ps step limit. The phase margin, the meter check and the margin check meet their rows at every
corner; the rest miss.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - copy gain error
     - within 0.05 %
     - +9.86 %
     - -15.85 %
     - -16.14 %
     - -2.87 %
   * - copy bow
     - 0.1 LSB
     - 27.6 LSB
     - 27.7 LSB
     - 22.4 LSB
     - 6.6 LSB
   * - copy offset
     - within 10 % of T
     - +18.8 %
     - -53.1 %
     - -52.7 %
     - +52.7 %
   * - largest copy error
     -
     - 46.2 LSB
     - 65.0 LSB
     - 60.0 LSB
     - 23.4 LSB
   * - settling error
     - 0.1 LSB
     - 52.5 LSB
     - 12.3 LSB
     - 20.1 LSB
     - 25.0 LSB
   * - hold drift
     - 0.05 LSB
     - 1.70 LSB
     - 40.1 LSB
     - 14.2 LSB
     - 1.56 LSB
   * - phase margin (worst of -2R, 0, +2R)
     - at least 60 degrees
     - 64.0
     - 71.1
     - 66.6
     - 61.7
   * - highest crossover
     -
     - 56 MHz
     - 53 MHz
     - 39 MHz
     - 82 MHz
   * - margin at zero, AC / from a step
     - within 15 degrees
     - 67.2 / 65.9
     - 75.9 / 68.8
     - 70.7 / 66.7
     - 64.7 / 63.8
   * - supply current
     - at most 130 uA
     - 267 uA
     - 214 uA
     - 232 uA
     - 300 uA
   * - meter check
     - at most 1 % of 2R
     - 0.98 %
     - 0.37 %
     - 0.05 %
     - 0.56 %

Apart from the phase margin and the meter check, which ihp-sg13g2 meets, the two kits miss the same rows
for the same reasons. IHP's hold drift at ss_cold (40 LSB) is the one figure far worse than sky130's; it
was not studied further. IHP's loop gain was lowered by an eighth for its phase margin at ff_cold (Design
review, row 41). The ``vbus`` pin draws below 1 nA at every
corner on both kits.

On the schematic with wiring capacitances estimated before the layout (10 to 50 fF on the shared lines),
the same bench gave a settling error of 1.3 LSB, a copy gain error of -0.5 %, a bow of 1.2 LSB, a hold drift
of 0.5 LSB and 71 degrees at tt, and 7.9 LSB, -2.6 %, 5.5 LSB, 0.5 LSB and 76 degrees at ss_hot
(exploratory runs, not kept). The gap is the layout's capacitance: in exploratory runs on the extracted
bank at tt, removing the coupling capacitors took the settling error from 61 to 13.5 LSB, and removing
also the cells' own capacitance to the supplies took it to 1.2 LSB. The largest single part is the node
``s`` between each branch's NMOS cascode and sink: it is lifted to the hold line while frozen, and after an
upward write has driven ``an`` low, the sink must pull it down again before the NMOS half takes part in
the loop, so the gate overshoots. Design review rows 26 to 33 record what was changed and tried.

The ``vbus`` pin draws no DC current (below 1 nA at every corner). With no cell on the bus, the common
gate takes 1.5 to 3.6 uA from a meter source at exactly Vbus, which is why the bench reads each cell through
its own ammeter.

Budgets
-------

Current, from a DC operating point of state 3 on the schematic at tt (cell 3 written at zero, cells 1 and 2
on the bus, cell 4 on the hold line), an exploratory run on the sizing of commit 49e90fd, not kept; the
bench's average over the pattern on the extracted bank is in Figures. The plan's lines are from its current budget for one ADC.

.. list-table::
   :header-rows: 1

   * - part
     - bank, tt
     - plan
   * - cell bias sources, 4 x I_B
     - 59.8 uA
     - 60 uA
   * - output branches (frozen ones through the hold line)
     - 30.1 uA
     - 24 uA
   * - cascode gate bias inside the cells
     - 10.7 uA
     - not budgeted
   * - input stage (common gate 23.6, ``an`` cap 31.9, ``ap`` 7.5)
     - 63.0 uA
     - 20 uA (start)
   * - hold line, through ``hold_push``
     - 37.5 uA
     - 14 uA
   * - bias lines and ``ibias``
     - 32.4 uA
     - 10 uA
   * - switch drivers
     - dynamic, in the bench's average
     - 15 uA
   * - total
     - 233.5 uA
     - 143 uA of the ADC's 187 uA

The hold line's share is mostly the frozen cells' cascode bias, which their ``cascode_bias`` mirrors draw
from the hold line through ``cascode_off`` and ``dump_switch``.

Area, as signoff prints it (``memory_bank.area_um2``, CI run on commit 2968791), against the plan's 2,400 um²
for a bank:

.. list-table::
   :header-rows: 1

   * - part
     - area
     - plan
   * - four memory cells, 43.6 x 13.4 um each
     - 2,332 um²
     - 2,000 um²
   * - stage block, 43.2 x 36.3 um
     - 1,570 um²
     - 400 um² for stage, hold-line buffer and drivers
   * - drivers block, 28.3 x 23.4 um
     - 661 um²
     -
   * - hold-line capacitor, 10.5 x 18.8 um
     - 199 um²
     -
   * - spine, jogs and space
     - 2,002 um²
     -
   * - bank, 101.5 x 66.6 um
     - 6,764 um²
     - 2,400 um²

The stage block holds three MOS capacitors (``vcg_cap``, ``bp_cap``, ``ota_cap``, 160 um² of gate) and a
10 um long ``vcg_filter``.

On ihp-sg13g2 the bank takes 108.5 x 82.6 um (8,964 um², ``memory_bank.area_um2`` of the CI run on
4e6d839): four cells of 46.1 x 16.4 um (3,026 um²), the stage block of 48.8 x 46.9 um (2,289 um²), the
drivers of 32.6 x 25.6 um (834 um²), the hold-line capacitor of 10.8 x 19.8 um (214 um²) and 2,601 um² of
spine, jogs and space. That is 1.3 times the sky130 bank, where the plan aims at two thirds of it. Every
IHP wire between the devices lies one metal higher, the metal spaces are wider (0.21 against 0.14 um) and
the stage's devices are wider at the lower supply. The spine's columns are 0.39 um wide there, against
0.4 um on sky130, because beside Metal4 wider than 0.39 um the kit asks for 0.24 um instead of 0.21 um
(M4.e).

The bench's average supply current on ihp-sg13g2 is 214 to 300 uA (Figures), against 221 to 261 uA on
sky130. It was not broken down by a DC point as above. The largest parts named in the sizing work are the
cells' I_B, the three frozen cells' sinks fed through ``hold_push`` (about 13 uA each), the cells'
``cascode_bias`` on the bank's ``nc`` and ``an_source``.

Simulation cost
---------------

The bench's transient covers 625 ns (50 states). Its cost is the CPU time of the pattern's ngspice run as
the operating system counts it, model loading included, per simulated ns and extracted transistor
(``cpu_ms_per_ns_per_transistor``). ngspice's own analysis times are elapsed time, so they are printed
(``tran_s``) but not used (Design review, row 40). In the CI run on commit 4a35ef2 (a clean clone on two
cores, two simulations at once, 50 ps step limit):

.. list-table::
   :header-rows: 1

   * - corner
     - sky130 pattern CPU
     - sky130 per ns and transistor
     - ihp-sg13g2 pattern CPU
     - ihp-sg13g2 per ns and transistor
   * - tt
     - 48.1 s
     - 0.52 ms
     - 70.4 s
     - 0.81 ms
   * - ss_cold
     - 49.2 s
     - 0.53 ms
     - 74.6 s
     - 0.86 ms
   * - ss_hot
     - 47.9 s
     - 0.52 ms
     - 69.9 s
     - 0.80 ms
   * - ff_cold
     - 60.0 s
     - 0.65 ms
     - 83.3 s
     - 0.96 ms

The sky130 bank has 148 extracted transistors and 16,000 to 17,500 time points, the ihp-sg13g2 bank 139
and 15,500 to 16,700. The three AC runs and the step took another 20 to 24 s on sky130 and 32 to 36 s on
ihp-sg13g2. So on this bench IHP's models cost about 1.5 times sky130's per ns and transistor, not the
2.7 times that the plan took from a ring oscillator. The same figures vary between runs with the load of
the machine: with other jobs on the same machine the sky130 bank took 72 to 83 s of CPU per corner and
ihp-sg13g2 79 to 91 s (signoff runs on 445b8be).

At a 10 ps step limit at tt every figure moved by less than 0.1 LSB, 0.01 %, 0.1 % of T or 0.1 degree on both kits
(sky130: ``make reports`` on df941c5, 255 s and 64,500 time points instead of 70 s and 16,750; ihp-sg13g2:
``make reports`` on 4e6d839, 136 s and 64,600 time points instead of 39 s and 16,000). Figure tables gives
both runs of each kit.

CI and the ``adc`` bench
~~~~~~~~~~~~~~~~~~~~~~~~

In the same CI run ``make test`` took 1,032 s (17.2 minutes) on two cores. In signoff's sky130 run the
spec check took 189 s and the fault check 212 s; in the ihp-sg13g2 run 273 s and 308 s. Each fault check
re-runs the bank at every corner. That leaves about 43 minutes of the 60 for everything still to come.

The plan budgets the ``adc`` bench at 1.0 to 1.4 us of characterisation and 0.4 to 0.6 us of full
conversions on about 500 transistors per run. At this run's 0.52 to 0.65 ms per ns and transistor that is
6 to 11 CPU minutes per run on sky130, and at 0.80 to 0.96 ms 9 to 16 on ihp-sg13g2. Six runs per kit
(four corners and two mismatch samples) take 36 to 65 CPU minutes on sky130 and 56 to 96 on ihp-sg13g2, so
46 to 81 minutes of two cores for both kits, before the comparator and reference benches and before any
fault re-runs the tile. The ``adc`` bench as planned therefore does not fit in the 43 minutes left. It
needs the plan's levers (both ADCs and every search in one run, fewer fit points, one tile conversion per
corner), a coarser step limit where the 10 ps check allows it, and faults that re-run only the corners
they need.

Open items and what is not checked yet
--------------------------------------

- Every row of the memory_cell bench but the margin check misses its limit at one corner or more on the
  extracted bank of each kit (Figures); each stands in signoff/pending with its worst figure and what was
  tried. On ihp-sg13g2 the phase margin and the meter check meet their rows. The layout's
  capacitance, the ``s`` node above all, costs most of the accuracy that the schematic shows.
- The supply current is nearly twice the bank's row, and the area nearly three times the plan's. The
  bank alone already draws more than the channel's 200 uA per ADC at every corner of both kits, before
  the comparators and the reference are added, so the channel's supply row is missed already and stands
  in signoff/pending with the bank's figures.
- On sky130 the storage capacitor fault cannot be caught yet, because its row (phase margin) already
  fails. Its patch draws 48 fF, the narrowest plate that builds. On ihp-sg13g2 the fault (43.7 fF) is
  caught. In the CI run on 4e6d839 the faults check passes, with phase margins of -34.8 to -12.7 degrees
  with the fault planted. The catch is narrow at tt, where the faulted loop's step overshoots by 96 %.
  Past 100 % the bench cannot derive a margin from the step and exits with an error, and signoff then
  does not count the fault as caught.
- Mismatch, noise and the comparator blocks' own input are not in the bench; cells 1 and 3 park on ideal
  sources at Vbus.
- The supply current was not broken down on ihp-sg13g2, and its hold drift at ss_cold (40 LSB) was not
  studied.

Figure tables
-------------

.. include:: memory_bank_figures.rst
   :start-line: 4

.. include:: memory_bank_figures_ihp.rst
   :start-line: 4
