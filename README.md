# slicetile

slicetile is a Python library of parameterised analog layout primitives for the sky130 and ihp-sg13g2
kits. A primitive is described once and writes its GDS through klayout.db, a SPICE subcircuit that serves
as the LVS schematic, a LEF abstract and an intent record, for either kit from that kit's file under
`slicetile/kits/` (doc/library.rst). Its first product is the channel of the current-mode cyclic ADC from
"ASICs for Belle II DEPFET Pixel Detector" (section VI.B). The current memory cell and the memory bank
(four cells with their shared input stage, hold-line buffer and switch drivers) are built and clean in DRC,
LVS, extraction and LEF on both kits. Their benches' open rows and the rest of the channel are on the list
of open items (`signoff/pending`).

## Set-up on a fresh machine

The machine must have `signoff`, ngspice, Magic, netgen and KLayout on its PATH and `PDK_ROOT` pointing at
the kits: sky130A, and ihp-sg13g2 with its compiled OSDI models. `signoff` is the project's sign-off tool
and is not part of this repository. A design is signed off only where the last line of `signoff run`
reads `SIGNOFF PASS`. Until every open item is met, it ends with `SIGNOFF OPEN`, which is not a sign-off.

Build every view, check the operating point and run the sign-off on both kits:

    python3 -m pip install -e ".[test]" && make

Run the tests (this is what `.ci/run` calls):

    python3 -m pip install -e ".[test]" && make test

## What the two commands do

`make` first writes, for each kit, `build/<kit>/memory_cell.{gds,spice,lef,intent.json}` and the same
views of `memory_bank`, and the trial cells of the primitives and of the lane block into
`build/try_a/<kit>/`, `build/try_b/<kit>/` and `build/try_lane/<kit>/`. It then runs the operating-point
deck, `benches/memory_cell_op.py`, which simulates one memory cell's netlist from the generator at the
ss_cold corner of each kit (sky130 at 1.62 V, ihp-sg13g2 at 1.08 V, both at -40 C) in write, hold,
compare, read and capped, at -2R, 0 and +2R. It judges the overdrive of every conducting PMOS switch (at
least 0.15 V), Vds - Vdsat of every device that must be saturated (at least 0) and the cut margin of the
frozen cascodes (at least 0.3 V), and prints the worst of each with `pass` or `FAIL`. A figure that misses
its limit, or a kit that cannot be simulated, stops the make there.

Next, `python3 -m slicetile.widespace` checks the space beside wide metal on every ihp-sg13g2 layout
(rules M1.e and M1.f, and Mn.e and Mn.f on Metal2 to Metal5). The kit's KLayout deck states these rules
but does not report them, so two 0.40 um Metal4 lines 0.21 um apart pass the deck. The check prints
`pass` or `FAIL` for each layout, and a finding or a layout that it cannot read stops the make. Last come
the two sign-off runs, `signoff run signoff/cyclic_adc_sky130.toml` and
`signoff run signoff/cyclic_adc_sg13g2.toml`; the second runs even where the first fails.

Each sign-off run does the same on its kit. It checks every cell in DRC (the kit's KLayout deck, and on
sky130 Magic's full rules too), LVS, extraction and LEF: the memory cell, the memory bank and the trial
cells. It compares the committed views under `views/<kit>/` with the built ones, and runs two benches at
the four corners of the kit's locked limits on the extracted cells: the memory cell's read-back
(`readback`, rows `readback_error` and `readback_meter_check`) and the memory bank's write, park and
read-back pattern (`memory_cell`, `benches/memory_bank.py --kit <kit>`, rows `copy_gain_error`,
`copy_bow`, `copy_offset`, `settling_error`, `hold_drift`, `phase_margin`, `bank_supply_current`,
`bank_meter_check` and `bank_margin_check`). Last it plants the kit's storage capacitor fault
(`tests/faults/storage_capacitor.patch` on sky130, `storage_capacitor_ihp.patch` on ihp-sg13g2) in a copy
and re-runs the row it names. It prints one line per check and ends with its verdict, `SIGNOFF OPEN` while
every failing item stands in `signoff/pending`.

`make test` runs the same steps with pytest right after the views, and prints the open items of
`signoff/pending` at the end. Both run at most three simulations at once (`make JOBS=2` sets fewer).

On a fresh clone of commit 4a35ef2 with an empty HOME and `CI=true`, held to two cores of this machine,
`.ci/run` passed and `make test` took 1,032 s (17.2 minutes). pytest took 16 s and the operating-point
deck about 25 s of CPU, most of it on sky130, whose deck reads the kit's whole combined model library.
signoff ran two simulations at once. On sky130 the drawn checks took about 25 s, the spec check 189 s
(the bank's bench at four corners, about 50 to 60 s of CPU a corner plus 20 to 24 s for its loop runs,
and the read-back) and the fault check 212 s, because the fault re-runs the bank's bench at every corner.
On ihp-sg13g2 the drawn checks took about 45 s, the spec check 273 s (70 to 83 s of CPU a corner plus 32
to 36 s for the loop runs) and the fault check 308 s. The memory bank datasheet gives the cost per
simulated ns and transistor on each kit, and what the two kits leave of the 60 minutes for the ADC bench.

While working on a bench, `signoff sim signoff/cyclic_adc_sky130.toml readback --corner tt` (or
`memory_cell`, or the ihp-sg13g2 configuration) runs it at one corner (`--schematic` on the schematic
netlist, `-D readback_step=10p` or `-D bank_step=10p` at a finer step limit).

`make reports` rewrites the operating-point page (`doc/memory_cell_op.rst`), the read-back and simulation
cost tables in `doc/` from fresh signoff runs of the bench, and each kit's memory bank figure tables
(`doc/memory_bank_figures.rst` and `doc/memory_bank_figures_ihp.rst`, `benches/bank_report.py`) from
signoff runs of the `memory_cell` bench at every corner and at 10 ps at tt. `make picture` redraws the
layout pictures of the memory cell and the memory bank on both kits.

## Layout of the repository

| folder | what it holds |
|---|---|
| slicetile/ | the library: kits, `Cell`, primitives, channel and lane wiring, device blocks, writers, command line |
| designs/cyclic_adc/ | generators of the channel's cells and their sizing per kit |
| benches/ | ngspice decks, their drivers and the report writers |
| signoff/ | the sign-off configuration of each kit, the locked limits and the pending list |
| views/<kit>/ | committed SPICE and LEF of the built cells, compared with fresh ones by signoff |
| tests/ | pytest; tests/cases holds our own inputs |
| doc/ | the library page, the memory cell's and the memory bank's datasheets, operating point and figures, the simulation cost, and the design review |

## Packages

klayout 0.30.12 and gdstk 1.0.2, with pytest 8.3.4 for the tests, all from PyPI and pinned in
`pyproject.toml`.
