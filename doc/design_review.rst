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
       adc bench's full conversions (steps 6 and 7).
   * - 2
     - The last decision has no redundancy, so thresholds moved by 0.4 T change about 10 % of a fine sweep.
     - blocks a binding row
     - code_changes is counted at the centres of the unshifted codes; injected conversions use centre inputs.
     - Not built yet. Unit tests of the reconstruction on an ideal model and the offset_tolerance row (step 7).
   * - 3
     - A held cell with its terminal open has no path for its current. Its drain falls by about 1 V and
       couples about 5 mV into the gate just before the strobe.
     - costs most of the offset margin
     - The memory cell has three terminal switches (bus, hold line, comparator input), all at Vbus, and its
       terminal moves make-before-break, so it never floats. The read-back bench parks every written current
       on the hold line for one state before reading it.
     - Now: the read-back bench (doc/memory_cell.rst). The hold_drift_lsb row of the memory_cell bench comes
       with the memory bank (step 2).
   * - 4
     - Opening a switch at the amplifier's input does not freeze the cell: 1 mV left at an integrating input
       moves the gate about 19 mV over a 37.5 ns hold.
     - blocks accuracy if chosen
     - The freeze is made in the cell's output branch. The PMOS cascode's gate is pulled to vdd and the NMOS
       cascode's source is lifted to the hold line, so both halves stop at the same edge, and no switch
       terminal touches the storage node.
     - Now: the read-back bench's gate step and read-back error after a held state. hold_drift_lsb comes with
       the memory bank (step 2).
   * - 5
     - The guard-ring check read its regions from the generator's intent, so a ring that was never drawn
       passed.
     - the required check passes on nothing
     - Regions come from the GDS layers; the intent only adds exceptions with reasons.
     - Not built yet: `slicetile check` with a bare NMOS and an empty intent, and the guard-ring fault
       (step 4). GuardRing records each ring in the intent already.
   * - 6
     - With 8 uA per amplifier the write loop needs about 18 ns at ss 85 C; four amplifiers of 20 uA break the
       current budget.
     - blocks 5 MS/s or 200 uA
     - One write per state, so the amplifier's input stage is shared by the four cells of a bank and each
       cell holds only its output branch (6 uA quiescent here).
     - Now: the read-back bench at 12.5 ns states at all four corners, with a stand-in input stage.
       settling_error_lsb and phase_margin_deg on the extracted bank, and the supply_current row, come with
       the memory bank (step 2) and the adc bench (step 7).
   * - 7
     - Switch charge is a gain and bow error, because the transconductance changes over the range. The first
       plan's 0.3 T allowance gave 2.5 % slope per copy.
     - blocks DNL and INL
     - The freeze switches nothing at the storage node: the PMOS half is cut at its cascode's gate and the
       NMOS half at its cascode's source, whose gate is held. What still couples in is measured as the gate
       step, budgeted at 1.5 mV.
     - Now: the read-back bench reports the gate step, the gain error and the residual from a straight line.
       copy_gain_error_pct and copy_bow_lsb come with the memory bank (step 2).
   * - 8
     - The redundancy budget was larger than the window: with 0.2 T of reference constant and the 0.4 T test
       the total reached 1.1 T.
     - blocks a binding row
     - Comparator offset, constant copy error and the reference constant share 0.3 T.
     - Partly now: the read-back bench reports the constant part of the copy error. The comparator bench
       (step 4) and offset_tolerance (step 7) are not built yet.
   * - 9
     - Comparing a 1/k replica of the cell current made threshold errors scale with I_B + T.
     - blocks the offset row
     - The judged cell's terminal is switched onto its comparator block's input at Vbus, where I_B cancels
       inside the cell. The memory cell has this switch (c_n).
     - Not built yet: the comparator bench with ibias and iref moved apart by 10 % (step 4).
   * - 10
     - One adc run on the extracted tile would take 16 to 170 minutes.
     - CI fails on every landing
     - Cycle transfer on the datapath, few tile conversions, two mismatch samples, matching statistics from
       the cheap benches.
     - Partly now: CI time is printed by .ci/run and recorded in the README. CPU cost per simulated ns comes
       with the memory_cell bench (step 2).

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
       memory bank (step 2).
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
       small kick of ``pcg`` remains when its switch opens; a gate load on ``pcg`` keeps it small.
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
     - Now: ``make readback-extracted``. Three corners pass; ss_cold is 1.01 % and stays open in
       signoff/pending.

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
     - Not built yet (adc bench, step 7). Listed under dnl, inl and their mismatch rows in signoff/pending.
   * - R2
     - The measured cycle transfer holds two copies (the input write and the cycle's write). Iterating it
       doubles the gain error and flips the sign of the constant error, which can hide about 0.4 LSB of INL.
     - can pass a failing INL
     - After the input write, both source cells are read onto the meter and their measured value is used
       as y. Both destination cells are metered too. The input write's error is applied once, at the start of
       the reconstruction.
     - Not built yet (adc bench, step 7). Listed under dnl and inl in signoff/pending.
   * - R3
     - Reference sources A and B are always on and steered. With decision l, 4R has to go somewhere, and an
       ideal vbus source in the bench would absorb it unseen, while on a chip it moves the shared vbus line.
     - can hide a bus error
     - Steered-off reference current goes to a buffered node inside the tile (the hold line, with its buffer
       sized for it), never to the vbus pin. vbus drives gates only, and the adc bench reads its pin current.
       The memory cell already keeps to this: its freeze steers the output branch to vdd, and it has no vbus
       pin at all.
     - Not built yet (reference, step 5; adc bench, step 7). Listed under the reference and supply_current in
       signoff/pending.
