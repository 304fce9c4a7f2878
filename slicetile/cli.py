"""slicetile command line: build the views of the designs."""

import argparse
import importlib
import json
import sys
from pathlib import Path

from slicetile.gds import write_gds
from slicetile.intent import intent_record
from slicetile.kit import KitError, RuleError, load_kit
from slicetile.lef import lef_text
from slicetile.spice import netlist_text

# cell name: (module, generator)
DESIGNS = {
    "memory_cell": ("designs.cyclic_adc.memory_cell", "memory_cell"),
    "memory_bank": ("designs.cyclic_adc.memory_bank", "memory_bank"),
}


def generate(name, kit):
    if name not in DESIGNS:
        raise RuleError(f"unknown cell '{name}'; known: {', '.join(sorted(DESIGNS))}")
    module, function = DESIGNS[name]
    return getattr(importlib.import_module(module), function)(kit)


def build(kit_name, cells, out):
    kit = load_kit(kit_name)
    out = Path(out)
    written = []
    for name in cells:
        cell = generate(name, kit)

        # every text view is made before anything is written, so a refused cell leaves no files
        texts = {
            f"{name}.spice": netlist_text(cell, title=f"{name} on {kit.name}"),
            f"{name}.lef": lef_text(cell),
            f"{name}.intent.json": json.dumps(intent_record(cell), indent=2, sort_keys=True) + "\n",
        }
        written.append(write_gds(cell, out / f"{name}.gds"))
        for file, text in texts.items():
            (out / file).write_text(text)
            written.append(out / file)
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
