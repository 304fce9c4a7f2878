"""slicetile command line: build the views of the designs."""

import argparse
import importlib
import sys
from pathlib import Path

from slicetile.gds import write_gds
from slicetile.intent import write_intent
from slicetile.kit import KitError, RuleError, load_kit
from slicetile.lef import write_lef
from slicetile.spice import write_spice

# cell name: (module, generator)
DESIGNS = {
    "memory_cell": ("designs.cyclic_adc.memory_cell", "memory_cell"),
}


def build(kit_name, cells, out):
    kit = load_kit(kit_name)
    out = Path(out)
    written = []
    for name in cells:
        if name not in DESIGNS:
            raise RuleError(f"unknown cell '{name}'; known: {', '.join(sorted(DESIGNS))}")
        module, function = DESIGNS[name]
        cell = getattr(importlib.import_module(module), function)(kit)
        written += [
            write_gds(cell, out / f"{name}.gds"),
            write_spice(cell, out / f"{name}.spice", title=f"{name} on {kit.name}"),
            write_lef(cell, out / f"{name}.lef"),
            write_intent(cell, out / f"{name}.intent.json"),
        ]
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="slicetile", description="Build layout, netlist and abstract views.")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="write GDS, SPICE, LEF and intent for cells")
    make.add_argument("--kit", default="sky130")
    make.add_argument("--out", default=None, help="folder, default build/<kit>")
    make.add_argument("cells", nargs="*", default=None)
    args = parser.parse_args(argv)

    root = Path.cwd()
    if str(root) not in sys.path:
        sys.path.insert(0, str(root))
    try:
        written = build(args.kit, args.cells or sorted(DESIGNS), args.out or f"build/{args.kit}")
    except (KitError, RuleError, OSError) as error:
        print(f"slicetile: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
