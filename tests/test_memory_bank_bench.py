import importlib.util
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bank = load("memory_bank")

REFERENCE = 5e-6
LSB = 78.125e-9
VDD = 1.8
GM = 50e-6          # A/V of the linear stand-in for the transconductor
ZERO_GATE = 0.8     # V where that stand-in holds zero

PLAN = bank.plan()
WAVES, SOURCE, METER = bank.level_waves(PLAN.states, VDD)


def pwl_points(text):
    """Time (ns) and value of each point of the text that pwl() writes."""
    words = text.split()
    return [(float(words[index].rstrip("n")), float(words[index + 1])) for index in range(0, len(words), 2)]


def level(text, time):
    points = pwl_points(text)
    if time <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def measure_output(values):
    """Text shaped like an ngspice batch run that printed these measures."""
    lines = ["Circuit: * memory bank write, park and read-back pattern", "",
             "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", ""]
    lines += [f"{name:<20}=  {value}" for name, value in values.items()]
    return "\n".join(lines + ["", "ngspice-45 done"])


def ac_output(frequencies, responses):
    """Text shaped like ngspice's print of real(returned) and imag(returned) after an AC run."""
    lines = ["Circuit: * memory bank write loop", "", "No. of Data Rows : 201",
             "Index   frequency       real(returned)  imag(returned)", "-" * 80]
    for index, (frequency, value) in enumerate(zip(frequencies, responses)):
        lines.append(f"{index}\t{frequency:.6e}\t{value.real:.6e}\t{value.imag:.6e}\t")
    return "\n".join(lines + [""])


def loop(unity, pole):
    """Samples at 40 a decade of -T for T(s) = unity / s / (1 + s / pole), unity and pole in rad/s."""
    frequencies = [10 ** (5 + index / 40) for index in range(201)]
    responses = []
    for frequency in frequencies:
        s = 2j * math.pi * frequency
        responses.append(-unity / s / (1 + s / pole))
    return frequencies, responses


# LSB

def test_lsb_is_4r_over_256():
    assert bank.lsb(REFERENCE) == pytest.approx(LSB, rel=1e-12)
    assert bank.lsb(REFERENCE) == pytest.approx(REFERENCE / 64, rel=1e-12)


# copy figures

SPREAD = [factor * REFERENCE for factor in (-2, -1, 0, 1, 2)]


def test_known_line():
    written = [current * REFERENCE for _, _, current in PLAN.writes]
    read = [1.001 * value + 0.1e-6 for value in written]
    slope, offset = bank.fit(written, read)
    assert slope == pytest.approx(1.001, rel=1e-9)
    assert offset == pytest.approx(0.1e-6, rel=1e-6)
    result = bank.copy_figures(written, read, REFERENCE)
    assert result["copy_gain_error_pct"] == pytest.approx(0.1, rel=1e-6)
    assert result["copy_offset_pct_of_threshold"] == pytest.approx(4.0, rel=1e-6)
    assert result["copy_bow_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert result["copy_error_lsb"] == pytest.approx((0.001 * 2 * REFERENCE + 0.1e-6) / LSB, rel=1e-6)


# A bow at one of five points at -2R to 2R is shared with the fitted line: 1/5 + (x - mean)^2 / 10R^2 of
# it goes into the line, which leaves 0.4 of it at either end and 0.8 in the middle.
@pytest.mark.parametrize("where, share", [(0, 0.4), (2, 0.8), (4, 0.4)])
def test_bow_at_one_point(where, share):
    read = list(SPREAD)
    read[where] += 2 * LSB
    result = bank.copy_figures(SPREAD, read, REFERENCE)
    assert result["copy_bow_lsb"] == pytest.approx(2 * share, rel=1e-6)
    assert result["copy_error_lsb"] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("bows", [(4, 2), (2, 4)])
def test_largest_of_two_bows_in_either_order(bows):
    # at -R and R: 0.7 of a bow stays at its point and 0.1 of the other is taken from it
    read = list(SPREAD)
    read[1] += bows[0] * LSB
    read[3] += bows[1] * LSB
    result = bank.copy_figures(SPREAD, read, REFERENCE)
    assert result["copy_bow_lsb"] == pytest.approx(0.7 * 4 - 0.1 * 2, rel=1e-6)
    assert result["copy_error_lsb"] == pytest.approx(4.0, rel=1e-6)


@pytest.mark.parametrize("written, read", [
    ([0.0, REFERENCE], [0.0, REFERENCE]),
    ([0.0, REFERENCE, 2 * REFERENCE], [0.0, REFERENCE]),
    ([REFERENCE] * 3, [0.0, REFERENCE, 2 * REFERENCE]),
    ([0.0, float("nan"), 2 * REFERENCE], [0.0, REFERENCE, 2 * REFERENCE]),
    ([0.0, REFERENCE, 2 * REFERENCE], [0.0, REFERENCE, float("nan")]),
], ids=["two points", "unmatched", "equal written", "nan written", "nan read"])
def test_copy_figures_refuse_bad_points(written, read):
    with pytest.raises(bank.BenchError):
        bank.copy_figures(written, read, REFERENCE)


def test_sixteen_equal_written_currents_fail():
    with pytest.raises(bank.BenchError, match="all equal"):
        bank.copy_figures([0.1 * REFERENCE] * 16, [index * 1e-7 for index in range(16)], REFERENCE)


# transconductance

def parabola(gate):
    return 1e-6 + 40e-6 * (gate - 0.7) + 30e-6 * (gate - 0.7) ** 2


@pytest.mark.parametrize("at", [0.55, 0.75, 0.95])
def test_transconductance_of_a_parabola(at):
    gates = [0.55, 0.62, 0.7, 0.81, 0.9]
    value = bank.transconductance(gates, [parabola(gate) for gate in gates], at)
    assert value == pytest.approx(40e-6 + 60e-6 * (at - 0.7), rel=1e-9)


@pytest.mark.parametrize("gates", [[0.6, 0.7], [0.65] * 4, [0.6512345] * 16])
def test_transconductance_needs_three_distinct_gates(gates):
    with pytest.raises(bank.BenchError):
        bank.transconductance(gates, [index * 1e-6 for index in range(len(gates))], 0.65)


def test_two_distinct_gates_fail():
    with pytest.raises(bank.BenchError):
        bank.transconductance([0.6, 0.6, 0.7], [0.0, 1e-6, 2e-6], 0.65)


# settling and hold drift

def pattern_values(settling=None, drift=None):
    """Gate voltages of a cell whose current is GM (gate - ZERO_GATE), with planted steps in volts."""
    settling, drift = settling or {}, drift or {}
    written = [current * REFERENCE for _, _, current in PLAN.writes]
    ends = [ZERO_GATE + current / GM for current in written]
    values = {}
    for number, end in enumerate(ends):
        values.update({f"end{number}": end, f"parked{number}": end, f"kept{number}": end + drift.get(number, 0.0)})
    for number, (_, _, _, judged) in enumerate(PLAN.slow):
        values[f"slow{number}"] = ends[judged] + settling.get(number, 0.0)
    return values, written


@pytest.mark.parametrize("planted", [{0: 2e-3, 2: -0.5e-3}, {0: -0.5e-3, 2: 2e-3}])
def test_largest_settling_difference(planted):
    values, written = pattern_values(settling=planted)
    result = bank.drift_figures(values, PLAN, written, REFERENCE)
    assert result["settling_error_lsb"] == pytest.approx(2e-3 * GM / LSB, rel=1e-6)
    assert result["hold_drift_lsb"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("planted", [{3: 1e-3, 12: -3e-3}, {3: -3e-3, 12: 1e-3}])
def test_largest_hold_drift(planted):
    values, written = pattern_values(drift=planted)
    result = bank.drift_figures(values, PLAN, written, REFERENCE)
    assert result["hold_drift_lsb"] == pytest.approx(3e-3 * GM / LSB, rel=1e-6)
    assert result["settling_error_lsb"] == pytest.approx(0.0, abs=1e-6)


# meter

@pytest.mark.parametrize("tare", [0.0, 0.3e-6, -0.3e-6])
def test_a_sinking_cell_reads_positive(tare):
    # 10 uA sunk by the cell is delivered by the meter source: i(Vmeter) = -10 uA on top of the tare
    assert bank.meter_reading(-10e-6 + tare, tare) == pytest.approx(10e-6, rel=1e-9)
    assert bank.meter_reading(10e-6 + tare, tare) == pytest.approx(-10e-6, rel=1e-9)


def test_ngspice_meter_sign_of_a_sinking_cell(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH; deselect this test with -k 'not ngspice' to run without it")
    template = bank.PATTERN_DECK.read_text().splitlines()
    meter = [line.format(vbus=1.15, meter="0 1.8 1n 1.8") for line in template
             if line.split()[:1] and line.split()[0] in ("Vmeter", "Smeter", ".model", "Vmeter_on")]
    assert len(meter) == 4
    deck = tmp_path / "sign.sp"
    deck.write_text("\n".join(["* meter sign", *meter, "Isink bus 0 10u", ".control", "op", "print i(Vmeter)",
                               ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    match = re.search(r"^i\(vmeter\)\s*=\s*(\S+)", result.stdout, re.M | re.I)
    assert match, result.stdout + result.stderr
    assert float(match[1]) == pytest.approx(-10e-6, rel=1e-3)
    assert bank.meter_reading(float(match[1]), 0.0) == pytest.approx(10e-6, rel=1e-3)


# measures from ngspice

NAMES = ["tare", "read0", "slow3"]


def test_values_are_read_and_extra_lines_ignored():
    text = measure_output({"tare": "-2.500000e-08", "read0": "-9.987000e-06", "slow3": "6.512300e-01",
                           "bp": "garbled", "read1": "nan"})
    values = bank.parse_values(text, NAMES)
    assert values == pytest.approx({"tare": -2.5e-8, "read0": -9.987e-6, "slow3": 0.65123})


@pytest.mark.parametrize("value", ["nan", "1.2.3", "inf", "failed"])
def test_garbled_value_fails(value):
    text = measure_output({"tare": "-2.5e-08", "read0": value, "slow3": "0.65"})
    with pytest.raises(bank.BenchError, match="read0"):
        bank.parse_values(text, NAMES)


@pytest.mark.parametrize("text", [measure_output({"tare": "-2.5e-08", "read0": "1e-6"}), measure_output({}), ""])
def test_missing_value_fails(text):
    with pytest.raises(bank.BenchError, match="slow3"):
        bank.parse_values(text, NAMES)


def test_every_measure_of_the_plan_is_required():
    names = bank.measure_names(PLAN)
    assert len(names) == 5 * 16 + 4 + 4 + 4
    values = {name: "1e-6" for name in names if name != "kept15"}
    with pytest.raises(bank.BenchError, match="kept15"):
        bank.parse_values(measure_output(values), names)


# loop phase margin

def crossover(unity, pole):
    """Frequency where |T| = 1 for T(s) = unity / s / (1 + s / pole), in rad/s."""
    return pole * math.sqrt((math.sqrt(1 + 4 * (unity / pole) ** 2) - 1) / 2)


@pytest.mark.parametrize("unity, pole", [(2 * math.pi * 30e6, 2 * math.pi * 60e6),
                                         (2 * math.pi * 100e6, 2 * math.pi * 40e6),
                                         (2 * math.pi * 5e6, 2 * math.pi * 300e6)])
def test_margin_of_a_one_pole_loop(unity, pole):
    frequency, margin = bank.phase_margin(*bank.parse_ac(ac_output(*loop(unity, pole))))
    wc = crossover(unity, pole)
    assert frequency == pytest.approx(wc / (2 * math.pi), rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(wc / pole)), abs=0.5)


@pytest.mark.parametrize("unity", [2 * math.pi * 50e3, 2 * math.pi * 1e15], ids=["below 1", "never falls"])
def test_loop_without_a_crossover_fails(unity):
    with pytest.raises(bank.BenchError, match="gain"):
        bank.phase_margin(*bank.parse_ac(ac_output(*loop(unity, 2 * math.pi * 60e6))))


@pytest.mark.parametrize("text", ["", "Error: no such vector returned\n",
                                  ac_output([], []) + "Index   frequency   real(returned)   imag(returned)\n"])
def test_ac_print_without_rows_fails(text):
    with pytest.raises(bank.BenchError, match="no loop response"):
        bank.parse_ac(text)


@pytest.mark.parametrize("value", ["nan", "1.2.3", "inf"])
def test_garbled_ac_row_fails(value):
    text = ac_output(*loop(2 * math.pi * 30e6, 2 * math.pi * 60e6)).splitlines()
    words = text[-1].split("\t")
    text[-1] = "\t".join([words[0], words[1], value, words[3]])
    with pytest.raises(bank.BenchError):
        bank.phase_margin(*bank.parse_ac("\n".join(text)))


@pytest.mark.parametrize("overshoot, margin", [(0.163, 51.8), (0.046, 65.2), (0.0433, 65.5)])
def test_margin_from_overshoot(overshoot, margin):
    # damping 0.5, 0.7 and 0.707
    assert bank.margin_from_overshoot(overshoot) == pytest.approx(margin, abs=0.1)


@pytest.mark.parametrize("overshoot", [0.0, 1.0, -0.01, 1.01])
def test_overshoot_outside_0_to_1_fails(overshoot):
    with pytest.raises(bank.BenchError):
        bank.margin_from_overshoot(overshoot)


@pytest.mark.parametrize("overshoot", [1e-6, 0.999])
def test_overshoot_just_inside_gives_a_margin(overshoot):
    assert 0 < bank.margin_from_overshoot(overshoot) < 90


@pytest.mark.parametrize("start, final, peak, dip", [(0.60, 0.61, 0.612, 0.55), (0.61, 0.60, 0.66, 0.598)],
                         ids=["rising", "falling"])
def test_step_overshoot_in_either_direction(start, final, peak, dip):
    assert bank.step_overshoot(start, final, peak, dip) == pytest.approx(0.2, rel=1e-6)


@pytest.mark.parametrize("rise, moves", [(1.1e-6, True), (0.9e-6, False), (-1.1e-6, True), (-0.9e-6, False)])
def test_step_that_does_not_move_fails(rise, moves):
    arguments = (0.6, 0.6 + rise, 0.6 + max(rise, 0) * 1.1, 0.6 + min(rise, 0) * 1.1)
    if moves:
        assert bank.step_overshoot(*arguments) == pytest.approx(0.1, rel=1e-3)
    else:
        with pytest.raises(bank.BenchError, match="did not move"):
            bank.step_overshoot(*arguments)


# state sequence

def test_sixteen_judged_writes_in_cell_order():
    assert [cell for _, cell, _ in PLAN.writes] == [1, 2, 3, 4] * 4
    assert [current for _, _, current in PLAN.writes] == [current for group in bank.GROUPS for current in group]


def test_every_write_is_parked_three_states_before_its_read():
    for number, (index, cell, _) in enumerate(PLAN.writes):
        first, last = PLAN.parked[number]
        read = PLAN.reads[number]
        assert (first, last, read) == (index + 1, index + 3, index + 4), number
        assert PLAN.states[read].read == cell
        for state in PLAN.states[first:last + 1]:
            assert state.places[cell] in ("hold", "cmp") and state.written != cell


def test_one_cell_on_the_bus_in_a_write_state():
    for state in PLAN.states:
        if state.written:
            assert [cell for cell in bank.CELLS if state.places[cell] == "bus"] == [state.written]


def test_cell_4_swings_while_cells_1_to_3_are_parked():
    (first, _, high), (second, _, low) = PLAN.writes[3], PLAN.writes[7]
    assert (high, low) == (2.0, -2.0)
    for number in (4, 5, 6):
        start, stop = PLAN.parked[number]
        assert start <= second <= stop
    assert level(SOURCE, first * bank.STATE_NS + 6) == pytest.approx(2.0)
    assert level(SOURCE, second * bank.STATE_NS + 6) == pytest.approx(-2.0)


# control waves

def test_a_terminal_switch_closes_before_the_one_it_replaces_opens():
    for boundary in range(1, len(PLAN.states)):
        for step in range(-50, 51):
            time = boundary * bank.STATE_NS + step / 100
            for cell in bank.CELLS:
                closed = [level(WAVES[f"{control}_{cell}"], time) for control in ("to_bus", "to_hold", "to_cmp")]
                assert max(closed) == pytest.approx(VDD), (cell, time)


def test_hold_rises_before_bus_falls():
    moves = 0
    for boundary in range(1, len(PLAN.states)):
        before, after = PLAN.states[boundary - 1], PLAN.states[boundary]
        for cell in bank.CELLS:
            if before.places[cell] == "bus" and after.places[cell] == "hold":
                times = [boundary * bank.STATE_NS + step / 100 for step in range(-50, 51)]
                rises = next(time for time in times if level(WAVES[f"to_hold_{cell}"], time) > 0)
                falls = next(time for time in times if level(WAVES[f"to_bus_{cell}"], time) < VDD)
                assert rises < falls
                moves += 1
    assert moves > 16


def write_windows():
    """First state, window length and cell of every judged and slow write."""
    windows = [(index, PLAN.states[index].window, cell) for index, cell, _ in PLAN.writes]
    return windows + [(index, bank.SLOW_STATES, cell) for index, cell, _, _ in PLAN.slow]


def test_freeze_edges_of_the_written_cell():
    for index, window, cell in write_windows():
        freeze = WAVES[f"freeze_{cell}"]
        start, end = index * bank.STATE_NS, (index + window) * bank.STATE_NS
        times = (start - 0.01, start + 0.5, start + 0.6, end - 0.6, end - 0.5, end + 0.01)
        levels = [level(freeze, time) for time in times]
        assert levels == pytest.approx([VDD, VDD, 0, 0, VDD, VDD], abs=1e-9), (index, cell)


def test_input_changes_only_while_every_cell_is_frozen():
    changes = 0
    points = pwl_points(SOURCE)
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 != v1:
            changes += 1
            for time in (t0, (t0 + t1) / 2, t1):
                assert all(level(WAVES[f"freeze_{cell}"], time) == VDD for cell in bank.CELLS), time
    assert changes > 2 * len(PLAN.writes)


def test_input_carries_each_judged_write():
    for index, _, current in PLAN.writes:
        assert level(SOURCE, index * bank.STATE_NS + 6) == pytest.approx(current, rel=1e-5)


# netlists

NESTED = """* nested bank
.subckt memory_cell vdd vss bus f_n
Xtransconductor d g vss vss nfet_cell
Xbias_source d bp vdd vdd pfet_cell
Xcstore g vss cap_cell
.ends memory_cell

.subckt memory_bank vdd vss bus freeze_1 freeze_2 freeze_3 freeze_4
Xcell_1 vdd vss bus freeze_1 memory_cell
Xcell_2 vdd vss bus freeze_2 memory_cell
Xcell_3 vdd vss bus freeze_3 memory_cell
Xcell_4 vdd vss bus freeze_4 memory_cell
.ends memory_bank
"""

FLAT = """* flat bank
.subckt memory_bank vdd vss bus
X0 xcell_1_d xcell_1_g vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1
X1 xcell_3_d xcell_3_g vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1
X2 xcell_3_d bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
X3 xcell_3_g vss sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
.ends memory_bank
"""


def bodies(text):
    return bank.split_subcircuits(text)[1]


def test_node_of_a_nested_cell():
    assert bank.cell_node(NESTED, 3, "g") == "xdut.xcell_3.g"
    assert bank.cell_node(NESTED, 1, "d") == "xdut.xcell_1.d"


def test_nested_cell_gets_a_subcircuit_of_its_own():
    found = bodies(bank.rewired(NESTED, 3, ["Rheld {g} held 1e8"], gate_to="loop_gate"))
    assert found["memory_cell_3"] == ["Xtransconductor d loop_gate vss vss nfet_cell",
                                      "Xbias_source d bp vdd vdd pfet_cell", "Xcstore g vss cap_cell", "Rheld g held 1e8"]
    assert found["memory_cell"] == bodies(NESTED)["memory_cell"]
    models = {line.split()[0]: line.split()[-1] for line in found["memory_bank"]}
    assert models == {"Xcell_1": "memory_cell", "Xcell_2": "memory_cell", "Xcell_3": "memory_cell_3",
                      "Xcell_4": "memory_cell"}


def test_node_and_rewiring_of_a_flat_cell():
    assert bank.cell_node(FLAT, 3, "g") == "xdut.xcell_3_g"
    found = bodies(bank.rewired(FLAT, 3, ["Rheld {g} held 1e8"], gate_to="loop_gate"))["memory_bank"]
    assert found[0].split()[2] == "xcell_1_g"
    assert found[1].split()[2] == "loop_gate"
    assert found[2].split()[2] == "bp" and found[3].split()[1] == "xcell_3_g"
    assert found[-1] == "Rheld xcell_3_g held 1e8"


def test_held_cells_and_the_opened_loop():
    found = bodies(bank.held_netlist(NESTED, {1: 0.61, 2: 0.62, 4: 0.64}, True))
    for cell in (1, 2, 4):
        assert f"Vheld_{cell} held_{cell} 0 0.6{cell}0000" in found[f"memory_cell_{cell}"]
        assert found[f"memory_cell_{cell}"][0].split()[2] == "g"
    assert found["memory_cell_3"][0].split()[2] == "loop_gate"


@pytest.mark.parametrize("text", [NESTED.replace("memory_bank", "bank"), FLAT.replace("memory_bank", "bank")])
def test_netlist_without_a_bank_fails(text):
    with pytest.raises(bank.BenchError, match="memory_bank"):
        bank.cell_node(text, 3, "g")
    with pytest.raises(bank.BenchError, match="memory_bank"):
        bank.rewired(text, 3, [], gate_to="loop_gate")


def test_missing_cell_net_fails():
    with pytest.raises(bank.BenchError, match="cell 2"):
        bank.cell_node(FLAT, 2, "g")


def test_two_nmos_gates_on_a_flat_cell_fail():
    text = FLAT.replace("X2 xcell_3_d bp vdd vdd sky130_fd_pr__pfet_01v8",
                        "X2 xcell_3_d xcell_3_g vss vss sky130_fd_pr__nfet_01v8")
    with pytest.raises(bank.BenchError, match="2 transistors"):
        bank.rewired(text, 3, [], gate_to="loop_gate")


# verdict on the meter check

@pytest.fixture
def environment(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "bank.spice"
    netlist.write_text(NESTED)
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
            "SIGNOFF_SEED": "", "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_DIR": str(tmp_path)}


@pytest.mark.parametrize("margin, warned", [(0.001, True), (-0.001, False)])
def test_meter_check_at_the_limit(monkeypatch, capsys, environment, margin, warned):
    # the figures are printed either way, and the row bank_meter_check judges the meter
    result = {"copy_bow_lsb": 0.2, "meter_check_pct": 1.0 + margin}
    monkeypatch.setattr(bank, "bench", lambda corner, sizing, step, kit: (result, []))
    assert bank.main(["--step", "50p"], environment=environment) == 0
    out, err = capsys.readouterr()
    assert f"meter_check_pct = {1.0 + margin:.6g}" in out
    assert ("disagrees" in err) == warned


def test_bench_error_prints_no_figures(monkeypatch, capsys, environment):
    def fails(corner, sizing, step, kit):
        raise bank.BenchError("ngspice gave no value for tare")

    monkeypatch.setattr(bank, "bench", fails)
    assert bank.main(["--step", "50p"], environment=environment) == 1
    out, err = capsys.readouterr()
    assert out == "" and "tare" in err


# ammeters in the cells' bus terminals

SENSED_NESTED = NESTED.replace("Xcstore g vss cap_cell\n", "Xcstore g vss cap_cell\nXbus_switch d b_n bus vdd pfet_switch\n")
SENSED_FLAT = FLAT.replace(".ends memory_bank\n", "".join(
    f"X{10 + cell} xcell_{cell}_d b_n_{cell} bus vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35\n" for cell in (1, 2, 3, 4))
    + "X20 xcell_1_pq f_n_1 hold vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35\n.ends memory_bank\n")


def test_nested_cell_reads_through_its_own_ammeter():
    body = bodies(bank.sensed(SENSED_NESTED))["memory_cell"]
    assert "Xbus_switch d b_n bus_sense vdd pfet_switch" in body
    assert "Vsense bus_sense bus 0" in body
    assert bank.sense_current(SENSED_NESTED, 2) == "i(v.xdut.xcell_2.vsense)"


def test_flat_bank_gets_one_ammeter_a_cell():
    body = bodies(bank.sensed(SENSED_FLAT))["memory_bank"]
    for cell in (1, 2, 3, 4):
        assert f"Vsense_{cell} bus_sense_{cell} bus 0" in body
        assert any(line.startswith(f"X{10 + cell} xcell_{cell}_d b_n_{cell} bus_sense_{cell} ") for line in body)
    assert any(line.startswith("X20 xcell_1_pq f_n_1 hold ") for line in body)
    assert bank.sense_current(SENSED_FLAT, 3) == "i(v.xdut.vsense_3)"


@pytest.mark.parametrize("text", [NESTED, FLAT, SENSED_FLAT.replace("b_n_3 bus", "b_n_3 hold")],
                         ids=["nested without a bus switch", "flat without bus switches", "flat missing one"])
def test_bank_without_its_bus_switches_fails(text):
    with pytest.raises(bank.BenchError):
        bank.sensed(text)


def test_ngspice_sign_of_the_ammeter(tmp_path):
    # a cell that sinks 10 uA through its bus terminal: i(Vsense) = -10 uA, read as +10 uA
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH; deselect this test with -k 'not ngspice' to run without it")
    deck = tmp_path / "ammeter.sp"
    deck.write_text("\n".join(["* ammeter sign", "Vbus bus 0 1.15", "Vsense bus_sense bus 0", "Isink bus_sense 0 10u",
                               ".control", "op", "print i(Vsense)", ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    match = re.search(r"^i\(vsense\)\s*=\s*(\S+)", result.stdout, re.M | re.I)
    assert match, result.stdout + result.stderr
    assert bank.meter_reading(float(match[1]), 0.0) == pytest.approx(10e-6, rel=1e-3)


# supply current and the margin check

def test_supply_current_counts_what_the_sources_deliver():
    # 230 uA from vdd and 2 nA into the vbus pin, as ngspice signs sources that deliver
    figures = bank.supply_figures(-230e-6, -2e-9)
    assert figures["idd_ua"] == pytest.approx(230.002)
    assert figures["vbus_pin_ua"] == pytest.approx(0.002)
    assert bank.supply_figures(-230e-6, 2e-9)["idd_ua"] == pytest.approx(229.998)


@pytest.mark.parametrize("supply, pin", [(float("nan"), 0.0), (-1e-4, float("inf"))])
def test_garbled_supply_current_fails(supply, pin):
    with pytest.raises(bank.BenchError):
        bank.supply_figures(supply, pin)


@pytest.mark.parametrize("ac, step", [(60.0, 45.0), (45.0, 60.0)])
def test_margin_difference_in_either_order(ac, step):
    assert bank.margin_difference(ac, step) == pytest.approx(15.0)


def test_margin_difference_of_a_garbled_margin_fails():
    with pytest.raises(bank.BenchError):
        bank.margin_difference(float("nan"), 60.0)


# the kit of the netlist

FLAT_IHP = """* flat bank on ihp-sg13g2
.subckt memory_bank vdd vss bus
X0 xcell_1_d xcell_1_g vss vss sg13_lv_nmos w=0.6u l=0.5u
X1 xcell_3_d xcell_3_g vss vss sg13_lv_nmos w=0.6u l=0.5u
X2 xcell_3_d bp vdd vdd sg13_lv_pmos w=8u l=1u
X3 xcell_3_g vss cap_cmim w=15.28u l=15.28u
""" + "".join(f"X{10 + cell} xcell_{cell}_d b_n_{cell} bus vdd sg13_lv_pmos w=1u l=0.13u\n" for cell in (1, 2, 3, 4)) + """.ends memory_bank
"""


def test_models_of_each_kit():
    assert bank.models("sky130", "pmos") == {"sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"}
    assert bank.models("ihp-sg13g2", "nmos") == {"sg13_lv_nmos"}


def test_unknown_kit_fails():
    with pytest.raises(bank.BenchError, match="nokit"):
        bank.models("nokit", "nmos")
    with pytest.raises(bank.BenchError, match="nokit"):
        bank.load_sizing("nokit")


def test_flat_ihp_cell_is_rewired_and_sensed():
    found = bodies(bank.rewired(FLAT_IHP, 3, [], gate_to="loop_gate", kit="ihp-sg13g2"))["memory_bank"]
    assert found[1].split()[2] == "loop_gate" and found[0].split()[2] == "xcell_1_g"
    body = bodies(bank.sensed(FLAT_IHP, "ihp-sg13g2"))["memory_bank"]
    for cell in (1, 2, 3, 4):
        assert f"Vsense_{cell} bus_sense_{cell} bus 0" in body


def test_flat_ihp_netlist_read_as_sky130_fails():
    with pytest.raises(bank.BenchError, match="0 transistors"):
        bank.rewired(FLAT_IHP, 3, [], gate_to="loop_gate")
    with pytest.raises(bank.BenchError):
        bank.sensed(FLAT_IHP)


def test_ihp_decks_take_the_kit_cards_and_vbus():
    sizing = bank.load_sizing("ihp-sg13g2")
    corner = type("Corner", (), {"header": "header.spice"})
    deck = bank.meter_check_deck(corner, sizing, 0.55, 0.7, "ihp-sg13g2")
    assert "Vd meter 0 0.8" in deck
    assert "Xtc d g 0 0 sg13_lv_nmos w=" in deck and "sky130" not in deck
    assert "sg13_lv_pmos" in bank.zero_gate_deck(corner, sizing, 0.7, "ihp-sg13g2")


def test_main_refuses_an_unknown_kit(capsys, environment):
    assert bank.main(["--step", "50p", "--kit", "nokit"], environment=environment) == 1
    out, err = capsys.readouterr()
    assert out == "" and "nokit" in err


def test_main_passes_the_kit_on(monkeypatch, capsys, environment):
    seen = {}

    def record(corner, sizing, step, kit):
        seen.update(kit=kit, vbus=sizing["vbus"]["volts"])
        return {"meter_check_pct": 0.5}, []

    monkeypatch.setattr(bank, "bench", record)
    assert bank.main(["--step", "50p", "--kit", "ihp-sg13g2"], environment=environment) == 0
    assert seen == {"kit": "ihp-sg13g2", "vbus": 0.8}
    assert bank.main(["--step", "50p"], environment=environment) == 0
    assert seen["kit"] == "sky130"


# a whole run on a stand-in ngspice: every figure that can be measured is printed, and the run fails on the rest

RUN_NETLIST = """* nested bank with kit devices
.subckt memory_cell vdd vss bus f_n
Xtransconductor d g vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1
Xbias_source d bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
Xbus_switch d b_n bus vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
.ends memory_cell

.subckt memory_bank vdd vss bus freeze_1 freeze_2 freeze_3 freeze_4
Xcell_1 vdd vss bus freeze_1 memory_cell
Xcell_2 vdd vss bus freeze_2 memory_cell
Xcell_3 vdd vss bus freeze_3 memory_cell
Xcell_4 vdd vss bus freeze_4 memory_cell
.ends memory_bank
"""


def pattern_output(changes=None, tran_s=50.0):
    """The pattern run of an ideal cell whose reads equal its writes, with some measures changed."""
    values, written = pattern_values()
    for number, current in enumerate(written):
        values[f"read{number}"] = -current
        values[f"frozen{number}"] = values[f"end{number}"]
    values.update({"stage": 2e-6, "bp": 0.7, "supply": -200e-6, "vbus_pin": 1e-10})
    values.update({f"tare{cell}": 0.0 for cell in bank.CELLS})
    values.update(changes or {})
    return measure_output(values) + f"\nTransient timepoints = 16000\nTransient analysis time = {tran_s}\n"


def step_output(overshoot):
    start, final = 0.6, 0.61
    return measure_output({"start": start, "final": final, "peak": final + overshoot * (final - start), "dip": start})


class Stand_in:
    """ngspice's output for each deck of the bench, by the deck's name."""

    def __init__(self, pattern=None, overshoot=0.05, loops=None, cpu=60.0):
        self.pattern = pattern or pattern_output()
        self.overshoot = overshoot
        self.loops = loops or {}
        self.cpu = cpu

    def __call__(self, deck, log):
        name = deck.name
        if name == "memory_bank.sp":
            return self.pattern, self.cpu
        if name == "meter_check.sp":
            return "-i(vd) = 1.0e-05\n", 0.2
        if name == "zero_gate.sp":
            return measure_output({"zero_gate": ZERO_GATE}), 0.2
        if name.startswith("loop_ac_"):
            unity, pole = self.loops.get(name[len("loop_ac_"):-3], (2 * math.pi * 30e6, 2 * math.pi * 60e6))
            return ac_output(*loop(unity, pole)), 1.0
        if name == "loop_step.sp":
            return step_output(self.overshoot), 1.0
        raise AssertionError(f"unexpected deck {name}")


@pytest.fixture
def run_environment(environment, tmp_path):
    (tmp_path / "bank.spice").write_text(RUN_NETLIST)
    return environment


def run_main(monkeypatch, capsys, environment, stand_in):
    monkeypatch.setattr(bank, "run_ngspice", stand_in)
    code = bank.main(["--step", "50p"], environment=environment)
    out, err = capsys.readouterr()
    printed = dict(re.findall(r"^(\w+) = (\S+)$", out, re.M))
    return code, {name: float(value) for name, value in printed.items()}, err


def test_a_whole_run_prints_every_figure(monkeypatch, capsys, run_environment):
    code, printed, err = run_main(monkeypatch, capsys, run_environment, Stand_in())
    assert code == 0, err
    assert list(printed) == bank.ORDER
    assert printed["copy_gain_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert printed["idd_ua"] == pytest.approx(200.0, rel=1e-6)
    # the cost is the run's CPU time (60 s) over 625 ns and the stand-in netlist's 12 transistors
    assert printed["cpu_ms_per_ns_per_transistor"] == pytest.approx(1e3 * 60.0 / 625 / 12, rel=1e-6)
    assert printed["tran_s"] == pytest.approx(50.0)


@pytest.mark.parametrize("overshoot", [1.01, 1.5])
def test_a_step_past_100_percent_keeps_the_ac_margins(monkeypatch, capsys, run_environment, overshoot):
    code, printed, err = run_main(monkeypatch, capsys, run_environment, Stand_in(overshoot=overshoot))
    assert code == 1
    assert printed["step_overshoot_pct"] == pytest.approx(100 * overshoot, rel=1e-6)
    for name in ("phase_margin_deg", "phase_margin_zero_deg", "crossover_mhz", "copy_bow_lsb", "idd_ua"):
        assert name in printed
    assert "phase_margin_step_deg" not in printed and "margin_check_deg" not in printed
    assert "not measured: step at zero" in err


def test_a_step_just_under_100_percent_gives_its_margin(monkeypatch, capsys, run_environment):
    code, printed, err = run_main(monkeypatch, capsys, run_environment, Stand_in(overshoot=0.99))
    assert code == 0, err
    assert printed["phase_margin_step_deg"] > 0


def test_a_loop_point_without_crossover_keeps_the_others(monkeypatch, capsys, run_environment):
    # at -2R the loop gain stays below 1, as when the transconductor is cut off
    stand_in = Stand_in(loops={"m2": (2 * math.pi * 1e4, 2 * math.pi * 60e6)})
    code, printed, err = run_main(monkeypatch, capsys, run_environment, stand_in)
    assert code == 1
    assert "phase_margin_zero_deg" in printed and "margin_check_deg" in printed
    assert "phase_margin_deg" not in printed and "crossover_mhz" not in printed
    assert "loop at -2R" in err and "below 1" in err


@pytest.mark.parametrize("low, high", [("m2", "p2"), ("p2", "m2")])
def test_the_worst_loop_point_in_either_order(monkeypatch, capsys, run_environment, low, high):
    # a pole nearer the crossover leaves less margin
    loops = {low: (2 * math.pi * 30e6, 2 * math.pi * 20e6), high: (2 * math.pi * 30e6, 2 * math.pi * 200e6)}
    code, printed, err = run_main(monkeypatch, capsys, run_environment, Stand_in(loops=loops))
    assert code == 0, err
    assert printed["phase_margin_at_r"] == (-2 if low == "m2" else 2)
    assert printed["phase_margin_deg"] < printed["phase_margin_zero_deg"]


@pytest.mark.parametrize("tran_s", [59.999, 60.001, 90.0])
def test_the_cost_comes_from_cpu_time_whatever_the_elapsed_transient(monkeypatch, capsys, run_environment, tran_s):
    # ngspice's analysis time is elapsed time and can outlast the run's CPU time when the core is shared
    stand_in = Stand_in(pattern=pattern_output(tran_s=tran_s), cpu=60.0)
    code, printed, err = run_main(monkeypatch, capsys, run_environment, stand_in)
    assert code == 0, err
    assert printed["tran_s"] == pytest.approx(tran_s)
    assert printed["cpu_ms_per_ns_per_transistor"] == pytest.approx(1e3 * 60.0 / 625 / 12, rel=1e-6)


@pytest.mark.parametrize("value", ["nan", "garbled"])
def test_a_garbled_supply_keeps_the_copy_figures(monkeypatch, capsys, run_environment, value):
    stand_in = Stand_in(pattern=pattern_output({"supply": value}))
    code, printed, err = run_main(monkeypatch, capsys, run_environment, stand_in)
    assert code == 1
    assert "idd_ua" not in printed and "vbus_pin_ua" not in printed
    assert "copy_gain_error_pct" in printed and "hold_drift_lsb" in printed
    assert "supply" in err


def test_a_missing_read_loses_the_copy_figures(monkeypatch, capsys, run_environment):
    text = "\n".join(line for line in pattern_output().splitlines() if not line.startswith("read7 "))
    code, printed, err = run_main(monkeypatch, capsys, run_environment, Stand_in(pattern=text))
    assert code == 1
    assert "copy_gain_error_pct" not in printed and "meter_check_pct" in printed
    assert "read7" in err


def test_a_run_without_usage_loses_only_the_cost(monkeypatch, capsys, run_environment):
    text = pattern_output().replace("Transient analysis time", "Transient time")
    code, printed, err = run_main(monkeypatch, capsys, run_environment, Stand_in(pattern=text))
    assert code == 1
    assert "tran_s" not in printed and "cpu_ms_per_ns_per_transistor" not in printed
    assert "cpu_s" in printed and "phase_margin_deg" in printed


def test_measures_read_with_reasons():
    text = measure_output({"tare": "-2.5e-08", "read0": "nan"})
    values, unread = bank.read_measures(text, NAMES)
    assert values == pytest.approx({"tare": -2.5e-8})
    assert unread == {"read0": "not a number: 'nan'", "slow3": "ngspice gave no value"}
