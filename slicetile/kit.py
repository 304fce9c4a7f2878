"""Process kits: layer map, rule values, device names."""

import importlib
import math
import tomllib
from pathlib import Path

KITS_DIR = Path(__file__).parent / "kits"


class KitError(ValueError):
    pass


class RuleError(ValueError):
    """A parameter breaks a kit rule or a primitive's limit."""


def known_kits():
    return sorted(path.stem for path in KITS_DIR.glob("*.toml"))


class Kit:
    def __init__(self, name, data):
        self.name = name
        self.data = data
        self.grid = data["grid"]
        self.dbu = data["dbu"]
        self.devices = data["devices"]
        self.layers = {key: tuple(value) for key, value in data["layers"].items()}
        # roles this kit does not have: shapes on them are not drawn
        self.absent = set(data.get("absent", {}).get("layers", []))
        self.rules = data["rules"]
        self.metals = data["metals"]["order"]
        self.cuts = data["metals"]["cuts"]
        self.lef_names = data["lef"]
        self.mim = data.get("mim", {})
        self.supply = data["supply"]

    def __repr__(self):
        return f"Kit({self.name!r})"

    def rule(self, key):
        try:
            return self.rules[key]
        except KeyError:
            raise KitError(f"kit {self.name} has no rule '{key}'") from None

    def layer(self, key):
        """GDS layer and datatype of a role, or None where the kit has no such layer."""
        base = key.rsplit("_", 1)[0] if key.endswith(("_pin", "_label")) else key
        if key in self.absent or base in self.absent:
            return None
        try:
            return self.layers[key]
        except KeyError:
            raise KitError(f"kit {self.name} has no layer '{key}'") from None

    def device(self, kind):
        try:
            return self.devices[kind]
        except KeyError:
            raise RuleError(f"unknown device '{kind}' for kit {self.name}; known: {', '.join(sorted(self.devices))}") from None

    # grid helpers, in um

    def on_grid(self, value):
        steps = value / self.grid
        return abs(steps - round(steps)) < 1e-6

    def check_grid(self, what, value):
        if not self.on_grid(value):
            raise RuleError(f"{what} = {value} um is off the {self.grid} um grid of kit {self.name}")

    def snap_up(self, value):
        return math.ceil(round(value / self.grid, 6)) * self.grid

    def snap(self, value):
        return round(value / self.grid) * self.grid

    def to_dbu(self, value):
        return int(round(value / self.dbu))

    # device cards

    def card(self, name, model, nets, params):
        """One SPICE line for a kit device (subcircuit-style models)."""
        values = " ".join(f"{key}={format_number(value)}" for key, value in params.items())
        return f"X{name} {' '.join(nets)} {model} {values}".rstrip()


def format_number(value):
    if isinstance(value, int):
        return str(value)
    text = f"{value:.6g}"
    return text


def load_kit(name):
    if isinstance(name, Kit):
        return name
    path = KITS_DIR / f"{name}.toml"
    if not path.is_file():
        raise KitError(f"unknown kit '{name}'; known kits: {', '.join(known_kits())}")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    try:
        module = importlib.import_module(f"slicetile.kits.{name.replace('-', '_')}")
        cls = getattr(module, "KIT_CLASS", Kit)
    except ModuleNotFoundError:
        cls = Kit
    return cls(name, data)
