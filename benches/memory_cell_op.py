#!/usr/bin/env python3
"""Operating point of one memory cell in write, hold, compare and read at the slow cold corner of a kit."""

import argparse
import math
import os
import re
import resource
import shlex
import subprocess
import sys
import textwrap
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from designs.cyclic_adc import memory_cell as design  # noqa: E402
from slicetile.kit import KitError, RuleError  # noqa: E402
from slicetile.spice import netlist_text  # noqa: E402
from readback_report import tree  # noqa: E402

OVERDRIVE_MIN = 0.15     # V, every PMOS switch that conducts
SATURATION_MIN = 0.0     # V, Vds - Vdsat of every device that must be saturated
CUT_MIN = 0.3            # V, how far a frozen cascode stays below its threshold

# the written currents, in units of R
CURRENTS = {"m2": -2.0, "z0": 0.0, "p2": 2.0}

# switch gates per state, and the line on an: "q" quiescent, "cap" the stage's limit
STATES = {
    "write": {"f_n": "hi", "b_n": "lo", "h_n": "hi", "c_n": "hi", "an": "loop"},
    "hold": {"f_n": "lo", "b_n": "hi", "h_n": "lo", "c_n": "hi", "an": "q"},
    "compare": {"f_n": "lo", "b_n": "hi", "h_n": "hi", "c_n": "lo", "an": "q"},
    "read": {"f_n": "lo", "b_n": "lo", "h_n": "hi", "c_n": "hi", "an": "q"},
    "capped": {"f_n": "lo", "b_n": "hi", "h_n": "lo", "c_n": "hi", "an": "cap"},
}
FROZEN_SWITCHES = ["dump_switch", "cascode_off", "sink_off"]
CONDUCTING = {
    "write": ["bus_switch"],
    "hold": ["hold_switch"] + FROZEN_SWITCHES,
    "compare": ["compare_switch"] + FROZEN_SWITCHES,
    "read": ["bus_switch"] + FROZEN_SWITCHES,
    "capped": ["hold_switch"] + FROZEN_SWITCHES,
}
HOLDING = ["transconductor", "bias_source"]
SATURATED = {
    "write": HOLDING + ["branch_source", "branch_cascode_p", "branch_cascode", "branch_sink", "cascode_bias"],
    "hold": HOLDING, "compare": HOLDING, "read": HOLDING, "capped": HOLDING,
}
CUT = {state: ["branch_cascode", "branch_cascode_p"] for state in ("hold", "compare", "read", "capped")}

# stand-in for the shared input stage, shared with the read-back bench: bus conductance, transconductance
# into the branch's replicas, bus capacitance, and the largest drive on ap as a multiple of the branch
# current (the drive on an is capped by the sizing file)
STAND_IN = {"gma": 0.55e-3, "gcg": 500e-6, "cbus": 100e-15, "ap_factor": 8.0}

KITS = {
    "sky130": {
        "limits": "signoff/cyclic_adc_sky130.limits.toml",
        "element": "m",
        "vdsat": "vdsat",
        "cards": {"nmos": "sky130_fd_pr__nfet_01v8", "pmos": "sky130_fd_pr__pfet_01v8",
                  "pmos_lvt": "sky130_fd_pr__pfet_01v8_lvt"},
    },
    "ihp-sg13g2": {
        "limits": "signoff/cyclic_adc_sg13g2.limits.toml",
        "element": "n",
        "vdsat": "vdss",
        "cards": {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"},
    },
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    pass


def locked_corner(kit, name):
    """A corner of the kit's locked limits, as its table gives it."""
    path = ROOT / KITS[kit]["limits"]
    with open(path, "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    if name not in corners:
        raise BenchError(f"the limits of {kit} have no corner {name}; they have {', '.join(corners)}")
    return corners[name]


def slow_cold_corner(kit):
    """Process, supply and temperature of the locked limits' ss_cold corner."""
    corner = locked_corner(kit, "ss_cold")
    return corner["process"], float(corner["vdd"]), float(corner["temp"])


def load_sizing(kit):
    path = design.SIZING / f"{kit}.toml"
    if not path.is_file():
        raise BenchError(f"no memory cell sizing for {kit} ({path.name} is missing)")
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root).is_dir():
        raise BenchError("PDK_ROOT is not set to the kits' folder")
    return Path(root)


def model_lines(kit, process, cap="wcs", res="typ"):
    root = pdk_root()
    if kit == "sky130":
        library = root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
        if not library.is_file():
            raise BenchError(f"model library {library} is missing")
        return [f".lib {library} {process}"]
    models = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    for name in ("cornerMOSlv.lib", "cornerCAP.lib", "cornerRES.lib"):
        if not (models / name).is_file():
            raise BenchError(f"model library {models / name} is missing")
    return [f".lib {models / 'cornerMOSlv.lib'} mos_{process}", f".lib {models / 'cornerCAP.lib'} cap_{cap}",
            f".lib {models / 'cornerRES.lib'} res_{res}"]


def spiceinit(kit):
    """ngspice start-up lines: the IHP kit's PSP and resistor models are compiled OSDI files."""
    if kit != "ihp-sg13g2":
        return ""
    folder = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = []
    for name in ("psp103.osdi", "r3_cmc.osdi"):
        if not (folder / name).is_file():
            raise BenchError(f"OSDI model {folder / name} is missing")
        lines.append(f"osdi '{folder / name}'")
    return "\n".join(lines) + "\n"


def device_card(kit, kind, w, l, m):
    model = KITS[kit]["cards"][kind]
    if kit == "sky130":
        return f"{model} w={w:g} l={l:g} m={int(m)}"
    return f"{model} w={w:g}u l={l:g}u ng=1 m={int(m)}"


def cell_netlist(kit):
    """The cell's netlist as its generator writes it for the kit's build."""
    try:
        cell = design.memory_cell(kit)
    except (KitError, RuleError) as error:
        raise BenchError(f"the memory cell does not build on {kit}: {error}") from None
    return netlist_text(cell, title=f"memory_cell on {kit}")


def copy_lines(kit, sizing, state, tag, current):
    """One cell in one state with its own lines: its name, its deck lines and the node of each port."""
    copy = f"{state}_{tag}"
    plan = STATES[state]
    devices = sizing["devices"]
    i0 = sizing["currents"]["branch"]
    lines = [f"* {state}, {current:+g} R"]
    gates = {name: ("vdd" if level == "hi" else "0") for name, level in plan.items() if name != "an"}
    gates.update({"vdd": "vdd", "vss": "0", "hold": "vbus", "cmp": "vbus", "bp": "bp", "nc": "nc"})
    ports = {port: gates.get(port, f"{copy}_{port}") for port in design.PORTS}
    ap, an, bus = ports["ap"], ports["an"], ports["bus"]
    factor = sizing["an_cap"]["factor"]
    if plan["an"] == "loop":
        reference = sizing["currents"]["reference"]
        error = f"{STAND_IN['gma']}*(v({bus})-v(vbus))/{i0}"
        ap_limit, an_limit = math.log(STAND_IN["ap_factor"]), math.log(factor)
        lines += [
            f"Gin_{copy} {bus} 0 {bus} vbus {STAND_IN['gcg']}",
            f"Iin_{copy} vdd {bus} {current * reference:g}",
            f"Bap_{copy} {ap} 0 I = {i0}*exp(min(max({error}, -{ap_limit:.4f}), {ap_limit:.4f}))*min(max(v({ap})/0.05, 0), 1)",
            f"Ban_{copy} vdd {an} I = {i0}*exp(min(max(-{error}, -{an_limit:.4f}), {an_limit:.4f}))*min(max((v(vdd)-v({an}))/0.05, 0), 1)",
        ]
    else:
        drive = i0 * (factor if plan["an"] == "cap" else 1.0)
        lines += [f"Iap_{copy} {ap} 0 {i0:g}", f"Ian_{copy} vdd {an} {drive:g}", f"Vbus_{copy} {bus} vbus 0"]
    lines += [f"Xap_cascode_{copy} {ap} pcr {copy}_apm vdd {device_card(kit, *devices['branch_cascode_p'])}",
              f"Xap_source_{copy} {copy}_apm {ap} vdd vdd {device_card(kit, *devices['branch_source'])}",
              f"Xan_cascode_{copy} {an} nc {copy}_anm 0 {device_card(kit, *devices['branch_cascode'])}",
              f"Xan_sink_{copy} {copy}_anm {an} 0 0 {device_card(kit, *devices['branch_sink'])}",
              f"X{copy} {' '.join(ports[port] for port in design.PORTS)} memory_cell"]
    return copy, lines, ports


def probes(kit, sizing, copy, ports, state):
    """Names and ngspice expressions of every voltage and device figure the state is judged on."""
    element, vdsat = KITS[kit]["element"], KITS[kit]["vdsat"]
    terminals = {name: (d, g, s, b) for name, d, g, s, b in design.NMOS_ROW + design.PMOS_ROW}
    wanted = set(CONDUCTING[state]) | set(SATURATED[state]) | set(CUT.get(state, []))
    found = {}
    nets = {"g", "d", "s", "pq", "pcg"}
    for name in wanted:
        nets.update(terminals[name][:3])
        model = KITS[kit]["cards"][sizing["devices"][name][0]]
        path = f"@{element}.x{copy}.x{name}.xm0.{element}{model}"
        found[f"{name}_vth"] = f"{path}[vth]"
        found[f"{name}_vdsat"] = f"{path}[{vdsat}]"
    for net in nets:
        node = ports.get(net, f"x{copy}.{net}") if net in design.PORTS else f"x{copy}.{net}"
        found[f"v_{net}"] = "0" if node == "0" else f"v({node})"
    if state == "read":
        found["i_read"] = f"i(Vbus_{copy})"
    return found


def deck_text(kit, sizing, process, vdd, temp, netlist, states, gates=None):
    vbus = sizing["vbus"]["volts"]
    currents = sizing["currents"]
    devices = sizing["devices"]
    lines = [f"* memory cell operating point on {kit}: {', '.join(states)}", *model_lines(kit, process),
             f".temp {temp:g}", f".include {netlist}", ".option reltol=1e-5",
             f"Vdd vdd 0 {vdd:g}", f"Vvbus vbus 0 {vbus:g}",
             f"Ibp bp 0 {currents['bias']:g}", f"Xbp bp bp vdd vdd {device_card(kit, *devices['bias_source'])}",
             f"Inc vdd nc {currents['branch']:g}", f"Xnc nc nc 0 0 {device_card(kit, *sizing['bias']['nc_diode'])}",
             f"Xpcr pcr pcr vdd vdd {device_card(kit, *devices['cascode_diode'])}",
             f"Xpcr_bias pcr nc 0 0 {device_card(kit, *devices['cascode_bias'])}"]
    expressions = {}
    for state in states:
        for tag, current in CURRENTS.items():
            copy, text, ports = copy_lines(kit, sizing, state, tag, current)
            lines += text
            if gates is not None:
                lines.append(f".ic v(x{copy}.g)={gates[tag]:.6f}")
            for name, expression in probes(kit, sizing, copy, ports, state).items():
                expressions[f"{copy}.{name}"] = expression
            expressions[f"{copy}.v_g"] = f"v(x{copy}.g)"
    lines += [".control", "set num_threads=1"]
    # a frozen gate has no DC path, so its operating point is the first point of a transient that starts
    # from the written gate voltage
    index = ""
    if gates is None:
        lines.append("op")
    else:
        saved = sorted({expression for expression in expressions.values() if expression.startswith("@")})
        lines += [f"save all {' '.join(saved)}", "tran 10p 100p"]
        index = "[0]"
    for number, (name, expression) in enumerate(sorted(expressions.items())):
        lines += [f"let q{number} = {expression}{index}" if expression != "0" else f"let q{number} = 0",
                  f"echo \"{name} = $&q{number}\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_values(text, expected):
    """Every 'name = number' line that the deck echoes, or BenchError for a missing or garbled one."""
    values = {}
    for name, value in re.findall(r"^([\w.]+) = (\S+)\s*$", text, re.M):
        if name not in expected:
            continue
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise BenchError(f"ngspice gave {value!r} for {name}")
        values[name] = float(value)
    missing = [name for name in expected if name not in values]
    if missing:
        raise BenchError(f"ngspice gave no value for {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''}")
    return values


def run_ngspice(deck, log):
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=deck.parent)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}; see {log}")
    if re.search(r"^\s*(Error|ERROR)\b|simulation interrupted|no such vector", result.stdout + result.stderr, re.M | re.I):
        raise BenchError(f"ngspice reported an error; see {log}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return result.stdout, (used.ru_utime + used.ru_stime) - (started.ru_utime + started.ru_stime)


def is_pmos(kind):
    return kind.startswith("pmos")


def device_figures(kind, v_d, v_g, v_s, vth, vdsat):
    """Overdrive, Vds - Vdsat and cut margin of one device, from its node voltages and the model's thresholds.

    The terminal nearer the rail of the device's own type acts as its source, whichever way it is drawn.
    """
    if is_pmos(kind):
        source, drain = max(v_d, v_s), min(v_d, v_s)
        overdrive = (source - v_g) - abs(vth)
    else:
        source, drain = min(v_d, v_s), max(v_d, v_s)
        overdrive = (v_g - source) - abs(vth)
    return {"overdrive": overdrive, "saturation": abs(source - drain) - abs(vdsat), "cut": -overdrive}


def judge(rows):
    """The worst row of each kind and whether every row keeps to its limit.

    rows: (state, tag, device, kind of figure, value). Returns {kind: (value, state, tag, device, met)}.
    """
    limits = {"overdrive": OVERDRIVE_MIN, "saturation": SATURATION_MIN, "cut": CUT_MIN}
    worst = {}
    for state, tag, device, figure, value in rows:
        if figure not in limits:
            raise BenchError(f"no limit for figure {figure}")
        if not math.isfinite(value):
            raise BenchError(f"{figure} of {device} in {state} {tag} is {value}")
        if figure not in worst or value < worst[figure][0]:
            worst[figure] = (value, state, tag, device)
    missing = [figure for figure in limits if figure not in worst]
    if missing:
        raise BenchError(f"no device was judged for {', '.join(missing)}")
    return {figure: (*entry, entry[0] >= limits[figure]) for figure, entry in worst.items()}


def figure_rows(sizing, values, states):
    rows = []
    for state in states:
        for tag in CURRENTS:
            copy = f"{state}_{tag}"
            terminals = {name: (d, g, s) for name, d, g, s, b in design.NMOS_ROW + design.PMOS_ROW}

            def voltage(net):
                return values[f"{copy}.v_{net}"]

            def figures_of(device):
                kind = sizing["devices"][device][0]
                d, g, s = (voltage(net) for net in terminals[device])
                return device_figures(kind, d, g, s, values[f"{copy}.{device}_vth"], values[f"{copy}.{device}_vdsat"])

            rows += [(state, tag, device, "overdrive", figures_of(device)["overdrive"]) for device in CONDUCTING[state]]
            rows += [(state, tag, device, "saturation", figures_of(device)["saturation"]) for device in SATURATED[state]]
            rows += [(state, tag, device, "cut", figures_of(device)["cut"]) for device in CUT.get(state, [])]
    return rows


def run_kit(kit, out):
    process, vdd, temp = slow_cold_corner(kit)
    sizing = load_sizing(kit)
    folder = out / kit
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit))
    netlist = folder / "memory_cell.spice"
    netlist.write_text(cell_netlist(kit))

    # the written gate voltages come from the write loop's operating point
    write = folder / "write.sp"
    write.write_text(deck_text(kit, sizing, process, vdd, temp, netlist, ["write"]))
    names = re.findall(r'^echo "([\w.]+) =', write.read_text(), re.M)
    text, cpu_write = run_ngspice(write, folder / "write.log")
    values = parse_values(text, names)
    gates = {tag: values[f"write_{tag}.v_g"] for tag in CURRENTS}

    frozen = [state for state in STATES if state != "write"]
    held = folder / "frozen.sp"
    held.write_text(deck_text(kit, sizing, process, vdd, temp, netlist, frozen, gates))
    names = re.findall(r'^echo "([\w.]+) =', held.read_text(), re.M)
    text, cpu_frozen = run_ngspice(held, folder / "frozen.log")
    values.update(parse_values(text, names))
    return sizing, values, (process, vdd, temp), cpu_write + cpu_frozen


# report

HEADER = ".. Generated by benches/memory_cell_op.py --report; do not edit."
LIMITS = {"overdrive": OVERDRIVE_MIN, "saturation": SATURATION_MIN, "cut": CUT_MIN}
FIGURE_NAMES = {"overdrive": "switch overdrive", "saturation": "Vds - Vdsat", "cut": "cascode cut margin"}
HAND_CHECK = ("bus_switch", "write", "p2")


def reading(values, key):
    """One value of the run; a missing or unreadable one stops the report rather than leave a blank."""
    value = values.get(key)
    if value is None or not math.isfinite(value):
        raise BenchError(f"the run has no value for {key}")
    return value


def device_bias(sizing, values, state, tag, device):
    """Terminal voltages of one device as its figures see them, with the model's thresholds and the figures."""
    copy = f"{state}_{tag}"
    kind = sizing["devices"][device][0]
    terminals = {name: (d, g, s) for name, d, g, s, b in design.NMOS_ROW + design.PMOS_ROW}
    v_d, v_g, v_s = (reading(values, f"{copy}.v_{net}") for net in terminals[device])
    vth = reading(values, f"{copy}.{device}_vth")
    vdsat = reading(values, f"{copy}.{device}_vdsat")
    source, drain = (max(v_d, v_s), min(v_d, v_s)) if is_pmos(kind) else (min(v_d, v_s), max(v_d, v_s))
    on = source - v_g if is_pmos(kind) else v_g - source
    return {"pmos": is_pmos(kind), "source": source, "drain": drain, "gate": v_g, "vth": abs(vth),
            "vdsat": abs(vdsat), "on": on, "vds": abs(source - drain),
            **device_figures(kind, v_d, v_g, v_s, vth, vdsat)}


def term(value):
    return f"({value:.3f})" if value < 0 else f"{value:.3f}"


def sum_text(figure, bias):
    """The figure as a sum that can be checked by hand, in V."""
    if figure == "overdrive":
        first, second = (bias["source"], bias["gate"]) if bias["pmos"] else (bias["gate"], bias["source"])
        return f"{term(first)} - {term(second)} - {term(bias['vth'])} = {bias['overdrive']:.3f}"
    if figure == "saturation":
        return f"{term(bias['vds'])} - {term(bias['vdsat'])} = {bias['saturation']:.3f}"
    return f"{term(bias['vth'])} - {term(bias['on'])} = {bias['cut']:.3f}"


def sum_terms(figure, pmos):
    if figure == "overdrive":
        return "Vs - Vg - \\|Vth\\|" if pmos else "Vg - Vs - \\|Vth\\|"
    if figure == "saturation":
        return "\\|Vds\\| - \\|Vdsat\\|"
    return "\\|Vth\\| - Vsg" if pmos else "\\|Vth\\| - Vgs"


def hand_check(sizing, values):
    device, state, tag = HAND_CHECK
    bias = device_bias(sizing, values, state, tag, device)
    return (f"hand check: {device} in {state} at {CURRENTS[tag]:+.0f}R: source {bias['source']:.3f} V - "
            f"gate {bias['gate']:.3f} V - |Vth| {bias['vth']:.3f} V = overdrive {bias['overdrive']:.3f} V")


def hand_check_text(sizing, values):
    device, state, tag = HAND_CHECK
    bias = device_bias(sizing, values, state, tag, device)
    return (f"As an example, {device} in {state} at {CURRENTS[tag]:+.0f}R has its source at {bias['source']:.3f} V "
            f"and its gate at {bias['gate']:.3f} V, and the model gives \\|Vth\\| = {bias['vth']:.3f} V, so its "
            f"overdrive is {bias['source']:.3f} - {bias['gate']:.3f} - {bias['vth']:.3f} = {bias['overdrive']:.3f} V.")


def table(columns, rows):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - " + "\n     - ".join(columns)]
    lines += ["   * - " + "\n     - ".join(cells) for cells in rows]
    return lines + [""]


def current_label(tag):
    return "0" if CURRENTS[tag] == 0 else f"{CURRENTS[tag]:+.0f}R"


def written_table(sizing, values):
    reference = sizing["currents"]["reference"]
    rows = []
    for tag in CURRENTS:
        written = CURRENTS[tag] * reference
        read = -reading(values, f"read_{tag}.i_read")
        voltages = [f"{reading(values, f'write_{tag}.v_{net}'):.3f}" for net in ("g", "pq", "s", "pcg")]
        rows.append([f"{current_label(tag)} ({written * 1e6:+.3f} uA)", *voltages, f"{read * 1e6:+.3f} uA",
                     f"{(read - written) * 1e9:+.1f} nA"])
    return table(["written current", "g (V)", "pq (V)", "s (V)", "pcg (V)", "read current", "read - written"], rows)


def figure_table(sizing, values, figure, devices):
    """One row a state and device, one column a written current, every cell a sum in V."""
    rows = []
    for state in STATES:
        for device in devices.get(state, []):
            pmos = is_pmos(sizing["devices"][device][0])
            rows.append([state, device, sum_terms(figure, pmos)] +
                        [sum_text(figure, device_bias(sizing, values, state, tag, device)) for tag in CURRENTS])
    return table(["state", "device", "sum"] + [current_label(tag) for tag in CURRENTS], rows)


def worst_table(worst):
    rows = []
    for figure, (value, state, tag, device, met) in worst.items():
        rows.append([FIGURE_NAMES[figure], f"{LIMITS[figure]:.2f} V", f"{value:.3f} V", device, state,
                     current_label(tag), "pass" if met else "FAIL"])
    return table(["figure", "at least", "worst", "device", "state", "current", "verdict"], rows)


def paragraph(text):
    return textwrap.wrap(text, 110, break_on_hyphens=False) + [""]


def kit_section(kit, result):
    """The kit's part of the report, or the error that stopped its run."""
    lines = [kit, "-" * len(kit), ""]
    if "error" in result:
        return lines + paragraph(f"The run on {kit} failed, so it has no figures: {result['error']}")
    sizing, values, worst = result["sizing"], result["values"], result["worst"]
    process, vdd, temp = result["corner"]
    lines += paragraph(f"The cell is simulated at the ss_cold corner of the locked limits (process {process}, "
                       f"{vdd:g} V, {temp:g} C), with Vbus at {sizing['vbus']['volts']:g} V.")
    lines += ["Written operating points, and the current read back from each:", ""]
    lines += written_table(sizing, values)
    lines += [f"Overdrive of every switch that conducts, at least {OVERDRIVE_MIN:g} V:", ""]
    lines += figure_table(sizing, values, "overdrive", CONDUCTING)
    lines += paragraph(hand_check_text(sizing, values))
    lines += [f"Vds - Vdsat of every device that must be saturated, at least {SATURATION_MIN:g} V:", ""]
    lines += figure_table(sizing, values, "saturation", SATURATED)
    lines += [f"Cut margin of every frozen cascode, at least {CUT_MIN:g} V:", ""]
    lines += figure_table(sizing, values, "cut", CUT)
    lines += ["Worst figure of each kind:", ""]
    lines += worst_table(worst)
    return lines


def report_text(run, results):
    """The whole report; raises BenchError before anything is written if a figure is missing."""
    title = "Memory cell operating point"
    lines = [HEADER, "", title, "=" * len(title), "", f"Run: {run}.", ""]
    lines += paragraph("One memory cell's schematic is simulated in the states write, hold, compare and read, "
                       "and in capped, where the cell holds while the shared line an is driven to its cap. Each "
                       "state is run at written currents of -2R, 0 and +2R. The frozen states start from the "
                       "gate voltage that the write left.")
    lines += paragraph("Voltages are in V and rounded to 1 mV, so a sum done by hand can differ from the printed "
                       "one in the last digit. Vth and Vdsat are the model's own values at the device's bias, "
                       "and the source of a device is whichever terminal lies nearer its own rail.")
    for kit, result in results.items():
        lines += kit_section(kit, result)
    return "\n".join(lines).rstrip("\n") + "\n"


def run_name(argv):
    command = shlex.join(["python3", "benches/memory_cell_op.py", *argv])
    when = datetime.now(timezone.utc).strftime("%Y-%m-%d")
    return f"``{command}`` on {when} on {tree()}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", action="append", choices=sorted(KITS), help="default: every kit")
    parser.add_argument("--out", default=str(ROOT / "build" / "memory_cell_op"))
    parser.add_argument("-v", "--verbose", action="store_true", help="print every device's figures")
    parser.add_argument("--report", help="also write the operating points as an RST page, for example doc/memory_cell_op.rst")
    argv = sys.argv[1:] if argv is None else argv
    args = parser.parse_args(argv)
    failed = False
    results = {}
    for kit in args.kit or list(KITS):
        try:
            sizing, values, (process, vdd, temp), cpu = run_kit(kit, Path(args.out).resolve())
            states = list(STATES)
            rows = figure_rows(sizing, values, states)
            worst = judge(rows)
            points = [f"  write {CURRENTS[tag]:+.0f}R: g = {values[f'write_{tag}.v_g']:.3f} V, "
                      f"pq = {values[f'write_{tag}.v_pq']:.3f} V, s = {values[f'write_{tag}.v_s']:.3f} V; "
                      f"read {-values[f'read_{tag}.i_read'] * 1e6:+.3f} uA" for tag in CURRENTS]
        except (BenchError, OSError, KeyError) as error:
            message = f"ngspice gave no value for {error.args[0]}" if isinstance(error, KeyError) else str(error)
            print(f"{kit}: FAIL {message}")
            results[kit] = {"error": message}
            failed = True
            continue
        results[kit] = {"sizing": sizing, "values": values, "corner": (process, vdd, temp), "worst": worst}
        print(f"{kit}: {process}, {vdd:g} V, {temp:g} C, Vbus {sizing['vbus']['volts']:g} V")
        if args.verbose:
            for state, tag, device, figure, value in rows:
                print(f"  {state:8s} {CURRENTS[tag]:+.0f}R {device:18s} {figure:10s} {value:+.3f}")
        print("\n".join(points))
        try:
            print(f"  {hand_check(sizing, values)}")
        except BenchError as error:
            print(f"{kit}: FAIL {error}")
            failed = True
        for figure, (value, state, tag, device, met) in worst.items():
            failed |= not met
            print(f"{kit}: {'pass' if met else 'FAIL'} {figure}_v = {value:.3f} ({device}, {state}, {CURRENTS[tag]:+.0f}R)")
        print(f"{kit}: cpu_s = {cpu:.2f}")
    if args.report:
        try:
            text = report_text(run_name(argv), results)
        except (BenchError, KeyError) as error:
            print(f"report: FAIL {error}")
            return 1
        Path(args.report).write_text(text)
        print(f"wrote {args.report}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
