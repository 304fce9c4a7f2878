#!/usr/bin/env python3
"""Write, hold and read back currents in one memory cell at the signoff corner that runs this command."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(Path(__file__).resolve().parent))

from memory_cell_op import KITS, STAND_IN, device_card  # noqa: E402
TEMPLATE = Path(__file__).with_suffix(".sp")

STATE_NS = 12.5
METER_LIMIT_PCT = 1.0

# written currents in units of R, in an order with large steps between neighbours; the first write
# only takes the cell away from its DC operating point and is not judged
WARM_UP = 0.0
PATTERN = [-2.0, 2.0, -1.0, 1.0, 0.0, 1.5, -1.5, 0.5, -0.5]

# what signoff sets for a command bench; SIGNOFF_SEED is empty at a corner without mismatch
ENVIRONMENT = ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_SEED",
               "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
STEP = re.compile(r"(\d+\.?\d*|\.\d+)([fpn])s?")
SCALE = {"f": 1e-3, "p": 1.0, "n": 1e3}

# lines that void a run even when ngspice exits with 0
FAILURES = re.compile(r"^\s*(error|fatal)\b|simulation interrupted|no such vector|timestep too small|aborted", re.I | re.M)


class BenchError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    seed: str
    header: Path
    netlist: Path
    folder: Path


def corner_from(environment):
    """The corner that signoff runs, from its variables, or BenchError naming what is missing."""
    missing = [name for name in ENVIRONMENT if name not in environment]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; signoff runs this bench")
    values = {}
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        text = environment[name]
        if not re.fullmatch(NUMBER, text.strip()) or not math.isfinite(float(text)):
            raise BenchError(f"{name} is {text!r}, not a number")
        values[name] = float(text)
    header, netlist, folder = (Path(environment[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    if not folder.is_dir():
        raise BenchError(f"run folder {folder} is missing")
    return Corner(environment["SIGNOFF_CORNER"], environment["SIGNOFF_PROCESS"], values["SIGNOFF_VDD"],
                  values["SIGNOFF_TEMP"], environment["SIGNOFF_SEED"], header, netlist, folder)


def step_ps(text):
    """The transient step limit in ps, from an ngspice value such as 50p."""
    found = STEP.fullmatch(text.strip().lower())
    if not found or float(found[1]) <= 0:
        raise BenchError(f"step limit {text!r} is not a time such as 50p")
    return float(found[1]) * SCALE[found[2]]


def pwl(points):
    return " ".join(f"{time:.4f}n {value:.6g}" for time, value in points)


def schedule(currents, vdd):
    """Switch and source waveforms for write, hold and read states of 12.5 ns, three states a current.

    The freeze is made 0.4 ns before the write state ends. The terminal moves make-before-break (hold
    closes before bus opens), because a floating terminal would move the drain and couple into the gate.
    """
    freeze, busside, hold = [(0, 0)], [(0, 0)], [(0, vdd)]
    source, meter = [], []
    reads, ends = [], []
    for index, current in enumerate(currents):
        t0 = 3 * STATE_NS * index
        freeze += [(t0 + 0.1, 0), (t0 + 0.2, vdd), (t0 + 12.1, vdd), (t0 + 12.2, 0)]
        busside += [(t0 + 12.6, 0), (t0 + 12.7, vdd), (t0 + 24.9, vdd), (t0 + 25.0, 0)]
        hold += [(t0 + 12.4, vdd), (t0 + 12.5, 0), (t0 + 25.1, 0), (t0 + 25.2, vdd)]
        source += [(t0, 0), (t0 + 0.1, current), (t0 + 12.4, current), (t0 + 12.5, 0)]
        meter += [(t0, 1.8), (t0 + 0.05, 0), (t0 + 12.4, 0), (t0 + 12.45, 1.8)]
        ends.append(t0 + 11.9)
        reads.append((t0 + 36.4, t0 + 37.4))
    stop = 3 * STATE_NS * len(currents)
    return {
        "freeze": pwl(freeze), "busside": pwl(busside), "hold": pwl(hold),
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


def card(device, kit="sky130"):
    return device_card(kit, *device)


def deck_text(corner, sizing, currents, step, kit="sky130"):
    waves, ends, reads = schedule(currents, corner.vdd)
    devices = sizing["devices"]
    cards = {f"{key}_card": card(devices[name], kit) for key, name in (
        ("bias", "bias_source"), ("source", "branch_source"), ("sink", "branch_sink"),
        ("cascode_p", "branch_cascode_p"), ("cascode_n", "branch_cascode"),
        ("cascode_diode", "cascode_diode"), ("cascode_bias", "cascode_bias"))}
    cards["nc_card"] = card(sizing["bias"]["nc_diode"], kit)
    return TEMPLATE.read_text().format(
        header=corner.header, netlist=corner.netlist, step=step,
        vbus=sizing["vbus"]["volts"], bias=sizing["currents"]["bias"], branch=sizing["currents"]["branch"],
        ap_limit=f"{math.log(STAND_IN['ap_factor']):.4f}", an_limit=f"{math.log(sizing['an_cap']['factor']):.4f}", measures=measures(ends, reads), **cards, **STAND_IN, **waves,
    )


def meter_check_deck(corner, sizing, gate, drain, kit="sky130"):
    """Second simulation: the cell's current from a DC point of the bias source and transconductor alone."""
    devices = sizing["devices"]
    return f"""* transconductor and bias source at the frozen gate voltage
.include {corner.header}
Vdd vdd 0 {{vdd}}
Ibp bp 0 {sizing['currents']['bias']}
Xbias_diode bp bp vdd vdd {card(devices['bias_source'], kit)}
Xbias d bp vdd vdd {card(devices['bias_source'], kit)}
Xtc d g 0 0 {card(devices['transconductor'], kit)}
Vg g 0 {gate}
Vd d 0 {drain}
.control
set num_threads=1
op
print -i(Vd)
.endc
.end
"""


def logical_lines(text):
    """Element and dot lines of a netlist, continuations joined, comments and control blocks left out."""
    lines, control = [], False
    for line in text.splitlines():
        keyword = line.strip().lower()
        if keyword.startswith(".control"):
            control = True
        elif keyword.startswith(".endc"):
            control = False
        elif control or not keyword or keyword.startswith("*"):
            continue
        elif line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def split_subcircuits(text):
    """Top-level lines of a netlist and the bodies of its subcircuits, by lower-case name."""
    top, bodies, current = [], {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = bodies.setdefault(words[1].lower(), [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            current.append(line)
        else:
            top.append(line)
    return top, bodies


def is_transistor(model):
    return re.search(r"fet|nmos|pmos", model, re.I) is not None


def count_transistors(lines, bodies, depth=0):
    if depth > 20:
        raise BenchError("subcircuits nest more than 20 deep; the netlist calls itself")
    count = 0
    for line in lines:
        letter = line[0].lower()
        if letter == "m":
            count += 1
        elif letter == "x":
            words = [word for word in line.split() if "=" not in word]
            model = words[-1].lower()
            if model in bodies:
                count += count_transistors(bodies[model], bodies, depth + 1)
            elif is_transistor(model):
                count += 1
    return count


def transistors(deck, netlist):
    """Transistor instances that ngspice simulates: the deck's own and those of the cells it instantiates."""
    _, bodies = split_subcircuits(netlist)
    top, own = split_subcircuits(deck)
    return count_transistors(top, {**bodies, **own})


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


def parse_usage(text):
    """The transient analysis's time as ngspice reports it (elapsed seconds) and its time points, from 'rusage all'."""
    found = {}
    for key, pattern in (("tran_s", r"Transient analysis time"), ("timepoints", r"Transient timepoints")):
        values = re.findall(rf"^{pattern}\s*=\s*(\S+)", text, re.M)
        if not values:
            raise BenchError(f"ngspice printed no '{pattern}'")
        if not re.fullmatch(NUMBER, values[-1]) or not math.isfinite(float(values[-1])):
            raise BenchError(f"ngspice printed {values[-1]!r} as '{pattern}'")
        found[key] = float(values[-1])
    return found


def parse_check(text):
    """The current that the meter check printed, or BenchError."""
    found = re.search(r"^\s*-i\(vd\)\s*=\s*(\S+)", text, re.I | re.M)
    if not found:
        raise BenchError("the meter check printed no current")
    if not re.fullmatch(NUMBER, found[1]) or not math.isfinite(float(found[1])):
        raise BenchError(f"the meter check printed {found[1]!r}, not a current")
    return float(found[1])


def stand_in_share(bus, vbus, conductance):
    """Current that the stand-in's bus conductance takes from the bus, in the sense of the written current."""
    return conductance * (bus - vbus)


def meter_reading(meter):
    """The cell's current in the sense of the written current, from the meter source's current.

    The meter's current flows out of the bus into the meter source, so a sinking cell reads negative.
    """
    return -meter


def figures(written, stand_in, read, full_scale):
    """Read-back figures in % of full scale, judged against the written current."""
    if not (len(written) == len(stand_in) == len(read)) or len(written) < 3:
        raise BenchError("figures need at least three writes, each with its stand-in current and read-back")
    if not all(math.isfinite(value) for value in [*written, *stand_in, *read, full_scale]) or full_scale <= 0:
        raise BenchError("figures need finite currents and a positive full scale")
    entered = [current - lost for current, lost in zip(written, stand_in)]
    count = len(written)
    mean_x, mean_y = sum(written) / count, sum(read) / count
    spread = sum((x - mean_x) ** 2 for x in written)
    if spread == 0:
        raise BenchError("the written currents are all equal, so no slope can be fitted")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(written, read)) / spread
    offset = mean_y - slope * mean_x
    residual = max(abs(y - (offset + slope * x)) for x, y in zip(written, read))
    return {
        "readback_error_pct": 100 * max(abs(y - x) for x, y in zip(written, read)) / full_scale,
        "cell_error_pct": 100 * max(abs(y - x) for x, y in zip(entered, read)) / full_scale,
        "stand_in_pct": 100 * max(abs(lost) for lost in stand_in) / full_scale,
        "gain_error_pct": 100 * (slope - 1),
        "offset_pct": 100 * offset / full_scale,
        "residual_pct": 100 * residual / full_scale,
    }


def run_ngspice(deck, log):
    """ngspice's output and the CPU seconds that its process used, or BenchError."""
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=deck.parent)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}; see {log}")
    if FAILURES.search(result.stdout + result.stderr):
        raise BenchError(f"ngspice reported an error; see {log}")
    return result.stdout, (used.ru_utime + used.ru_stime) - (started.ru_utime + started.ru_stime)


def readback(corner, sizing, step, kit="sky130"):
    """Every printed figure of one corner's run."""
    reference = sizing["currents"]["reference"]
    full_scale = 2 * reference
    currents = [factor * reference for factor in PATTERN]
    deck = corner.folder / "readback.sp"
    text = deck_text(corner, sizing, [WARM_UP * reference] + currents, step, kit)
    deck.write_text(text)
    output, cpu = run_ngspice(deck, corner.folder / "readback.log")
    values = parse_measures(output, len(currents) + 1)
    usage = parse_usage(output)

    judged = range(1, len(currents) + 1)
    vbus = sizing["vbus"]["volts"]
    stand_in = [stand_in_share(values[f"bus{index}"], vbus, STAND_IN["gcg"]) for index in judged]
    read = [meter_reading(values[f"read{index}"]) for index in judged]
    result = figures(currents, stand_in, read, full_scale)
    result["gate_step_mv"] = max(abs(values[f"frozen{index}"] - values[f"gate{index}"]) for index in judged) * 1e3

    # meter check at the largest positive write; the DC point sinks I_TC - I_B from the drain source,
    # the same sense as the read-back
    largest = currents.index(max(currents))
    check = corner.folder / "meter_check.sp"
    check.write_text(meter_check_deck(corner, sizing, values[f"frozen{largest + 1}"], values[f"drain{largest + 1}"], kit))
    check_output, check_cpu = run_ngspice(check, corner.folder / "meter_check.log")
    result["meter_check_pct"] = 100 * abs(parse_check(check_output) - read[largest]) / full_scale

    # cost: the process's CPU time; ngspice's own analysis time is elapsed time, which grows when other
    # runs share the core, so it is printed for the record only
    sim_ns = 3 * STATE_NS * (len(currents) + 1)
    count = transistors(text, corner.netlist.read_text())
    if count == 0:
        raise BenchError(f"no transistors in {corner.netlist}")
    result.update({
        "step_ps": step_ps(step), "sim_ns": sim_ns, "transistors": count, "timepoints": usage["timepoints"],
        "cpu_s": cpu, "tran_s": usage["tran_s"], "check_cpu_s": check_cpu,
        "cpu_ms_per_ns_per_transistor": 1e3 * cpu / sim_ns / count,
    })
    return result


def main(argv=None, environment=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step", required=True, help="transient step limit, for example 50p")
    parser.add_argument("--kit", default="sky130", choices=sorted(KITS), help="the kit of the netlist and sizing file")
    args = parser.parse_args(argv)
    try:
        step_ps(args.step)
        corner = corner_from(os.environ if environment is None else environment)
        result = readback(corner, load_sizing(args.kit), args.step, args.kit)
    except BenchError as error:
        print(f"readback: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    # a meter that disagrees with the DC point voids every figure of the run
    if result["meter_check_pct"] > METER_LIMIT_PCT:
        print(f"readback: the meter disagrees with the DC point of the transconductor by more than "
              f"{METER_LIMIT_PCT:g} % of 2R", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
