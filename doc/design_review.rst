Design review
=============

This is the project's record of the review of the plan ("slicetile architecture") and of the changes made
since. Each row gives the case that fails, how bad it is, what we do about it, and the test or run that
covers it. Where that test does not exist yet, the row says so and names the step of the plan's order of
work that adds it.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The residue changes sign at every transfer. With the first steering, S = +1.5R left cell 3 to source
       5R and cut off its transconductor, and the first decision was weighted 2^0.
     - blocks every conversion
     - Steering from the comparator's own outputs on y (h: A and B, neither: A, l: none, writes and meter
       reads: A). The decoder takes l - h in odd cycles and weights the first decision 2^7.
     - Not built yet. The Icarus testbench of the sequencer and decoder against a behavioural model, and the
       adc bench's full conversions (steps 7 and 8).
   * - 2
     - The last decision has no redundancy, so thresholds moved by 0.4 T change about 10 % of a fine sweep.
     - blocks a binding row
     - code_changes is counted at the centres of the unshifted codes; injected conversions use centre inputs.
     - Not built yet. Unit tests of the reconstruction on an ideal model and the offset_tolerance row (step 8).
   * - 3
     - A held cell with its terminal open has no path for its current. Its drain falls by about 1 V and
       couples about 5 mV into the gate just before the strobe.
     - costs most of the offset margin
     - The memory cell has three terminal switches (bus, hold line, comparator input), all at Vbus, and its
       terminal moves make-before-break, so it never floats. The read-back bench parks every written current
       on the hold line for one state before reading it.
     - The memory_cell bench on the extracted bank: every written value is parked for three states, cells 1
       and 3 on their comparator input first, and ``hold_drift_lsb`` (row ``hold_drift``) judges the gate's
       change. ``tests/test_memory_bank_bench.py``: ``test_every_write_is_parked_three_states_before_its_read``,
       ``test_a_terminal_switch_closes_before_the_one_it_replaces_opens``, ``test_largest_hold_drift``.
   * - 4
     - Opening a switch at the amplifier's input does not freeze the cell: 1 mV left at an integrating input
       moves the gate about 19 mV over a 37.5 ns hold.
     - blocks accuracy if chosen
     - The freeze is made in the cell's output branch. The PMOS cascode's gate is pulled to vdd and the NMOS
       cascode's source is lifted to the hold line, so both halves stop at the same edge, and no switch
       terminal touches the storage node.
     - ``hold_drift_lsb`` of the memory_cell bench (row ``hold_drift``), over three parked states while the
       shared stage drives other writes; ``test_largest_hold_drift``.
   * - 5
     - The guard-ring check read its regions from the generator's intent, so a ring that was never drawn
       passed.
     - the required check passes on nothing
     - Regions come from the GDS layers; the intent only adds exceptions with reasons.
     - Not built yet: `slicetile check` with a bare NMOS and an empty intent, and the guard-ring fault
       (step 5). GuardRing records each ring in the intent already.
   * - 6
     - With 8 uA per amplifier the write loop needs about 18 ns at ss 85 C; four amplifiers of 20 uA break the
       current budget.
     - blocks 5 MS/s or 200 uA
     - One write per state, so the amplifier's input stage is shared by the four cells of a bank and each
       cell holds only its output branch (8 uA quiescent on sky130).
     - The memory_cell bench at 12.5 ns states on the extracted bank at every corner: ``settling_error_lsb``
       (row ``settling_error``, against three-state writes), ``phase_margin_deg`` (row ``phase_margin``) and
       ``idd_ua`` (row ``bank_supply_current``); ``test_largest_settling_difference``,
       ``test_margin_of_a_one_pole_loop``. The supply_current row comes with the adc bench (step 8).
   * - 7
     - Switch charge is a gain and bow error, because the transconductance changes over the range. The first
       plan's 0.3 T allowance gave 2.5 % slope per copy.
     - blocks DNL and INL
     - The freeze switches nothing at the storage node: the PMOS half is cut at its cascode's gate and the
       NMOS half at its cascode's source, whose gate is held. What still couples in is measured as the gate
       step, budgeted at 1.5 mV.
     - ``copy_gain_error_pct`` and ``copy_bow_lsb`` of the memory_cell bench (rows ``copy_gain_error`` and
       ``copy_bow``); ``test_known_line``, ``test_bow_at_one_point``,
       ``test_largest_of_two_bows_in_either_order``.
   * - 8
     - The redundancy budget was larger than the window: with 0.2 T of reference constant and the 0.4 T test
       the total reached 1.1 T.
     - blocks a binding row
     - Comparator offset, constant copy error and the reference constant share 0.3 T.
     - Partly now: the read-back bench reports the constant part of the copy error. The comparator bench
       (step 5) and offset_tolerance (step 8) are not built yet.
   * - 9
     - Comparing a 1/k replica of the cell current made threshold errors scale with I_B + T.
     - blocks the offset row
     - The judged cell's terminal is switched onto its comparator block's input at Vbus, where I_B cancels
       inside the cell. The memory cell has this switch (c_n).
     - Not built yet: the comparator bench with ibias and iref moved apart by 10 % (step 5).
   * - 10
     - One adc run on the extracted tile would take 16 to 170 minutes.
     - CI fails on every landing
     - Cycle transfer on the datapath, few tile conversions, two mismatch samples, matching statistics from
       the cheap benches.
     - Partly now: CI time is printed by .ci/run and recorded in the README. CPU cost per simulated ns comes
       with the memory_cell bench (step 3).

Changes made while building the memory cell
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 11
     - The plan compensates the write loop with a resistor in series with the storage capacitor. With a bus
       that the input stage only senses, the loop has two integrators, and the resistor's zero leaves a
       closed-loop pole near itself. That pole's residue is about (w_z / w_c)^2 and decays with R C_s. By hand,
       with a crossover of 1e9 rad/s and the zero at a quarter of it, about 0.4 % is still unsettled after
       11 ns, far from 0.05 %.
       The gate capacitance behind the resistor adds a pole that squeezes the range where the zero helps, and
       the transconductance moves the crossover by 2.5 times over the input range.
     - blocks settling
     - The shared input stage must present a low impedance to the bus (a common-gate input held near Vbus),
       so the bus is no integrator and the gate is the only one. The cell has no resistor. The bench stands in
       for that stage with a conductance of 500 uS on the bus and a current gain into the branch's mirrors.
     - Now: the read-back bench. The real input stage, its phase margin and its static error come with the
       memory bank (step 3).
   * - 12
     - A PMOS switch cannot pass the output branch's gate line when it sits low. In exploratory runs of the
       read-back bench on an earlier sizing (not kept), a regular pfet_01v8 source put the line near 0.6 V at
       ss -40 C, the lvt switch on it did not conduct, and no write settled at ss_cold.
     - blocks the slow corner
     - The branch's PMOS source and its cascode are pfet_01v8_lvt, and the source's gate now stays on the
       amplifier line, so no switch has to pass it.
     - Now: the read-back bench at ss_cold.
   * - 13
     - Switching the PMOS source's gate at the freeze coupled its step into the storage node. In exploratory
       runs of the read-back bench on earlier sizings (not kept) the step was 2 to 4 mV, several times the
       1.5 mV budget, and showed as a gain error through the changing transconductance.
     - blocks the copy gain
     - The PMOS half is cut at its cascode's gate (``pcg`` to vdd) and the source's gate is not switched. A
       small kick of ``pcg`` remains when its switch opens; a gate load on ``pcg`` keeps it small. Replaced
       since by the freeze of row 21, which switches no bias line.
     - Now: the gate step in the read-back bench, schematic and extracted.
   * - 14
     - The cell failed after extraction. The read-back bench on Magic's netlist at commit 823cd3a missed by
       11 to 40 % of 2R at every corner. Wiring capacitance of 4 to 14 fF on the branch's nets slowed the
       loop, the node between the PMOS source and its cascode drained into the storage node for about 10 ns
       after the freeze, and the storage node coupled by 1.3 fF to ``s``, which stepped by 1.45 V.
     - blocks the cell
     - The PMOS cascode's gate is switched, so that node cannot drain. ``s`` is lifted to the hold line (a
       0.8 V step) instead of vdd. The NMOS row puts the transconductor's gate pad away from ``s``, and the
       inner nets take the lowest tracks. The branch current is 6 uA.
     - Then: the read-back on the extracted cell, three corners within 1 % and ss_cold at 1.01 %. The freeze
       was changed since (row 21); the extracted cell is now covered by signoff's read-back bench.

Second review of the plan
-------------------------

These cases were raised by reading the plan and the specification. None of the parts they concern is built
yet, so none could be simulated here. Each rule is now part of the description of the part (in the pending
list's reasons, and below), and each case stays open until that part's bench shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Rule for the part
     - Status
   * - R1
     - The linearity rows take the worse of two ADCs, but the bench measured one stand-alone datapath and one
       comparator block, whose device draws belong to neither ADC of the tile. A good ADC can be voided by the
       cross-check and a bad one can pass.
     - blocks the mismatch rows
     - The adc bench measures the cycle transfers and all comparator thresholds of both ADCs inside the
       extracted adc_pair, with the same draws as its full conversions, and reports the worse ADC.
     - Not built yet (adc bench, step 8). Listed under dnl, inl and their mismatch rows in signoff/pending.
   * - R2
     - The measured cycle transfer holds two copies (the input write and the cycle's write). Iterating it
       doubles the gain error and flips the sign of the constant error, which can hide about 0.4 LSB of INL.
     - can pass a failing INL
     - After the input write, both source cells are read onto the meter and their measured value is used
       as y. Both destination cells are metered too. The input write's error is applied once, at the start of
       the reconstruction.
     - Not built yet (adc bench, step 8). Listed under dnl and inl in signoff/pending.
   * - R3
     - Reference sources A and B are always on and steered. With decision l, 4R has to go somewhere, and an
       ideal vbus source in the bench would absorb it unseen, while on a chip it moves the shared vbus line.
     - can hide a bus error
     - Steered-off reference current goes to a buffered node inside the tile (the hold line, with its buffer
       sized for it), never to the vbus pin. vbus drives gates only, and the adc bench reads its pin current.
       The memory cell already keeps to this: its freeze steers the branch source's current into the hold
       line, and it has no vbus pin at all.
     - Not built yet (reference, step 6; adc bench, step 8). Listed under the reference and supply_current in
       signoff/pending.

Review of the revised plan
--------------------------

The plan was revised after the first cell was built, and read once more against the requirements. These
rows carry the findings of that reading (15 to 19) and one found while measuring the first cell (20).

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 15
     - Frozen sinks follow the shared ``an``. When another cell is written downwards at full scale, every
       frozen sink asks for the extra current, its switch at ``s`` cannot carry it, ``s`` falls until the
       frozen NMOS cascode conducts, and about 75 mV leaves each held gate.
     - blocks every conversion
     - The bank's stage caps its drive on ``an`` so that no branch sinks more than ``an_cap`` times the
       quiescent branch current (32 uA on sky130, 36 uA on ihp-sg13g2). ``sink_off`` is sized so that a
       frozen cell at the cap keeps ``s`` 0.3 V above the point where its cascode conducts. Frozen sinks
       off the live line would need a switch at the level of ``an``, which no PMOS switch passes on
       ihp-sg13g2.
     - The cell's side: the ``capped`` state of the operating-point deck on both kits. The bank's side: the
       memory_cell bench writes cell 4 from +2R to -2R while cells 1 to 3 are parked and judges their
       ``hold_drift_lsb`` at every corner, with the stage's real cap on ``an`` and the hold-line buffer;
       ``test_cell_4_swings_while_cells_1_to_3_are_parked``.
   * - 16
     - ``ap`` and ``an`` carry four gates each in the bank, three to four times the single-cell bench's
       load, and a 10 uA stage cannot keep their poles above the write loop's crossover.
     - blocks the phase margin or the supply current
     - The stage is sized from the poles of ``ap`` and ``an`` on the extracted bank. The single cell shows the
       same limit: with the stand-in stage, the poles of ``ap``, ``pq``, ``s`` and ``d`` each cost a few
       degrees after extraction, and the branch current went from 6 to 8 uA on sky130 for it (row 24).
     - ``phase_margin_deg`` and ``idd_ua`` of the memory_cell bench at every corner on the extracted bank
       (rows ``phase_margin`` and ``bank_supply_current``), and ``margin_check_deg``; rows 27, 30 and 32.
   * - 17
     - The freeze that cut the PMOS cascode's gate through a switch to its bias line cannot work on
       ihp-sg13g2: that line sits near 0.15 to 0.3 V at 1.08 V, where no PMOS switch conducts.
     - blocks the memory cell on ihp-sg13g2
     - A new freeze on both kits (row 21). No conducting switch passes anything but Vbus or a node pulled to
       Vbus, so each keeps more than 0.15 V of overdrive at ss, -40 C and minimum supply.
     - Now: the operating-point deck in CI on both kits, which fails below 0.15 V. The bank bench on both kits
       comes with the issues "Memory bank on sky130" and "The library on ihp-sg13g2".
   * - 18
     - The CI budget left out ihp-sg13g2 and was three to four times over.
     - CI fails on every landing
     - Every bench prints its CPU time and sets its step limit from its edges, with a run at a five times
       finer limit on record. The read-back now loads its models through signoff's header in well under a
       second, against 7 to 9 s with the kit's combined library.
     - Now: Simulation cost (CPU time per simulated ns per transistor of the extracted cell at 50 and 10 ps,
       and of the ihp-sg13g2 schematic at one corner). The bank bench measures it on both kits.
   * - 19
     - The cycle-gain line of the error budget was nine times below the first cell's gain error.
     - blocks the DNL row, likely INL
     - The copy gain must come down to about 0.1 %, and the project's own row keeps 0.05 %. The single
       cell's read-back reports its gain error, but with the stand-in stage it measures the loop as much as
       the cell.
     - ``copy_gain_error_pct`` and ``copy_bow_lsb`` of the memory_cell bench (rows ``copy_gain_error`` and
       ``copy_bow``); the adc bench's dnl and inl rows (step 8).
   * - 20
     - The single cell's read-back subtracted what the stand-in input stage held at the end of the write,
       so a write that had not finished counted as no error.
     - hides the write loop's settling
     - The read-back is judged against the written current, and prints the stand-in's share apart. Part of
       that share was static, not an unfinished write: with plain diodes as the stand-in's loads, the PMOS
       half mirrored up to 8 % off at the operating point because its replica saw another drain voltage.
       The stand-in now drives replicas of both halves with their cascodes, and the read current of the
       operating-point deck lies within 0.5 % of 2R of the written one at ss_cold (Current memory cell,
       section Operating point).
     - Signoff's read-back bench on the extracted cell, with ``readback_stand_in`` beside ``readback_error``.
       On the bank, with the real stage, every copy figure is judged against the written current and
       ``settling_error_lsb`` against a three-state write of the same current.

Changes made for one freeze on both kits
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 21
     - The plan's steering at ``pq`` puts a write switch in series with a PMOS cascode whose gate sits on a
       fixed line. After the freeze the node between them floats and drains into the gate through the
       cascode in weak inversion, with a logarithmic tail. In exploratory read-back runs on sky130 (not kept)
       the held gate moved by 0.3 to 2.2 mV over two states at ss 85 C.
     - blocks the hold drift budget
     - The PMOS cascode's gate is biased in the cell by a diode and a mirror of ``nc``, and the freeze shorts
       it to ``pq`` while ``pq`` is steered into the hold line and ``s`` is lifted to it. Both cascodes stop
       hard, and only Vbus-level nodes are switched.
     - The operating-point deck's cut margins (at least 0.3 V) on both kits; the read-back's gate step.
       hold_drift_lsb comes with the issue "Memory bank on sky130".
   * - 22
     - A frozen NMOS cascode conducts from ``s`` into a held gate that sits below ``s``. With the first cell's
       bias, ``nc`` stood at 1.38 V at ss 85 C and the gate at -2R at 0.77 V, and an exploratory run (not
       kept) showed the held gate rise by 1.5 mV in 23 ns.
     - blocks the hold drift budget
     - ``nc`` comes from a wider diode, so it sits a threshold or less above the lowest gate voltage. The
       deck's cut margin takes the lower terminal as the cascode's source.
     - The operating-point deck's cut margins on both kits.
   * - 23
     - On the extracted cell the cascode's gate took about 2 ns to reach ``pq`` at ss 85 C, because a
       0.42 um ``cascode_off`` barely overpowered the local bias mirror, and the held gate gained 2.9 mV.
     - costs the copy offset
     - ``cascode_off`` is 2 um wide (0.3 mV in the same run after the change, exploratory, not kept).
     - The read-back's gate step at ss_hot.
   * - 24
     - After extraction the write loop with the stand-in stage had 44 to 57 degrees of phase margin at a
       6 uA branch current, and the read-back missed by 14 to 22 % of 2R (signoff run on commit 7b264d9).
     - blocks the read-back row
     - The branch current is 8 uA, the transconductor 1.5/1 um, and the loop crosses over at 45 to 85 MHz with
       57 to 67 degrees after extraction (exploratory AC analyses of the loop, not kept). The read-back still
       misses 1 %: see row 25.
     - Signoff's read-back bench; phase_margin_deg of the memory_cell bench with the issue "Memory bank on
       sky130".
   * - 25
     - The extracted read-back still misses 1 % of 2R at every corner. The upward full-scale write slews for
       about 4 ns, overshoots and is not settled at the freeze. At ff -40 C the freeze moves the gate by about
       -2 mV, because the falling ``f_n`` couples through ``sink_off`` into ``s`` while the NMOS cascode still
       conducts, and ``pq`` falls first at the high supply.
     - blocks the read-back row
     - Not fixed here. A half-size dummy on ``s`` driven by a complementary freeze line was tried in an
       exploratory signoff run (not kept): the step at ff -40 C fell to about -0.6 mV, but at tt and ss it
       rose to +0.6 to +2 mV, so the largest error did not improve. The spread with supply comes from the
       swing of ``pq`` at the freeze, which grows with vdd. A real input stage whose drive recovers faster
       after slewing than the stand-in's diode loads is the other part.
     - Open in signoff/pending (``cyclic_adc_sky130:spec:readback_error``) with its best figure.

Changes made for the memory bank
--------------------------------

The runs named "exploratory" below were made on the schematic with estimated wiring capacitances, or on an
earlier extraction, and are not kept. The bank's figures on the extracted layout are in Memory bank
(section Figures), from the signoff run named there.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 26
     - The first stage (8 uA in the common gate, a loop gain of 4 into the storage node) slewed the bus
       0.4 V low on a full-scale downward write, because the common gate turned off, and its recovery
       carried the gate past its target. With the hold line's common gate on the same ``vcg``, the bank
       then oscillated in large signal and the hold line swung between 0.67 and 1.26 V at tt.
     - blocks every write
     - The common gate carries 24 uA and ``x_offset`` takes 13 uA of it off ``x``, so a 20 uA step out of
       the bus leaves it on, and the loop gain is about 2.7. ``vcg`` and the hold line each have a MOS
       capacitor.
     - ``phase_margin_deg`` and ``settling_error_lsb`` of the memory_cell bench.
   * - 27
     - The write loop's non-dominant poles (the bus, ``x``, ``ap`` and ``an`` with four cells each, the
       cascode nodes) left 12 to 25 degrees at the worst corner in exploratory AC runs with estimated wiring,
       and the plan had dropped the series resistor with the storage capacitor (row 11).
     - blocks the phase margin row
     - A 4 kOhm xhigh resistor joins the storage node to the capacitor, and its zero lies near the crossover.
       With an ideal resistor the exploratory runs gave 64 to 77 degrees. 6 and 8 kOhm pushed the crossover
       out and lost margin at +2R on the extraction. The loop is still a single integrator.
     - ``phase_margin_deg`` at every corner, and ``margin_check_deg`` (the AC margin against a step's
       overshoot).
   * - 28
     - The bus and hold line kicked ``vcg`` through the common gates' overlap by up to 70 mV within a state,
       and the replica amplifier answered slowly, so every write ended on a moving input (settling 22 LSB
       at tt, exploratory).
     - blocks settling
     - ``vcg`` is fed through a triode NMOS of about 200 kOhm onto its capacitor, and the amplifier has a
       capacitor at its output. ``vcg`` then held within 1 mV and the exploratory settling fell to 1.6 LSB.
     - ``settling_error_lsb``.
   * - 29
     - The meter source holds the bus in a read state, but the stage's common gate shares the bus, so the
       source's current also carried a few uA that moved with ``vcg``: reads were off by several LSB.
     - voids the copy figures
     - The bench reads a cell through a 0 V source that it places in series with that cell's bus terminal,
       in its own copy of the extracted netlist. The meter check (DC point of bias source, transconductor
       and bus switch) agrees within 1 % of 2R where the row passes.
     - ``tests/test_memory_bank_bench.py`` (the ammeters' placement, and the ammeter's sign in ngspice);
       ``meter_check_pct``.
   * - 30
     - The first bank layout (13,611 um², cells stacked in one column with a spine beside them) put ``ap``
       and ``an`` on neighbouring columns for its whole height: 32 fF between them, 45 fF between ``an`` and
       ``nc``, and the loop had no margin left after extraction at tt.
     - blocks the phase margin row
     - Two columns of cells around a central spine, with supply columns between lines that swing apart, and
       the cell's pins reordered with supply pins between groups: ``ap`` to ``an`` 0.9 fF, the storage node
       to other signals 2.5 fF a cell. The extraction still settles far worse than the schematic with
       estimated wiring: on the extracted bank at tt with its coupling capacitors removed, taking away the
       cells' capacitance on ``s`` as well took the settling error from 13.5 to 2.5 LSB (exploratory).
     - drc, lvs, pex and lef of ``memory_bank``; ``phase_margin_deg``.
   * - 31
     - Settling of a large step is limited by the loop's crossover at -2R, where the transconductor carries
       5 uA: about 45 MHz at tt and 25 MHz at ss 85 C on the extraction. The transconductance changes 3.3
       times over the range and the margin at +2R on ff -40 C caps the loop gain. Because cells alternate in
       sign between groups, an unfinished step also shows as a copy gain error.
     - blocks the settling, copy gain and bow rows
     - Tried, exploratory: a PMOS cascode of 12 um instead of 4 (kept: the upward write at ss 85 C was
       limited by it; settling 12.8 to 7.9 LSB on the schematic), a loop gain of 3.2 (margin at ff -40 C
       fell below 50 degrees), I_B = 4R (no better at tt, worse at ss 85 C), smaller bias currents in the
       replica, the hold buffer and the cells' cascode bias (settling 4 to 6 times worse). Open.
     - ``settling_error_lsb``, ``copy_gain_error_pct``, ``copy_bow_lsb``; open in signoff/pending.
   * - 32
     - The bank draws about 220 to 260 uA against its own row of 130 uA and the ADC's 200 uA: 60 uA of cell
       bias, 30 uA of branches, 11 uA of cascode bias in the cells, 63 uA in the stage (24 uA common gate,
       32 uA for the ``an`` cap, 8 uA on ``ap``), 36 uA through the hold line's push device, most of it the
       frozen cells' cascode bias, and 32 uA of bias lines.
     - blocks the supply current rows
     - Not fixed. The cuts tried (row 31) cost settling. The levers left are the plan's: a lower R and I_B,
       frozen cells whose cascode bias stops, and a cap on ``an`` set by a smaller replica.
     - ``idd_ua``; open in signoff/pending.
   * - 33
     - A storage capacitor of exactly an eighth cannot be drawn: the narrowest plate that still reaches the
       series resistor's store end holds 48 fF, a seventh and a bit of 350 fF.
     - weakens the fault's planting
     - The fault patch draws that plate. Its header says so.
     - ``tests/test_faults.py``; the ``storage_capacitor`` fault of the configuration.
   * - 34
     - The freeze leaves ``s`` at the hold line's 1.1 V. On an upward write the stage drives ``an`` low at
       once, so the written cell's sink stays off and ``s`` stays near 1 V for the whole slew. When ``an``
       comes back near the target, the sink must first pull ``s`` down by about 0.9 V before the NMOS half
       takes part in the loop again, and the source alone carries the gate past its target (on the extracted
       bank at tt the gate passed its three-state value by about 60 mV on the -2R to +2R step).
     - blocks the settling, copy gain and bow rows
     - Not fixed. Tried, exploratory: a narrower ``sink_off`` (1.2 um, less charge on ``s``; settling 61 to
       58 LSB), a source-follower clamp that keeps ``an`` above a floor (no change, its floor is too soft),
       and a series limiter under ``an_mirror`` (it degenerates the mirror and moves the branch's balance by
       about 10 uA). Candidates: a floor on the sink's drive that leaves the balance alone, ``s`` frozen at a
       level nearer its write level, or a short reset of ``s`` after the release.
     - ``settling_error_lsb``; open in signoff/pending.
   * - 35
     - One description for two kits. sky130 contacts reach li and then met1, ihp-sg13g2 contacts reach
       Metal1 directly, and IHP's Via1 (0.19 um) is wider than its Cont (0.16 um), so a primitive written
       with sky130's layer names and sky130's habits (a metal column as wide as the contact) breaks V1.a,
       V1.c and M1.d on IHP.
     - blocks every IHP layout
     - Layers are named by role in the generators, and each kit file maps the roles (on IHP ``li`` is
       Metal1, ``met1`` to ``met4`` are Metal2 to Metal5 and ``met5`` is TopMetal1); roles a kit lacks are
       not drawn. Widths and areas come from the kit's rules (a column as wide as its widest cut needs), so
       the topology stays the same and every IHP pin sits one metal higher.
     - ``tests/test_kit_ihp.py`` (roles, absent layers, every rule value against the deck's value of the
       rule it cites); the trial cells of both kits in drc, lvs, pex and lef.
   * - 36
     - On ihp-sg13g2 the N+ implant of an NMOS is derived, so a Mos cell's drawn shapes start 0.3 um in
       from the margin its neighbours must keep (pSD.j). The lane block placed devices by their drawn box,
       and a two-finger NMOS's gate stub landed on its last source column: ibias was shorted to vss in the
       bank's first IHP layout.
     - short circuit, caught by LVS
     - Every Mos carries its outline, and the lane block and the SwitchCap place and wire by it. The lane
       block refuses a stub that comes within the met1 space of the device's own metal.
     - ``tests/test_lane_block.py`` (a connectivity extraction of the offset pair on both kits, and the
       refused stub just past its space); the trial cell ``try_lane_offset`` in both configurations.
   * - 37
     - The sky130 xhigh poly PCell allows a 0.5 um body, but Magic's full rules refuse it (P+poly.1a) and
       pass 0.51 um.
     - a legal-looking resistor fails sign-off
     - The kit file's ``res_min_length`` is 0.51 um on sky130, with the reason in its comment.
     - ``tests/test_polyres.py``; ``try_res_sweep`` in drc.
   * - 38
     - IHP's TopMetal1 must be 1.64 um wide and spaced (TM1.a, TM1.b), and the MIM's top plate is reached
       only from it through Vmim. The memory cell's series resistor meets the top plate from below.
     - costs area and fault reach on IHP
     - The resistor's end climbs through a small via stack to a 1.64 um TopMetal1 pad. A square plate below about 120 fF no longer reaches the resistor's end, so the IHP storage-capacitor
       fault draws a 3.2 x 8.9 um plate (43.7 fF, an eighth of 350 fF).
     - drc, lvs, pex and lef of ``memory_cell`` on ihp-sg13g2; the IHP ``storage_capacitor`` fault.
   * - 39
     - On ihp-sg13g2 at 1.08 V the cell's ``nc`` must satisfy two sides. With the operating-point deck's
       first diode (0.2/0.13 um) the written cell's ``s`` sat at 0.12 V in the bank and its sink was in
       triode. With a 0.15/1 um diode, which the bank needs, the deck failed at ss_cold: the local bias
       of the PMOS cascode out of saturation by 23 mV and the frozen NMOS cascode's cut margin at 0.268 V.
     - blocks the IHP operating point, or the bank's loop
     - One ``nc`` for the cell and the bank (the 0.15/1 diode), a narrower transconductor (0.4/0.5 um, so
       the gate sits about 40 mV higher at -2R) and a wider ``cascode_diode`` (0.6/0.3 um). The deck passes
       with 7 mV of saturation and 0.311 V of cut margin (Memory cell operating point, run on b04c02e). Tried and dropped: a short diode with a long
       ``cascode_bias`` (``s`` only 0.14 V at ss_cold), and a wider NMOS cascode (settling twice as slow on
       the extracted bank, phase margin down to 52.5 degrees).
     - ``benches/memory_cell_op.py`` on both kits (make stops on a miss); the memory_cell bench on
       ihp-sg13g2.
   * - 40
     - ngspice reports its analysis times as elapsed time. In a clean-clone CI run of 7fcff07 on two cores
       the IHP bank's transient took 89.5 s by ngspice's report and 89.4 s of CPU by the operating system,
       and the bench, which took the difference as model loading, refused the negative value and failed
       every row of the run. An RC transient that shared its core with a busy loop for its first 30 s
       reported 157.6 s against 141.1 s of CPU (an exploratory run, not kept).
     - voids the cost figures, and failed CI
     - The cost per ns and transistor is the run's CPU time from the operating system, model loading
       included (about 1 s of 78 s on the sky130 bank in the signoff run on 445b8be). ngspice's transient time is printed as ``tran_s`` for the
       record, and the load figure is gone.
     - ``tests/test_memory_bank_bench.py`` (a transient of 59.999, 60.001 and 90 s in a run of 60 s of
       CPU); ``bank_cost`` and ``readback_cost``.
   * - 41
     - On ihp-sg13g2 the write loop had 57.0 degrees of phase margin at ff_cold (crossover 97 MHz), under
       the specification's 60, while the other corners had 62.7 to 69.1.
     - blocks the phase margin row, and with it the storage capacitor fault
     - ``an_diode`` and ``ap_diode`` an eighth wider (9/0.5 and 6.75/0.3 um), so each branch copies 8/9 of
       its diode and the loop gain falls by that much at every corner: 61.7 to 71.1 degrees (CI run on
       4a35ef2, against 57.0 to 69.1 in the signoff run on 445b8be). The price is
       about 10 % of crossover, and with it settling at ss_hot and ff_cold and copy gain at the ss corners
       (signoff/pending gives the figures). Tried: series resistors of 3.5 and 5 kOhm (55.8 and 56.9
       degrees at ff_cold; 3 kOhm is below the shortest rhigh), a wider ``x_diode`` (no crossover at the ss
       corners), diodes 7.5 and 10 % wider (60.5 and 61.2), and a 400 or 450 fF storage capacitor (64.0 and
       68.1, but copy gain -19 % at the ss corners).
     - ``phase_margin_deg`` at every corner; the IHP ``storage_capacitor`` fault, now caught.
