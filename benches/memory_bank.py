#!/usr/bin/env python3
"""The memory_cell bench: write, park and read back sixteen currents in the memory bank at one signoff corner."""

import argparse
import cmath
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(Path(__file__).resolve().parent))

from memory_cell_op import KITS  # noqa: E402
from memory_cell_readback import (  # noqa: E402
    NUMBER, BenchError, card, corner_from, count_transistors, parse_check, parse_usage, pwl,
    run_ngspice, split_subcircuits, step_ps,
)

PATTERN_DECK = Path(__file__).with_name("memory_bank.sp")
LOOP_DECK = Path(__file__).with_name("memory_bank_loop.sp")

STATE_NS = 12.5
EDGE_NS = 0.1
UNFREEZE_NS = 0.5          # after the state starts
FREEZE_NS = 12.0           # the write window ends 0.5 ns before the state does
SLOW_STATES = 3
# the value a write leaves is read off the gate after the freeze edge and before the terminal moves,
# because a current still flowing at the freeze drops across the storage node's series resistor
SETTLED_NS = 0.35
CBUS = "100f"              # the reference and the input on the bus, as in the tile
IBIAS = 5e-6
METER_LIMIT_PCT = 1.0
CELLS = (1, 2, 3, 4)
COMPARED = {1: "a", 3: "b"}   # the cells that a comparator block judges in the state after their write
SWITCHES = [("freeze", "f_n"), ("to_bus", "b_n"), ("to_hold", "h_n"), ("to_cmp", "c_n")]

# currents in units of R, cells 1 to 4 in each group, written in the order of a conversion. Cell 4 goes
# from +2R to -2R in the second group while cells 1 to 3 are parked, and from -2R to +2R in the first.
WARM_UP = [2.0, -2.0, 2.0, -2.0]
GROUPS = [
    [-14 / 15, -26 / 15, 18 / 15, 2.0],
    [14 / 15, 26 / 15, -18 / 15, -2.0],
    [22 / 15, -10 / 15, 6 / 15, -2 / 15],
    [-22 / 15, 10 / 15, -6 / 15, 2 / 15],
]
# (group, cell) of the writes repeated over three states for the settling figure: the largest steps
SLOW = [(1, 4), (0, 4), (1, 2), (1, 3)]


@dataclass
class State:
    written: int = 0
    first: bool = False      # the first state of a write window
    window: int = 1          # states in the write window, on its first state
    read: int = 0
    meter: bool = False
    current: float = 0.0     # in units of R
    places: dict = field(default_factory=dict)


@dataclass
class Plan:
    states: list
    writes: list             # (state index, cell, current in R) of every judged write
    slow: list               # (state index, cell, current in R, index of the judged write it repeats)
    reads: dict              # judged write index: state index of its read
    parked: dict             # judged write index: (first parked state, last parked state)
    tare: int


def plan():
    """The state sequence: warm-up writes, a meter tare, four groups of writes and reads, slow writes."""
    states, writes, slow, reads, parked = [], [], [], {}, {}
    place = {cell: "hold" for cell in CELLS}
    leaving = set()

    def add(state):
        state.places = dict(place)
        states.append(state)
        # a cell on its comparator block's input stays there for one state
        for cell in leaving:
            place[cell] = "hold"
        leaving.clear()
        return len(states) - 1

    def write(cell, current, window=1):
        place.update({other: "hold" for other, where in place.items() if where == "bus"})
        place[cell] = "bus"
        index = add(State(written=cell, first=True, window=window, current=current))
        for _ in range(window - 1):
            add(State(written=cell, current=current))
        if cell in COMPARED:
            place[cell] = "cmp"
            leaving.add(cell)
        else:
            place[cell] = "hold"
        return index

    for cell, current in zip(CELLS, WARM_UP):
        write(cell, current)
    tare = add(State(meter=True))

    for group in GROUPS:
        start = len(writes)
        for cell, current in zip(CELLS, group):
            writes.append((write(cell, current), cell, current))
        for offset, cell in enumerate(CELLS):
            place[cell] = "bus"
            index = add(State(read=cell, meter=True))
            place[cell] = "hold"
            judged = start + offset
            reads[judged] = index
            parked[judged] = (writes[judged][0] + 1, index - 1)

    for group, cell in SLOW:
        judged = 4 * group + CELLS.index(cell)
        slow.append((write(cell, writes[judged][2], SLOW_STATES), cell, writes[judged][2], judged))
    add(State())
    return Plan(states, writes, slow, reads, parked, tare)


def level_waves(states, vdd):
    """PWL text of every control port and of the input current and meter, from the state sequence.

    A terminal switch that closes at a state's start has closed 0.1 ns before it, and the one that opens
    starts to open 0.1 ns after it, so that no terminal floats. The written cell is released 0.5 ns after the state starts and frozen 0.5 ns before
    its window ends; the input current changes only while no cell is released.
    """
    first = states[0]
    initial = {}
    for cell in CELLS:
        initial[f"freeze_{cell}"] = 0.0 if first.written == cell else vdd
        for control, target in (("to_bus", "bus"), ("to_hold", "hold"), ("to_cmp", "cmp")):
            initial[f"{control}_{cell}"] = vdd if first.places[cell] == target else 0.0
    waves = {name: [(0.0, value)] for name, value in initial.items()}
    source, meter = [(0.0, first.current if first.written else 0.0)], [(0.0, 0.0)]

    def edge(points, time, value):
        if points[-1][1] != value:
            if time <= points[-1][0]:
                raise BenchError(f"two edges of one wave at {time:.2f} ns")
            points += [(time, points[-1][1]), (time + EDGE_NS, value)]

    for index, state in enumerate(states):
        start = index * STATE_NS
        following = states[index + 1] if index + 1 < len(states) else None
        for cell in CELLS:
            where = state.places[cell]
            for control, target in (("to_bus", "bus"), ("to_hold", "hold"), ("to_cmp", "cmp")):
                on = where == target
                edge(waves[f"{control}_{cell}"], start - 0.2 if on else start + 0.1, vdd if on else 0.0)
        if state.first:
            edge(waves[f"freeze_{state.written}"], start + UNFREEZE_NS, 0.0)
            edge(source, start, state.current)
        if state.written and not (following and following.written == state.written and not following.first):
            edge(waves[f"freeze_{state.written}"], start + FREEZE_NS - EDGE_NS, vdd)
            edge(source, start + STATE_NS - 0.3, 0.0)
        edge(meter, start + 0.3 if state.meter else start - 0.3, 1.8 if state.meter else 0.0)

    return {name: pwl(points) for name, points in waves.items()}, pwl(source), pwl(meter)


def window_end(plan_, index):
    """Time of the freeze edge that closes the write started in state index (ns)."""
    return (index + plan_.states[index].window - 1) * STATE_NS + FREEZE_NS - EDGE_NS


def measures(plan_, gate, sense):
    """Measure lines; gate(cell) is the node of that cell's storage gate, sense(cell) its ammeter."""
    lines = []
    for number, (index, cell, _) in enumerate(plan_.writes):
        end = window_end(plan_, index)
        first, last = plan_.parked[number]
        read = plan_.reads[number] * STATE_NS
        lines += [
            f"meas tran end{number} find v({gate(cell)}) at={end + SETTLED_NS:.4f}n",
            f"meas tran parked{number} find v({gate(cell)}) at={first * STATE_NS + 0.4:.4f}n",
            f"meas tran kept{number} find v({gate(cell)}) at={(last + 1) * STATE_NS - 0.3:.4f}n",
            f"meas tran frozen{number} find v({gate(cell)}) at={read + 8:.4f}n",
            f"meas tran read{number} avg {sense(cell)} from={read + 8:.4f}n to={read + 12.2:.4f}n",
        ]
    for number, (index, cell, _, _) in enumerate(plan_.slow):
        lines.append(f"meas tran slow{number} find v({gate(cell)}) at={window_end(plan_, index) + SETTLED_NS:.4f}n")
    tare = plan_.tare * STATE_NS
    stop = len(plan_.states) * STATE_NS
    lines += [
        f"meas tran stage avg i(Vmeter) from={tare + 8:.4f}n to={tare + 12.2:.4f}n",
        *[f"meas tran tare{cell} avg {sense(cell)} from={tare + 8:.4f}n to={tare + 12.2:.4f}n" for cell in CELLS],
        f"meas tran bp find v(xdut.bp) at={tare + 10:.4f}n",
        f"meas tran supply avg i(Vdd) from=0 to={stop:.4f}n",
        f"meas tran vbus_pin avg i(Vvbus) from=0 to={stop:.4f}n",
    ]
    return "\n".join(lines)


# netlists: the schematic nests each cell in a subcircuit, the extracted bank is flat

def models(kit, polarity):
    """Lower-case model names of the kit's transistors of one polarity (nmos or pmos)."""
    if kit not in KITS:
        raise BenchError(f"unknown kit {kit}; known: {', '.join(sorted(KITS))}")
    return {model.lower() for kind, model in KITS[kit]["cards"].items() if kind.startswith(polarity)}


def is_model(line, names):
    """Whether a device line names one of these models."""
    return any(word.lower() in names for word in line.split()[1:] if "=" not in word)


def bank_body(text):
    _, bodies = split_subcircuits(text)
    if "memory_bank" not in bodies:
        raise BenchError("the netlist has no memory_bank subcircuit")
    return bodies


def cell_node(text, cell, net):
    """The name under Xdut of a cell's inner net, in the nested schematic or the flat extraction."""
    bodies = bank_body(text)
    if any(line.split()[0].lower() == f"xcell_{cell}" for line in bodies["memory_bank"]):
        return f"xdut.xcell_{cell}.{net}"
    words = {word.lower() for line in bodies["memory_bank"] for word in line.split() if "=" not in word}
    for name in (f"xcell_{cell}_{net}", f"cell_{cell}_{net}", f"xcell_{cell}/{net}", f"cell_{cell}/{net}"):
        if name in words:
            return f"xdut.{name}"
    raise BenchError(f"no net {net} of cell {cell} in the memory_bank netlist")


def rewired(text, cell, add, gate_to=None, kit="sky130"):
    """The netlist with lines added beside one cell's storage gate, and its transconductor's gate moved.

    Lines in add name the gate node as {g}. In the nested schematic the cell gets a subcircuit of its own.
    """
    node = cell_node(text, cell, "g").split(".")[-1]
    nmos = models(kit, "nmos")
    lines = text.splitlines()
    if "." not in cell_node(text, cell, "g")[5:]:
        # flat: edit the memory_bank body itself
        out, inside, moved = [], False, 0
        for line in lines:
            words = line.split()
            if words and words[0].lower() == ".subckt" and words[1].lower() == "memory_bank":
                inside = True
            elif inside and words and words[0].lower() == ".ends":
                out += [entry.format(g=node) for entry in add]
                inside = False
            elif inside and gate_to and words and words[0][0] in "xXmM" and len(words) > 2 and words[2].lower() == node \
                    and is_model(line, nmos):
                words[2] = gate_to
                line = " ".join(words)
                moved += 1
            out.append(line)
        if gate_to and moved != 1:
            raise BenchError(f"found {moved} transistors with their gate on {node}, not one")
        return "\n".join(out) + "\n"

    # nested: copy memory_cell for this cell
    _, bodies = split_subcircuits(text)
    if "memory_cell" not in bodies:
        raise BenchError("the netlist has no memory_cell subcircuit")
    header = next(line for line in lines if line.lower().startswith(".subckt memory_cell ")).split()
    copy = [".subckt memory_cell_" + str(cell) + " " + " ".join(header[2:])]
    moved = 0
    for line in bodies["memory_cell"]:
        words = line.split()
        if gate_to and words[0].lower() == "xtransconductor":
            words[2] = gate_to
            moved += 1
        copy.append(" ".join(words))
    if gate_to and moved != 1:
        raise BenchError("the memory_cell subcircuit has no transconductor")
    copy += [entry.format(g="g") for entry in add] + [f".ends memory_cell_{cell}"]
    out = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == f"xcell_{cell}":
            words[-1] = f"memory_cell_{cell}"
            line = " ".join(words)
        out.append(line)
    return "\n".join(out + copy) + "\n"


def sensed(text, kit="sky130"):
    """The netlist with a 0 V source in series with each cell's bus terminal, the bench's ammeter of a read.

    The stage's input device shares the bus with the meter source, so the meter source's own current also
    carries whatever the stage takes; the cell's terminal current is read where it enters the cell.
    """
    bodies = bank_body(text)
    pmos = models(kit, "pmos")
    lines = text.splitlines()
    if any(line.split()[0].lower() == "xcell_1" for line in bodies["memory_bank"]):
        out = []
        for line in lines:
            words = line.split()
            if words and words[0].lower() == "xbus_switch" and len(words) > 3 and words[3].lower() == "bus":
                words[3] = "bus_sense"
                line = " ".join(words) + "\nVsense bus_sense bus 0"
            out.append(line)
        if sum("Vsense bus_sense bus 0" in line for line in out) != 1:
            raise BenchError("the memory_cell subcircuit has no bus switch on its bus port")
        return "\n".join(out) + "\n"

    out, inside, found = [], False, {}
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() == "memory_bank":
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0][0] in "xXmM" and len(words) > 4 and is_model(line, pmos):
            nets = [word.lower() for word in words[1:4]]
            for cell in CELLS:
                if nets[1] == f"b_n_{cell}" and "bus" in (nets[0], nets[2]):
                    position = 1 if nets[0] == "bus" else 3
                    words[position] = f"bus_sense_{cell}"
                    found[cell] = found.get(cell, 0) + 1
                    line = " ".join(words) + f"\nVsense_{cell} bus_sense_{cell} bus 0"
        out.append(line)
    if sorted(found) != list(CELLS) or any(count != 1 for count in found.values()):
        raise BenchError(f"found bus switches {found} in the flat memory_bank, not one for each cell")
    return "\n".join(out) + "\n"


def sense_current(text, cell):
    """The ammeter of a cell's bus terminal, as a meas expression."""
    if "." in cell_node(text, cell, "g")[5:]:
        return f"i(v.xdut.xcell_{cell}.vsense)"
    return f"i(v.xdut.vsense_{cell})"


# figures

def lsb(reference):
    """The 8-bit LSB of the ADC, 4R / 256."""
    return 4 * reference / 256


def fit(xs, ys):
    """Slope and offset of the least-squares line through the points."""
    count = len(xs)
    if count < 3 or count != len(ys):
        raise BenchError("a line needs at least three points, one y for each x")
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread <= 1e-18 * sum(x * x for x in xs) or not math.isfinite(spread):
        raise BenchError("the written currents are all equal, so no slope can be fitted")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def transconductance(gates, currents, at):
    """dI/dV of the stored value at gate voltage at, from a parabola through (gate, current) points."""
    if len({round(gate, 9) for gate in gates}) < 3:
        raise BenchError("the transconductance needs writes at three or more distinct gate voltages")
    centre = sum(gates) / len(gates)
    xs = [gate - centre for gate in gates]
    # least squares for c0 + c1 x + c2 x^2
    sums = [sum(x ** power for x in xs) for power in range(5)]
    rhs = [sum(y * x ** power for x, y in zip(xs, currents)) for power in range(3)]
    matrix = [[sums[row + column] for column in range(3)] for row in range(3)]
    try:
        c0, c1, c2 = solve3(matrix, rhs)
    except ZeroDivisionError:
        raise BenchError("the gate voltages of the writes are too close together to give a transconductance") from None
    return c1 + 2 * c2 * (at - centre)


def solve3(matrix, rhs):
    rows = [list(row) + [value] for row, value in zip(matrix, rhs)]
    for column in range(3):
        pivot = max(range(column, 3), key=lambda row: abs(rows[row][column]))
        rows[column], rows[pivot] = rows[pivot], rows[column]
        if abs(rows[column][column]) < 1e-300:
            raise ZeroDivisionError
        for row in range(3):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[index][3] / rows[index][index] for index in range(3)]


def meter_reading(meter, tare):
    """The read cell's current in the sense of the written current.

    The meter's current flows out of the bus into the meter source, so a cell that sinks from the bus
    reads negative; the tare is what the same ammeter shows with no cell on the bus.
    """
    return -(meter - tare)


def copy_figures(written, read, reference):
    """Gain, bow and offset of the copy, from a straight line of read against written current."""
    if not all(math.isfinite(value) for value in [*written, *read]) or reference <= 0:
        raise BenchError("copy figures need finite currents and a positive reference")
    slope, offset = fit(written, read)
    bow = max(abs(y - (offset + slope * x)) for x, y in zip(written, read))
    return {
        "copy_gain_error_pct": 100 * (slope - 1),
        "copy_bow_lsb": bow / lsb(reference),
        "copy_offset_pct_of_threshold": 100 * offset / (reference / 2),
        "copy_error_lsb": max(abs(y - x) for x, y in zip(written, read)) / lsb(reference),
    }


def drift_figures(values, plan_, written, reference):
    """Settling and hold drift in LSB, each the largest gate difference times the local transconductance."""
    ends = [needed(values, f"end{number}") for number in range(len(plan_.writes))]
    step = lsb(reference)
    settling = [abs(transconductance(ends, written, needed(values, f"slow{number}"))
                    * (ends[judged] - needed(values, f"slow{number}"))) / step
                for number, (_, _, _, judged) in enumerate(plan_.slow)]
    drift = [abs(transconductance(ends, written, needed(values, f"parked{number}"))
                 * (needed(values, f"kept{number}") - needed(values, f"parked{number}"))) / step
             for number in range(len(plan_.writes))]
    return {"settling_error_lsb": max(settling), "hold_drift_lsb": max(drift)}


def parse_values(text, names):
    """name = number lines that ngspice printed, for every expected name, or BenchError."""
    values = {}
    for key, value in re.findall(r"^\s*([a-z_]+\d*)\s*=\s*(\S+)", text, re.M | re.I):
        key = key.lower()
        if key in names:
            if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
                raise BenchError(f"measure {key} is not a number: {value!r}")
            values[key] = float(value)
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"ngspice gave no value for {', '.join(missing[:6])}{' and more' if len(missing) > 6 else ''}")
    return values


def measure_names(plan_):
    names = [f"{kind}{number}" for number in range(len(plan_.writes)) for kind in ("end", "parked", "kept", "frozen", "read")]
    names += [f"slow{number}" for number in range(len(plan_.slow))]
    return names + ["stage", "bp", "supply", "vbus_pin"] + [f"tare{cell}" for cell in CELLS]


def phase_margin(frequencies, responses):
    """Crossover frequency and phase margin of the loop, from the returned signal of a unit test signal.

    The loop returns -T, so the phase margin is the phase of the returned signal where its magnitude
    crosses 1, and a loop that never falls to 1 or starts below it has no margin to give.
    """
    if len(frequencies) != len(responses) or len(frequencies) < 2:
        raise BenchError("the loop's AC response needs at least two points")
    magnitudes = [abs(value) for value in responses]
    if magnitudes[0] <= 1:
        raise BenchError("the loop gain is below 1 at the lowest frequency")
    for index in range(1, len(frequencies)):
        if magnitudes[index] <= 1 < magnitudes[index - 1]:
            low, high = math.log(magnitudes[index - 1]), math.log(magnitudes[index])
            share = low / (low - high)
            frequency = math.exp(math.log(frequencies[index - 1]) + share * (math.log(frequencies[index]) - math.log(frequencies[index - 1])))
            before, after = cmath.phase(responses[index - 1]), cmath.phase(responses[index])
            turn = (after - before + math.pi) % (2 * math.pi) - math.pi
            return frequency, math.degrees(before + share * turn)
    raise BenchError("the loop gain never falls to 1 in the analysed band")


def margin_from_overshoot(overshoot):
    """Phase margin of a two-pole loop whose closed-loop step overshoots by this fraction."""
    if not 0 < overshoot < 1:
        raise BenchError(f"an overshoot of {overshoot:.4g} gives no two-pole damping")
    damping = -math.log(overshoot) / math.sqrt(math.pi ** 2 + math.log(overshoot) ** 2)
    return math.degrees(math.atan(2 * damping / math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)))


def parse_ac(text):
    """Frequency and complex loop return printed by the AC run's print line, or BenchError."""
    points = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0].isdigit():
            if not all(re.fullmatch(NUMBER, word) for word in words[1:]):
                raise BenchError(f"the AC run printed a row that is not three numbers: {line.strip()!r}")
            frequency, real, imaginary = (float(word) for word in words[1:])
            points.append((frequency, complex(real, imaginary)))
    if not points:
        raise BenchError("the AC run printed no loop response")
    return [point[0] for point in points], [point[1] for point in points]


# runs

def meter_check_deck(corner, sizing, gate, bias, kit="sky130"):
    """Second simulation: the read cell's current from a DC point of its bias source, transconductor and
    bus switch alone, with the switch closed onto the meter's Vbus."""
    devices = sizing["devices"]
    vbus = sizing["vbus"]["volts"]
    return f"""* bias source, transconductor and bus switch at the frozen gate, the switch onto the meter's Vbus
.include {corner.header}
Vdd vdd 0 {{vdd}}
Vbp bp 0 {bias:.6f}
Vg g 0 {gate:.6f}
Vd meter 0 {vbus}
Xbias d bp vdd vdd {card(devices['bias_source'], kit)}
Xtc d g 0 0 {card(devices['transconductor'], kit)}
Xswitch d 0 meter vdd {card(devices['bus_switch'], kit)}
.control
set num_threads=1
op
print -i(Vd)
.endc
.end
"""


def zero_gate_deck(corner, sizing, bias, kit="sky130"):
    """The gate voltage at which the cell's bias source and transconductor cancel, with the drain at Vbus."""
    devices = sizing["devices"]
    return f"""* gate voltage of a cell that holds zero
.include {corner.header}
Vdd vdd 0 {{vdd}}
Vbp bp 0 {bias:.6f}
Vg g 0 0.6
Vd d 0 {sizing['vbus']['volts']}
Xbias d bp vdd vdd {card(devices['bias_source'], kit)}
Xtc d g 0 0 {card(devices['transconductor'], kit)}
.control
set num_threads=1
dc Vg 0.2 1.4 0.5m
meas dc zero_gate when i(Vd)=0
.endc
.end
"""


def load_sizing(kit="sky130"):
    if kit not in KITS:
        raise BenchError(f"unknown kit {kit}; known: {', '.join(sorted(KITS))}")
    path = ROOT / "designs" / "cyclic_adc" / "sizing" / f"{kit}.toml"
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"sizing of {kit} is unreadable: {error}") from None


def control_ports():
    return " ".join(f"{control}_{cell}" for cell in CELLS for control, _ in SWITCHES)


def pattern_deck(corner, sizing, plan_, step, netlist_text, netlist):
    waves, source, meter = level_waves(plan_.states, corner.vdd)
    sources = "\n".join(f"V{name} {name} 0 PWL({text})" for name, text in waves.items())
    body = PATTERN_DECK.read_text().format(
        header=corner.header, netlist=netlist, vbus=sizing["vbus"]["volts"], ibias=IBIAS, cbus=CBUS,
        input=source_scaled(source, sizing["currents"]["reference"]), meter=meter, controls=control_ports(),
        sources=sources, step=step, stop=f"{len(plan_.states) * STATE_NS}n",
        measures=measures(plan_, lambda cell: cell_node(netlist_text, cell, "g"), lambda cell: sense_current(netlist_text, cell)),
    )
    return body


def source_scaled(text, reference):
    words = text.split()
    return " ".join(word if index % 2 == 0 else f"{float(word) * reference:.6g}" for index, word in enumerate(words))


def loop_levels(vdd):
    """Control levels of state 3: cell 3 written, cells 1 and 2 on the bus, cell 4 on the hold line."""
    levels = {}
    for cell in CELLS:
        levels[f"freeze_{cell}"] = 0.0 if cell == 3 else vdd
        levels[f"to_bus_{cell}"] = vdd if cell in (1, 2, 3) else 0.0
        levels[f"to_hold_{cell}"] = vdd if cell == 4 else 0.0
        levels[f"to_cmp_{cell}"] = 0.0
    return levels


def loop_deck(corner, sizing, netlist, analysis, input_text):
    levels = loop_levels(corner.vdd)
    sources = "\n".join(f"V{name} {name} 0 {value}" for name, value in levels.items())
    return LOOP_DECK.read_text().format(
        header=corner.header, netlist=netlist, vbus=sizing["vbus"]["volts"], ibias=IBIAS, cbus=CBUS,
        input=input_text, controls=control_ports(), sources=sources, analysis=analysis)


def held_netlist(text, gates, broken, kit="sky130"):
    """The netlist with cells 1, 2 and 4 held at their gate voltages, and cell 3's loop opened if broken.

    100 Mohm outweighs the off switches' leakage at DC and, on 350 fF, keeps a gate for far longer than a run.
    Cell 3 gets a 1 Mohm holder at the voltage of cell 1. Its 1 uS is nothing against the loop's few hundred
    uS and its pole lies below 1 MHz, but it gives the DC operating point a path to start from, without
    which it can end with the written gate far below ground.
    """
    for cell in (1, 2, 4):
        text = rewired(text, cell, [f"Rheld_{cell} {{g}} held_{cell} 1e8", f"Vheld_{cell} held_{cell} 0 {gates[cell]:.6f}"], kit=kit)
    holder = [f"Rheld_3 {{g}} held_3 1e6", f"Vheld_3 held_3 0 {gates[1]:.6f}"]
    if broken:
        text = rewired(text, 3, holder + ["Lloop {g} loop_gate 1e6", "Cloop loop_gate loop_drive 1", "Vloop loop_drive 0 dc 0 ac 1"],
                       gate_to="loop_gate", kit=kit)
    else:
        text = rewired(text, 3, holder, kit=kit)
    return text


LOOP_POINTS = (-2.0, 0.0, 2.0)    # currents written into cell 3 in the loop runs, in units of R


def loop_figures(corner, sizing, netlist_text, gates, reference, kit="sky130"):
    """Phase margin from AC runs of the opened loop, and from the overshoot of a small step at zero.

    Returns the figures that could be measured and a list of what could not, with the reason.
    """
    folder = corner.folder
    gate = cell_node(netlist_text, 3, "g")
    broken = folder / "loop_netlist.spice"
    broken.write_text(held_netlist(netlist_text, gates, True, kit))
    result, missing, margins, cpu = {}, [], {}, 0.0
    for point in LOOP_POINTS:
        tag = f"{point:+.0f}".replace("+", "p").replace("-", "m")
        ac = folder / f"loop_ac_{tag}.sp"
        ac.write_text(loop_deck(corner, sizing, broken, "\n".join([
            "ac dec 40 1e5 1e10", f"let returned = v({gate})", "print real(returned) imag(returned)"]),
            f"{point * reference:.6g}"))
        try:
            output, used = run_ngspice(ac, folder / f"loop_ac_{tag}.log")
        except BenchError as error:
            cpu = None
            missing.append(f"loop at {point:+.0f}R: {error}")
            continue
        cpu = None if cpu is None else cpu + used
        try:
            margins[point] = phase_margin(*parse_ac(output))
        except BenchError as error:
            missing.append(f"loop at {point:+.0f}R: {error}")

    if len(margins) == len(LOOP_POINTS):
        worst = min(margins, key=lambda point: margins[point][1])
        result.update({"phase_margin_deg": margins[worst][1], "phase_margin_at_r": worst,
                       "crossover_mhz": max(frequency for frequency, _ in margins.values()) / 1e6})
    if 0.0 in margins:
        result["phase_margin_zero_deg"] = margins[0.0][1]

    held = folder / "loop_netlist_closed.spice"
    held.write_text(held_netlist(netlist_text, gates, False, kit))
    step = 0.1 * reference
    tran = folder / "loop_step.sp"
    tran.write_text(loop_deck(corner, sizing, held, "\n".join([
        "tran 5p 40n 0 5p",
        f"meas tran start find v({gate}) at=1.9n",
        f"meas tran final find v({gate}) at=39n",
        f"meas tran peak max v({gate}) from=2n to=39n",
        f"meas tran dip min v({gate}) from=2n to=39n",
    ]), f"PWL(0 0 2n 0 2.05n {step:.6g})"))
    try:
        step_output, used = run_ngspice(tran, folder / "loop_step.log")
    except BenchError as error:
        cpu = None
        missing.append(f"step at zero: {error}")
    else:
        cpu = None if cpu is None else cpu + used
        try:
            values = parse_values(step_output, ["start", "final", "peak", "dip"])
            overshoot = step_overshoot(values["start"], values["final"], values["peak"], values["dip"])
            result["step_overshoot_pct"] = 100 * overshoot
            # no measurable overshoot is taken as 0.01 %, whose two-pole margin is a lower bound
            result["phase_margin_step_deg"] = margin_from_overshoot(max(overshoot, 1e-4))
            if 0.0 in margins:
                result["margin_check_deg"] = margin_difference(margins[0.0][1], result["phase_margin_step_deg"])
        except BenchError as error:
            missing.append(f"step at zero: {error}")
    if cpu is not None:
        result["loop_cpu_s"] = cpu
    else:
        missing.append("loop_cpu_s: a loop run did not finish")
    return result, missing


def margin_difference(ac, step):
    """How far the AC margin and the step's margin lie apart, in degrees."""
    if not (math.isfinite(ac) and math.isfinite(step)):
        raise BenchError("a phase margin is not a number")
    return abs(ac - step)


def supply_figures(supply, vbus_pin):
    """The bank's current in uA from the averages of i(Vdd) and i(Vvbus).

    A source that delivers current reads negative in ngspice, so what the bank draws from vdd is -i(Vdd)
    and what flows into its vbus pin is -i(Vvbus).
    """
    if not (math.isfinite(supply) and math.isfinite(vbus_pin)):
        raise BenchError("a supply current is not a number")
    return {"idd_ua": 1e6 * (-supply - vbus_pin), "vbus_pin_ua": -1e6 * vbus_pin}


def step_overshoot(start, final, peak, dip):
    """Overshoot of a step response as a fraction of the step, in either direction."""
    rise = final - start
    if abs(rise) < 1e-6:
        raise BenchError("the gate did not move on the step")
    return (peak - final) / rise if rise > 0 else (final - dip) / -rise


# the order in which the figures are printed
ORDER = [
    "copy_gain_error_pct", "copy_bow_lsb", "copy_offset_pct_of_threshold", "copy_error_lsb", "settling_error_lsb",
    "hold_drift_lsb", "idd_ua", "vbus_pin_ua", "stage_offset_ua", "meter_check_pct", "phase_margin_deg",
    "phase_margin_at_r", "crossover_mhz", "phase_margin_zero_deg", "phase_margin_step_deg", "margin_check_deg",
    "step_overshoot_pct", "loop_cpu_s", "step_ps", "sim_ns", "transistors", "timepoints", "cpu_s", "tran_s",
    "check_cpu_s", "cpu_ms_per_ns_per_transistor",
]


def cost_figures(output, cpu, sim_ns, count):
    """Cost of the pattern's run: the process's CPU time per simulated ns and transistor.

    ngspice reports its analysis times as elapsed time, which grows when other runs share the core, so
    the transient's own time is printed for the record and the cost is taken from the CPU time.
    """
    usage = parse_usage(output)
    if count <= 0:
        raise BenchError("the bank has no transistors")
    return {
        "timepoints": usage["timepoints"], "tran_s": usage["tran_s"],
        "cpu_ms_per_ns_per_transistor": 1e3 * cpu / sim_ns / count,
    }


def gather(result, missing, what, compute):
    """Adds the figures that compute() returns, or what could not be measured and why."""
    try:
        result.update(compute())
    except BenchError as error:
        missing.append(f"{what}: {error}")


def bench(corner, sizing, step, kit="sky130"):
    """The figures of one corner's run, and a list of those that could not be measured, with the reason."""
    reference = sizing["currents"]["reference"]
    plan_ = plan()
    netlist_text = corner.netlist.read_text()
    _, bodies = split_subcircuits(netlist_text)
    if "memory_bank" not in bodies:
        raise BenchError(f"{corner.netlist} has no memory_bank subcircuit")
    deck = corner.folder / "memory_bank.sp"
    netlist = corner.folder / "sensed_netlist.spice"
    netlist.write_text(sensed(netlist_text, kit))
    text = pattern_deck(corner, sizing, plan_, step, netlist_text, netlist)
    deck.write_text(text)
    output, cpu = run_ngspice(deck, corner.folder / "memory_bank.log")
    sim_ns = len(plan_.states) * STATE_NS
    count = count_transistors(bodies["memory_bank"], bodies)
    result = {"step_ps": step_ps(step), "sim_ns": sim_ns, "cpu_s": cpu}
    missing = [] if count > 0 else [f"transistors: none in {corner.netlist}"]
    if count > 0:
        result["transistors"] = count
    values, unread = read_measures(output, measure_names(plan_))
    missing += [f"measure {name}: {reason}" for name, reason in unread.items()]

    written = [current * reference for _, _, current in plan_.writes]

    def reads():
        return [meter_reading(needed(values, f"read{number}"), needed(values, f"tare{cell}"))
                for number, (_, cell, _) in enumerate(plan_.writes)]

    gather(result, missing, "copy figures", lambda: copy_figures(written, reads(), reference))
    gather(result, missing, "settling and hold drift", lambda: drift_figures(values, plan_, written, reference))
    gather(result, missing, "supply current", lambda: supply_figures(needed(values, "supply"), needed(values, "vbus_pin")))
    gather(result, missing, "stage offset", lambda: {"stage_offset_ua": 1e6 * needed(values, "stage")})

    def meter_check():
        # the DC point of bias source and transconductor at the frozen gate, bp and the meter's Vbus
        largest = written.index(max(written))
        read = meter_reading(needed(values, f"read{largest}"), needed(values, f"tare{plan_.writes[largest][1]}"))
        check = corner.folder / "meter_check.sp"
        check.write_text(meter_check_deck(corner, sizing, needed(values, f"frozen{largest}"), needed(values, "bp"), kit))
        check_output, check_cpu = run_ngspice(check, corner.folder / "meter_check.log")
        return {"meter_check_pct": 100 * abs(parse_check(check_output) - read) / (2 * reference), "check_cpu_s": check_cpu}

    gather(result, missing, "meter check", meter_check)

    def loop():
        # the loop in state 3: the parked and read cells hold zero, so cell 3 takes what the input writes
        zero = corner.folder / "zero_gate.sp"
        zero.write_text(zero_gate_deck(corner, sizing, needed(values, "bp"), kit))
        zero_output, _ = run_ngspice(zero, corner.folder / "zero_gate.log")
        gate = parse_values(zero_output, ["zero_gate"])["zero_gate"]
        figures, lost = loop_figures(corner, sizing, netlist_text, {cell: gate for cell in (1, 2, 4)}, reference, kit)
        missing.extend(lost)
        return figures

    gather(result, missing, "write loop", loop)
    gather(result, missing, "cost", lambda: cost_figures(output, cpu, sim_ns, count))
    return {name: result[name] for name in ORDER if name in result}, missing


def read_measures(text, names):
    """The measures that ngspice printed as numbers, and for each expected one that it did not, the reason."""
    values, unread = {}, {}
    for key, value in re.findall(r"^\s*([a-z_]+\d*)\s*=\s*(\S+)", text, re.M | re.I):
        key = key.lower()
        if key in names:
            if re.fullmatch(NUMBER, value) and math.isfinite(float(value)):
                values[key] = float(value)
                unread.pop(key, None)
            else:
                unread[key] = f"not a number: {value!r}"
    for name in names:
        if name not in values and name not in unread:
            unread[name] = "ngspice gave no value"
    return values, unread


def needed(values, name):
    if name not in values:
        raise BenchError(f"measure {name} is missing")
    return values[name]


def main(argv=None, environment=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step", required=True, help="transient step limit, for example 50p")
    parser.add_argument("--kit", default="sky130", help="the kit of the netlist and its sizing file")
    args = parser.parse_args(argv)
    try:
        step_ps(args.step)
        corner = corner_from(os.environ if environment is None else environment)
        result, missing = bench(corner, load_sizing(args.kit), args.step, args.kit)
    except BenchError as error:
        print(f"memory_cell bench: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    # the row bank_meter_check judges the meter; its figures are printed either way
    if result.get("meter_check_pct", 0) > METER_LIMIT_PCT:
        print(f"memory_cell bench: the meter disagrees with the DC point of the transconductor by more than "
              f"{METER_LIMIT_PCT:g} % of 2R", file=sys.stderr)
    # every figure that could be measured is printed above, and the run still fails on the rest
    for reason in missing:
        print(f"memory_cell bench: not measured: {reason}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
