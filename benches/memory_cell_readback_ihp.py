#!/usr/bin/env python3
"""The read-back bench on the ihp-sg13g2 schematic at one corner, set up as signoff sets up a run."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(Path(__file__).resolve().parent))

import memory_cell_op as op  # noqa: E402
import memory_cell_readback as readback  # noqa: E402

KIT = "ihp-sg13g2"


def prepare(corner_name, out):
    """Run folder, model header and deck-only netlist for one corner of the kit's locked limits."""
    corner = op.locked_corner(KIT, corner_name)
    folder = out / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n" + op.spiceinit(KIT))
    header = folder / "header.spice"
    header.write_text("\n".join([
        f"* {corner_name}", *op.model_lines(KIT, corner["process"], corner.get("cap", "typ")),
        f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}", ""]))
    netlist = folder / "memory_cell.spice"
    netlist.write_text(op.cell_netlist(KIT))
    # no mismatch at a corner run, so no seed, as signoff leaves it
    return {
        "SIGNOFF_CORNER": corner_name, "SIGNOFF_PROCESS": corner["process"], "SIGNOFF_VDD": str(corner["vdd"]),
        "SIGNOFF_TEMP": str(corner["temp"]), "SIGNOFF_SEED": "", "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--step", default="50p")
    parser.add_argument("--out", default=str(ROOT / "build" / "readback_ihp"))
    args = parser.parse_args(argv)
    try:
        environment = prepare(args.corner, Path(args.out).resolve())
    except (op.BenchError, OSError) as error:
        print(f"readback: {error}", file=sys.stderr)
        return 1
    return readback.main(["--step", args.step, "--kit", KIT], environment={**os.environ, **environment})


if __name__ == "__main__":
    sys.exit(main())
