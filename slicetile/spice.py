"""SPICE writer: one subcircuit for each cell, children first."""

from pathlib import Path

from slicetile.kit import RuleError


def holds_devices(cell):
    return bool(cell.devices) or any(holds_devices(instance.cell) for instance in cell.instances)


def subckt_lines(cell):
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    for device in cell.devices:
        lines.append(cell.kit.card(device.name, device.model, device.nets, device.params))
    for instance in cell.instances:
        # wiring cells (vias, straps, routes) have nothing to say in a netlist
        if not holds_devices(instance.cell):
            continue
        nets = [instance.nets[port] for port in instance.cell.ports]
        lines.append(f"X{instance.name} {' '.join(nets)} {instance.cell.name}")
    lines.append(f".ends {cell.name}")
    return lines


def netlist_text(cell, title=None):
    if not cell.ports:
        raise RuleError(f"cell {cell.name} has no ports")
    lines = [f"* {title or cell.name}: written by slicetile from its generator", ""]
    for child in [*[sub for sub in cell.subcells() if holds_devices(sub)], cell]:
        lines.extend(subckt_lines(child))
        lines.append("")
    return "\n".join(lines)


def write_spice(cell, path, title=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist_text(cell, title))
    return path
