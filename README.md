# slicetile

slicetile is a Python library of parameterised analog layout primitives for the sky130 kit (ihp-sg13g2 is
planned). A primitive is described once and writes its GDS through klayout.db, a SPICE subcircuit that
serves as the LVS schematic, a LEF abstract and an intent record. Its first product is the channel of the
current-mode cyclic ADC from "ASICs for Belle II DEPFET Pixel Detector" (section VI.B). The current memory
cell of that channel is built and signed off in DRC, LVS, extraction and LEF; the rest of the channel is on
the list of open items (`signoff/pending`).

## Set-up on a fresh machine

The machine must have `signoff`, ngspice, Magic, netgen and KLayout on its PATH and `PDK_ROOT` pointing at
the kits (sky130A). `signoff` is the project's sign-off tool: a design is signed off only where the last
line of `signoff run` reads `SIGNOFF PASS`. Until every open item is met, it ends with `SIGNOFF OPEN`.

Build every view and run the main job on sky130 (the memory cell's read-back bench and `signoff run`):

    python3 -m pip install -e ".[test]" && make

Run the tests (this is what `.ci/run` calls):

    python3 -m pip install -e ".[test]" && make test

`make` writes `build/sky130/memory_cell.{gds,spice,lef,intent.json}` and the primitives' trial cells, prints
one line per corner from the memory cell's read-back bench on the schematic and then on the extracted
netlist (`tt: pass readback_error_pct = ...`; a corner listed as a known miss prints `miss`), and ends with
signoff's verdict, today `SIGNOFF OPEN`. `make test` runs pytest, the same two benches and `signoff run`, then
prints the open items of `signoff/pending`.

On this 8-core machine, on a fresh clone of commit 6a56139 with an empty HOME, `make` took 98 s (180 s of
CPU) and `.ci/run` took 101 s, of which `make test` was 94 s. Each corner of the read-back bench is one
ngspice thread; the bench runs two corners at a time.

`make reports` rewrites the tables in `doc/` from fresh runs, and `make picture` the layout picture.

## Layout of the repository

| folder | what it holds |
|---|---|
| slicetile/ | the library: kits, `Cell`, primitives, channel wiring, writers, command line |
| designs/cyclic_adc/ | generators of the channel's cells and their sizing per kit |
| benches/ | ngspice decks and their drivers |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| views/sky130/ | committed SPICE and LEF of the built cells, compared with fresh ones by signoff |
| tests/ | pytest; tests/cases holds our own inputs |
| doc/ | the memory cell's description and figures, and the design review |

## Packages

klayout 0.30.12 and gdstk 1.0.2, with pytest 8.3.4 for the tests, all from PyPI and pinned in
`pyproject.toml`.
