#!/usr/bin/env python3
"""Write, hold and read back currents in one memory cell at the 12.5 ns state timing, on its schematic netlist."""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = Path(__file__).with_suffix(".sp")

STATE_NS = 12.5
LIMIT_PCT = 1.0

# name, model section, supply, temperature: the corners of the locked limits
CORNERS = [
    ("tt", "tt", 1.8, 27),
    ("ss_cold", "ss", 1.62, -40),
    ("ss_hot", "ss", 1.62, 85),
    ("ff_cold", "ff", 1.98, -40),
]

# written currents in units of R, in an order with large steps between neighbours; the first write
# only takes the cell away from its DC operating point and is not judged
WARM_UP = 0.0
PATTERN = [-2.0, 2.0, -1.0, 1.0, 0.0, 1.5, -1.5, 0.5, -0.5]

# stand-in for the shared input stage
STAND_IN = {"gma": 0.55e-3, "gcg": 500e-6, "cbus": 100e-15}


class BenchError(RuntimeError):
    pass


def pwl(points):
    return " ".join(f"{time:.4f}n {value:.6g}" for time, value in points)


def schedule(currents, vdd):
    """Switch and source waveforms for write, hold and read states of 12.5 ns, three states a current.

    The freeze is made 0.4 ns before the state ends, with w_n opened before f_n closes. The terminal
    moves make-before-break (hold closes before bus opens), because a floating terminal would move
    the drain and couple into the gate.
    """
    write, freeze, busside, hold = [(0, vdd)], [(0, 0)], [(0, 0)], [(0, vdd)]
    source, meter = [(0, 0)], [(0, 1.8)]
    reads, ends = [], []
    for index, current in enumerate(currents):
        t0 = 3 * STATE_NS * index
        write += [(t0 + 0.3, vdd), (t0 + 0.4, 0), (t0 + 12.0, 0), (t0 + 12.1, vdd)]
        freeze += [(t0 + 0.1, 0), (t0 + 0.2, vdd), (t0 + 12.1, vdd), (t0 + 12.2, 0)]
        busside += [(t0 + 12.6, 0), (t0 + 12.7, vdd), (t0 + 24.9, vdd), (t0 + 25.0, 0)]
        hold += [(t0 + 12.4, vdd), (t0 + 12.5, 0), (t0 + 25.1, 0), (t0 + 25.2, vdd)]
        source += [(t0, 0), (t0 + 0.1, current), (t0 + 12.4, current), (t0 + 12.5, 0)]
        meter += [(t0, 1.8), (t0 + 0.05, 0), (t0 + 12.4, 0), (t0 + 12.45, 1.8)]
        ends.append(t0 + 11.9)
        reads.append((t0 + 36.4, t0 + 37.4))
    stop = 3 * STATE_NS * len(currents)
    return {
        "write": pwl(write), "freeze": pwl(freeze), "busside": pwl(busside), "hold": pwl(hold),
        "input": pwl(source), "meter": pwl(meter), "stop": f"{stop}n",
    }, ends, reads


def measures(ends, reads):
    lines = []
    for index, (end, (start, stop)) in enumerate(zip(ends, reads)):
        lines.append(f"meas tran bus{index} find v(bus) at={end:.4f}n")
        lines.append(f"meas tran gate{index} find v(xdut.g) at={end:.4f}n")
        lines.append(f"meas tran frozen{index} find v(xdut.g) at={start:.4f}n")
        lines.append(f"meas tran drain{index} avg v(xdut.d) from={start:.4f}n to={stop:.4f}n")
        lines.append(f"meas tran read{index} avg i(Vmeter) from={start:.4f}n to={stop:.4f}n")
    return "\n".join(lines)


def load_sizing(kit="sky130"):
    with open(ROOT / "designs" / "cyclic_adc" / "sizing" / f"{kit}.toml", "rb") as handle:
        return tomllib.load(handle)


def models_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise BenchError(f"model library {path} is missing")
    return path


MODELS = {"nmos": "sky130_fd_pr__nfet_01v8", "pmos": "sky130_fd_pr__pfet_01v8", "pmos_lvt": "sky130_fd_pr__pfet_01v8_lvt"}


def card(device):
    kind, w, l, m = device
    return f"{MODELS[kind]} w={w:g} l={l:g} m={int(m)}"


def deck_text(netlist, corner, sizing, currents):
    name, section, vdd, temp = corner
    waves, ends, reads = schedule(currents, vdd)
    devices = sizing["devices"]
    cards = {f"{key}_card": card(devices[name]) for key, name in (
        ("bias", "bias_source"), ("source", "branch_source"), ("sink", "branch_sink"),
        ("cascode_p", "branch_cascode_p"), ("cascode_n", "branch_cascode"),
        ("cascode_diode", "cascode_diode"), ("cascode_bias", "cascode_bias"))}
    cards["nc_card"] = card(sizing["bias"]["nc_diode"])
    return TEMPLATE.read_text().format(
        models=models_path(), section=section, temp=temp, netlist=netlist, vdd=vdd,
        vbus=sizing["vbus"]["volts"], bias=sizing["currents"]["bias"], branch=sizing["currents"]["branch"],
        limit=f"{math.log(sizing['an_cap']['factor']):.4f}", measures=measures(ends, reads), **cards, **STAND_IN, **waves,
    )


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_measures(text, count):
    """The measured values of every write, or BenchError naming what is missing or unreadable."""
    values = {}
    for key, value in re.findall(r"^\s*(bus\d+|gate\d+|frozen\d+|drain\d+|read\d+)\s*=\s*(\S+)", text, re.M):
        if not re.fullmatch(NUMBER, value):
            raise BenchError(f"measure {key} is not a number: {value!r}")
        number = float(value)
        if not math.isfinite(number):
            raise BenchError(f"measure {key} is {value}")
        values[key] = number
    missing = [f"{kind}{index}" for index in range(count) for kind in ("bus", "gate", "frozen", "drain", "read")
               if f"{kind}{index}" not in values]
    if missing:
        raise BenchError(f"ngspice gave no value for {', '.join(missing[:6])}{' and more' if len(missing) > 6 else ''}")
    return values


def figures(written, stand_in, read, full_scale):
    """Read-back figures in % of full scale: each error is read minus what entered the cell."""
    if not (len(written) == len(stand_in) == len(read)) or len(written) < 3:
        raise BenchError("figures need at least three writes, each with its stand-in current and read-back")
    stored = [current - lost for current, lost in zip(written, stand_in)]
    errors = [value - entered for value, entered in zip(read, stored)]
    worst = max(range(len(errors)), key=lambda index: abs(errors[index]))
    count = len(stored)
    mean_x, mean_y = sum(stored) / count, sum(read) / count
    spread = sum((x - mean_x) ** 2 for x in stored)
    if spread == 0:
        raise BenchError("the written currents are all equal, so no slope can be fitted")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(stored, read)) / spread
    offset = mean_y - slope * mean_x
    residual = max(abs(y - (offset + slope * x)) for x, y in zip(stored, read))
    return {
        "readback_error_pct": 100 * abs(errors[worst]) / full_scale,
        "worst_write": worst,
        "gain_error_pct": 100 * (slope - 1),
        "offset_pct": 100 * offset / full_scale,
        "residual_pct": 100 * residual / full_scale,
        "stand_in_pct": 100 * max(abs(lost) for lost in stand_in) / full_scale,
    }


def verdict(result, listed):
    """'pass', 'FAIL', 'miss' (a listed miss, which does not fail the run) or 'FAIL: listed miss now met'.

    A listed corner that meets the limit fails the run too, so that the list of misses stays true.
    """
    met = result["readback_error_pct"] <= LIMIT_PCT and result["meter_check_pct"] <= LIMIT_PCT
    if listed:
        return "FAIL: listed miss now met" if met else "miss"
    return "pass" if met else "FAIL"


def run_ngspice(deck, log):
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=deck.parent)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}; see {log}")
    if re.search(r"^\s*(Error|ERROR)\b", result.stdout + result.stderr, re.M):
        raise BenchError(f"ngspice reported an error; see {log}")
    return result.stdout


def transconductor_check(corner, sizing, gate, drain):
    """Second simulation: the cell's current from a DC point of the bias source and transconductor alone."""
    name, section, vdd, temp = corner
    devices = sizing["devices"]
    kind, w, l, fingers = devices["transconductor"]
    bias = devices["bias_source"]
    text = f"""* transconductor and bias source at the frozen gate voltage
.lib {models_path()} {section}
.temp {temp}
Vdd vdd 0 {vdd}
Ibp bp 0 {sizing['currents']['bias']}
Xbias_diode bp bp vdd vdd {MODELS[bias[0]]} w={bias[1]} l={bias[2]} m={bias[3]}
Xbias d bp vdd vdd {MODELS[bias[0]]} w={bias[1]} l={bias[2]} m={bias[3]}
Xtc d g 0 0 {MODELS[kind]} w={w} l={l} m={fingers}
Vg g 0 {gate}
Vd d 0 {drain}
.control
op
print -i(Vd)
.endc
.end
"""
    return text


def parse_check(text):
    """The current that the transconductor check printed, or BenchError."""
    found = re.search(rf"^\s*-i\(vd\)\s*=\s*(\S+)", text, re.I | re.M)
    if not found:
        raise BenchError("the transconductor check printed no current")
    if not re.fullmatch(NUMBER, found[1]) or not math.isfinite(float(found[1])):
        raise BenchError(f"the transconductor check printed {found[1]!r}, not a current")
    return float(found[1])


def run_corner(corner, netlist, out, sizing, reference):
    folder = out / corner[0]
    folder.mkdir(parents=True, exist_ok=True)
    currents = [factor * reference for factor in PATTERN]
    deck = folder / "readback.sp"
    deck.write_text(deck_text(netlist, corner, sizing, [WARM_UP * reference] + currents))
    values = parse_measures(run_ngspice(deck, folder / "readback.log"), len(currents) + 1)
    vbus = sizing["vbus"]["volts"]
    judged = range(1, len(currents) + 1)
    stand_in = [STAND_IN["gcg"] * (values[f"bus{index}"] - vbus) for index in judged]
    # the meter's current flows out of the bus into the meter source, so a sinking cell reads negative
    read = [-values[f"read{index}"] for index in judged]
    result = figures(currents, stand_in, read, 2 * reference)
    result["gate_step_mv"] = max(abs(values[f"frozen{index}"] - values[f"gate{index}"]) for index in judged) * 1e3

    # cross-check the meter at the largest positive write against a DC point of the transconductor
    index = currents.index(max(currents)) + 1
    check = folder / "transconductor.sp"
    check.write_text(transconductor_check(corner, sizing, values[f"frozen{index}"], values[f"drain{index}"]))
    text = run_ngspice(check, folder / "transconductor.log")
    # the DC point sinks I_TC - I_B from the drain source, the same sense as the read-back
    result["meter_check_pct"] = 100 * abs(parse_check(text) - read[index - 1]) / (2 * reference)
    result["read"] = read
    result["stored"] = [current - lost for current, lost in zip(currents, stand_in)]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(ROOT / "build" / "sky130" / "memory_cell.spice"))
    parser.add_argument("--out", default=str(ROOT / "build" / "readback"))
    parser.add_argument("--corner", action="append", help="run only these corners")
    parser.add_argument("--report", help="also write the results as an RST table to this file")
    parser.add_argument("--jobs", type=int, default=2, help="corners run at once, one ngspice thread each")
    parser.add_argument("--miss", action="append", default=[], help="a corner listed as a known miss: reported, not failed")
    args = parser.parse_args(argv)

    netlist = Path(args.netlist)
    if not netlist.is_file():
        print(f"readback: netlist {netlist} is missing; run make first", file=sys.stderr)
        return 2
    sizing = load_sizing()
    reference = sizing["currents"]["reference"]
    unknown = [name for name in args.miss if name not in {corner[0] for corner in CORNERS}]
    if unknown:
        print(f"readback: no corner named {', '.join(unknown)}", file=sys.stderr)
        return 2
    chosen = [corner for corner in CORNERS if not args.corner or corner[0] in args.corner]
    if not chosen:
        print(f"readback: no corner named {', '.join(args.corner)}", file=sys.stderr)
        return 2
    failed = False
    rows = []
    out = Path(args.out).resolve()
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        runs = [pool.submit(run_corner, corner, netlist.resolve(), out, sizing, reference) for corner in chosen]
    for corner, run in zip(chosen, runs):
        try:
            result = run.result()
        except BenchError as error:
            print(f"{corner[0]}: FAIL {error}")
            failed = True
            continue
        judged = verdict(result, corner[0] in args.miss)
        failed |= judged.startswith("FAIL")
        rows.append((corner, judged, result))
        print(f"{corner[0]}: {judged} readback_error_pct = {result['readback_error_pct']:.3f} "
              f"gain_error_pct = {result['gain_error_pct']:.3f} offset_pct = {result['offset_pct']:.3f} "
              f"residual_pct = {result['residual_pct']:.3f} stand_in_pct = {result['stand_in_pct']:.3f} "
              f"gate_step_mv = {result['gate_step_mv']:.2f} meter_check_pct = {result['meter_check_pct']:.3f}")
    if args.report:
        write_report(Path(args.report), rows, chosen, netlist)
    return 1 if failed else 0


def run_name():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT).stdout.strip()
        # the reports themselves live in doc/, so changes there say nothing about the design that ran
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc"],
                               capture_output=True, text=True, cwd=ROOT).stdout.strip()
    except OSError:
        commit, dirty = "", ""
    when = subprocess.run(["date", "-u", "+%Y-%m-%d"], capture_output=True, text=True).stdout.strip()
    tree = f"commit {commit}{' with uncommitted changes' if dirty else ''}" if commit else "a tree outside git"
    return f"``benches/memory_cell_readback.py --report``, run on {when} on {tree}"


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def write_report(path, rows, chosen, netlist):
    columns = ["corner", "verdict", "read-back error", "gain error", "constant", "residual", "stand-in static", "gate step", "meter check"]
    lines = [
        ".. Written by benches/memory_cell_readback.py --report; do not edit.",
        "",
        f"Run: {run_name()}, on the netlist ``{shown(netlist)}``.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - " + "\n     - ".join(columns),
    ]
    for corner, verdict, result in rows:
        name, section, vdd, temp = corner
        cells = [
            f"{name} ({section}, {vdd} V, {temp} C)", verdict,
            f"{result['readback_error_pct']:.2f} %", f"{result['gain_error_pct']:+.3f} %", f"{result['offset_pct']:+.2f} %",
            f"{result['residual_pct']:.2f} %", f"{result['stand_in_pct']:.2f} %", f"{result['gate_step_mv']:.2f} mV",
            f"{result['meter_check_pct']:.3f} %",
        ]
        lines.append("   * - " + "\n     - ".join(cells))
    missing = [corner[0] for corner in chosen if corner[0] not in {row[0][0] for row in rows}]
    if missing:
        lines += ["", f"No figures for {', '.join(missing)}: the run failed there (see the bench's output)."]
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(main())
