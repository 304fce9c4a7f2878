import bisect
import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from designs.cyclic_adc.memory_cell import NMOS_ROW, PMOS_ROW, PORTS

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


readback = load("memory_cell_readback")
report = load("readback_report")

REFERENCE = 5e-6
FULL_SCALE = 2 * REFERENCE
VDD = 1.8
KINDS = ("bus", "gate", "frozen", "drain", "read")
CORNERS = [("tt", "tt", 1.8, 27), ("ss_cold", "ss", 1.62, -40), ("ss_hot", "ss", 1.62, 85), ("ff_cold", "ff", 1.98, -40)]


def ngspice_output(count, replace=None, drop=None):
    """Text shaped like an ngspice batch run that printed every measure of count writes."""
    lines = ["Circuit: * memory cell write, hold and read-back at one signoff corner", "",
             "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", ""]
    for index in range(count):
        values = {"bus": "1.150210e+00", "gate": "6.512300e-01", "frozen": "6.498800e-01",
                  "drain": "9.012000e-01", "read": f"{-(index - 1) * REFERENCE:.6e}"}
        for kind in KINDS:
            key = f"{kind}{index}"
            if key == drop:
                continue
            value = replace[1] if replace and replace[0] == key else values[kind]
            start = (36.4 + 37.5 * index) * 1e-9
            tail = f" from=  {start:.6e} to=  {start + 1e-9:.6e}" if kind in ("drain", "read") else ""
            lines.append(f"{key:<20}=  {value}{tail}")
    lines += ["", "ngspice-45 done"]
    return "\n".join(lines)


def level(text, time):
    """A PWL source's value at time (ns), from the text that pwl() writes."""
    words = text.split()
    points = [(float(words[index].rstrip("n")), float(words[index + 1])) for index in range(0, len(words), 2)]
    times = [point[0] for point in points]
    index = bisect.bisect_right(times, time)
    if index == 0:
        return points[0][1]
    if index == len(points):
        return points[-1][1]
    (t0, v0), (t1, v1) = points[index - 1], points[index]
    return v0 + (v1 - v0) * (time - t0) / (t1 - t0)


def samples(start, stop, step=0.005):
    return [round(start + index * step, 6) for index in range(int(round((stop - start) / step)) + 1)]


@pytest.fixture
def environment(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "readback_netlist.spice").read_text())
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
            "SIGNOFF_SEED": "", "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_DIR": str(tmp_path)}


@pytest.fixture
def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        pytest.fail("ngspice is not on PATH; deselect these tests with -k 'not ngspice' to run without it")
    return path


# corner from signoff's variables

def test_complete_environment(environment):
    corner = readback.corner_from(environment)
    assert (corner.name, corner.process, corner.vdd, corner.temp) == ("tt", "tt", 1.8, 27.0)
    assert corner.netlist.name == "cells.spice"


@pytest.mark.parametrize("name", readback.ENVIRONMENT)
def test_missing_variable_fails(environment, name):
    del environment[name]
    with pytest.raises(readback.BenchError, match=name):
        readback.corner_from(environment)


@pytest.mark.parametrize("name", ["SIGNOFF_NETLIST", "SIGNOFF_HEADER"])
def test_missing_file_fails(environment, name):
    Path(environment[name]).unlink()
    with pytest.raises(readback.BenchError, match="missing"):
        readback.corner_from(environment)


def test_missing_run_folder_fails(environment, tmp_path):
    environment["SIGNOFF_DIR"] = str(tmp_path / "absent")
    with pytest.raises(readback.BenchError, match="run folder"):
        readback.corner_from(environment)


@pytest.mark.parametrize("value", ["", "high", "nan", "1.8V"])
def test_garbled_supply_fails(environment, value):
    environment["SIGNOFF_VDD"] = value
    with pytest.raises(readback.BenchError, match="SIGNOFF_VDD"):
        readback.corner_from(environment)


def test_run_outside_signoff_fails_without_figures(capsys):
    assert readback.main(["--step", "50p"], environment={}) == 1
    out, err = capsys.readouterr()
    assert out == ""
    # signoff reads any 'name = number' line as a figure, from either stream
    assert "=" not in err and "SIGNOFF_NETLIST" in err


# step limit

@pytest.mark.parametrize("text, ps", [("50p", 50), ("10p", 10), ("0.1n", 100), ("500f", 0.5), ("50ps", 50)])
def test_step_limit(text, ps):
    assert readback.step_ps(text) == pytest.approx(ps)


@pytest.mark.parametrize("text", ["", "50", "fast", "0p", "-10p", "$readback_step", "10m"])
def test_garbled_step_limit_fails(text):
    with pytest.raises(readback.BenchError, match="step limit"):
        readback.step_ps(text)


def test_garbled_step_limit_stops_the_run(capsys, environment):
    assert readback.main(["--step", "$readback_step"], environment=environment) == 1
    assert capsys.readouterr().out == ""


# measures from ngspice

def test_complete_output_parses():
    values = readback.parse_measures(ngspice_output(3), 3)
    assert len(values) == 15
    assert values["read0"] == pytest.approx(REFERENCE)
    assert values["read2"] == pytest.approx(-REFERENCE)
    assert values["bus1"] == pytest.approx(1.15021)


@pytest.mark.parametrize("key", ["bus0", "gate1", "frozen2", "drain0", "read2"])
def test_missing_measure_fails(key):
    with pytest.raises(readback.BenchError, match=key):
        readback.parse_measures(ngspice_output(3, drop=key), 3)


def test_output_of_fewer_writes_fails():
    with pytest.raises(readback.BenchError, match="read3"):
        readback.parse_measures(ngspice_output(3), 4)


def test_empty_output_fails():
    with pytest.raises(readback.BenchError, match="no value for bus0"):
        readback.parse_measures("", 3)


@pytest.mark.parametrize("value", ["failed", "nan", "-nan", "inf", "1e999", "1.2.3"])
def test_garbled_measure_fails(value):
    with pytest.raises(readback.BenchError, match="read1"):
        readback.parse_measures(ngspice_output(3, replace=("read1", value)), 3)


def test_usage_parses():
    usage = readback.parse_usage((CASES / "readback_rusage.txt").read_text())
    assert usage == {"tran_s": pytest.approx(2.44056), "timepoints": 8729}


@pytest.mark.parametrize("text", ["", "Transient timepoints = 8729\n", "Transient analysis time = 2.4\n",
                                  "Transient analysis time = nan\nTransient timepoints = 8729\n",
                                  "Transient analysis time = 2.4\nTransient timepoints = many\n"])
def test_missing_or_garbled_usage_fails(text):
    with pytest.raises(readback.BenchError):
        readback.parse_usage(text)


def test_check_current_is_read():
    assert readback.parse_check("Circuit: x\n-i(vd) = 2.500000e-05\n") == pytest.approx(25e-6)


@pytest.mark.parametrize("text", ["", "Circuit: x\nno output\n", "-i(vd) = nan\n", "-i(vd) = failed\n"])
def test_missing_or_garbled_check_current_fails(text):
    with pytest.raises(readback.BenchError):
        readback.parse_check(text)


# figures

def errors_in_order(errors, order):
    written = [-2 * REFERENCE, -REFERENCE, REFERENCE, 2 * REFERENCE]
    if order == "reversed":
        written, errors = written[::-1], errors[::-1]
    return written, [value + error for value, error in zip(written, errors)]


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_worst_read_back_error_in_either_order(order):
    written, read = errors_in_order([-60e-9, 10e-9, -20e-9, 50e-9], order)
    result = readback.figures(written, [0.0] * 4, read, FULL_SCALE)
    assert result["readback_error_pct"] == pytest.approx(0.6)
    assert result["cell_error_pct"] == pytest.approx(0.6)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_worst_stand_in_and_cell_error_in_either_order(order):
    written = [-2 * REFERENCE, -REFERENCE, REFERENCE, 2 * REFERENCE]
    stand_in = [30e-9, -80e-9, 70e-9, -10e-9]
    if order == "reversed":
        written, stand_in = written[::-1], stand_in[::-1]
    read = [value - lost for value, lost in zip(written, stand_in)]
    result = readback.figures(written, stand_in, read, FULL_SCALE)
    assert result["stand_in_pct"] == pytest.approx(0.8)
    assert result["readback_error_pct"] == pytest.approx(0.8)
    assert result["cell_error_pct"] == pytest.approx(0.0, abs=1e-12)


def test_worst_residual_in_either_order():
    residuals = []
    for order in ("forward", "reversed"):
        written, read = errors_in_order([0.0, 40e-9, -40e-9, 10e-9], order)
        residuals.append(readback.figures(written, [0.0] * 4, read, FULL_SCALE)["residual_pct"])
    assert residuals[0] > 0.1
    assert residuals[0] == pytest.approx(residuals[1])


@pytest.mark.parametrize("margin, above", [(0.001, True), (-0.001, False)])
def test_read_back_error_at_the_limit(margin, above):
    written = [-REFERENCE, 0.0, REFERENCE, 2 * REFERENCE]
    error = (1.0 + margin) / 100 * FULL_SCALE
    read = [written[0], written[1], written[2] + error, written[3]]
    result = readback.figures(written, [0.0] * 4, read, FULL_SCALE)
    assert (result["readback_error_pct"] > 1.0) is above
    assert result["readback_error_pct"] == pytest.approx(1.0 + margin)


def test_error_is_judged_against_the_written_current():
    # the stand-in took 20 nA of each write and the cell gave back exactly what entered it
    written = [-REFERENCE, 0.0, REFERENCE]
    stand_in = [-20e-9, 0.0, 20e-9]
    entered = [value - lost for value, lost in zip(written, stand_in)]
    result = readback.figures(written, stand_in, entered, FULL_SCALE)
    assert result["readback_error_pct"] == pytest.approx(0.2)
    assert result["cell_error_pct"] == pytest.approx(0.0, abs=1e-12)
    assert result["stand_in_pct"] == pytest.approx(0.2)


def test_straight_line_against_the_written_current():
    written = [factor * REFERENCE for factor in readback.PATTERN]
    read = [1.002 * value + 30e-9 for value in written]
    result = readback.figures(written, [0.0] * len(written), read, FULL_SCALE)
    assert result["gain_error_pct"] == pytest.approx(0.2)
    assert result["offset_pct"] == pytest.approx(0.3)
    assert result["residual_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["readback_error_pct"] == pytest.approx(100 * (0.002 * 2 * REFERENCE + 30e-9) / FULL_SCALE)


def test_fewer_than_three_writes_fail():
    with pytest.raises(readback.BenchError, match="at least three"):
        readback.figures([0.0, REFERENCE], [0.0, 0.0], [0.0, REFERENCE], FULL_SCALE)


def test_unmatched_lists_fail():
    with pytest.raises(readback.BenchError):
        readback.figures([0.0, REFERENCE, 2 * REFERENCE], [0.0] * 3, [0.0, REFERENCE], FULL_SCALE)


def test_equal_currents_fail():
    with pytest.raises(readback.BenchError, match="all equal"):
        readback.figures([REFERENCE] * 3, [0.0] * 3, [REFERENCE] * 3, FULL_SCALE)


def test_not_a_number_fails():
    with pytest.raises(readback.BenchError, match="finite"):
        readback.figures([0.0, REFERENCE, 2 * REFERENCE], [0.0] * 3, [0.0, float("nan"), 2 * REFERENCE], FULL_SCALE)


# signs of the meter and the stand-in

def test_a_sinking_cell_reads_negative_at_the_meter():
    # 10 uA sunk by the cell comes out of the meter source: i(Vmeter) = -10 uA
    assert readback.meter_reading(-10e-6) == pytest.approx(10e-6)


def test_stand_in_takes_current_from_the_bus_above_vbus():
    share = readback.stand_in_share(1.151, 1.15, 500e-6)
    assert share == pytest.approx(0.5e-6)
    assert readback.stand_in_share(1.149, 1.15, 500e-6) == pytest.approx(-0.5e-6)


def template_lines(*names):
    lines = [line for line in readback.TEMPLATE.read_text().splitlines() if line.split()[:1] and line.split()[0] in names]
    assert len(lines) == len(names)
    return lines


def run_small_deck(tmp_path, lines, prints):
    deck = tmp_path / "sign.sp"
    deck.write_text("\n".join(["* sign check", *lines, ".control", "op", *[f"print {name}" for name in prints],
                               ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    found = {}
    for name in prints:
        match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", result.stdout, re.M | re.I)
        assert match, result.stdout
        found[name] = float(match[1])
    return found


def test_ngspice_meter_sign_of_a_sinking_cell(tmp_path, ngspice):
    meter = [line.replace("{{vbus}}", "1.15").replace("{meter}", "0 1.8 1n 1.8") for line in
             template_lines("Vmeter", "Smeter", ".model", "Vmeter_on")]
    found = run_small_deck(tmp_path, [*meter, "Isink bus 0 10u"], ["i(Vmeter)"])
    assert found["i(Vmeter)"] == pytest.approx(-10e-6, rel=1e-3)
    assert readback.meter_reading(found["i(Vmeter)"]) == pytest.approx(10e-6, rel=1e-3)


def test_ngspice_stand_in_share_of_a_bus_above_vbus(tmp_path, ngspice):
    (conductance,) = (line.replace("{{gcg}}", "500u") for line in template_lines("Gin"))
    found = run_small_deck(tmp_path, [conductance, "Vvbus vbus 0 1.15", "Vforce bus 0 1.151"], ["-i(Vforce)"])
    # the current that Vforce drives into the bus is the current that the stand-in takes from it
    assert found["-i(Vforce)"] == pytest.approx(readback.stand_in_share(1.151, 1.15, 500e-6), rel=1e-3)


# meter check verdict

def fake_result(meter_check):
    return {"readback_error_pct": 0.5, "cell_error_pct": 0.4, "stand_in_pct": 2.0, "gain_error_pct": 0.1,
            "offset_pct": 0.1, "residual_pct": 0.05, "gate_step_mv": 1.0, "meter_check_pct": meter_check,
            "cpu_s": 3.0}


@pytest.mark.parametrize("margin, code", [(0.001, 1), (-0.001, 0)])
def test_meter_check_at_the_limit(monkeypatch, capsys, environment, margin, code):
    monkeypatch.setattr(readback, "readback", lambda corner, sizing, step, kit: fake_result(1.0 + margin))
    assert readback.main(["--step", "50p"], environment=environment) == code
    out = capsys.readouterr().out
    assert f"meter_check_pct = {1.0 + margin:.6g}" in out
    assert all(re.fullmatch(r"\w+ = \S+", line) for line in out.splitlines())


def test_bench_error_prints_no_figures(monkeypatch, capsys, environment):
    def fails(corner, sizing, step, kit):
        raise readback.BenchError("ngspice exited with 1; see readback.log")

    monkeypatch.setattr(readback, "readback", fails)
    assert readback.main(["--step", "50p"], environment=environment) == 1
    out, err = capsys.readouterr()
    assert out == "" and "exited with 1" in err


# schedule

@pytest.mark.parametrize("count", [1, 3, 10])
def test_three_states_a_current(count):
    currents = [(index + 1) * REFERENCE for index in range(count)]
    waves, ends, reads = readback.schedule(currents, VDD)
    assert float(waves["stop"].rstrip("n")) == pytest.approx(3 * readback.STATE_NS * count)
    assert readback.STATE_NS == 12.5
    for index, current in enumerate(currents):
        start = 3 * readback.STATE_NS * index
        assert start < ends[index] < start + readback.STATE_NS
        assert start + 2 * readback.STATE_NS <= reads[index][0] < reads[index][1] <= start + 3 * readback.STATE_NS
        assert level(waves["input"], start + 6) == pytest.approx(current)
        assert level(waves["input"], start + 20) == 0 and level(waves["input"], start + 30) == 0


def test_pwl_times_increase():
    waves, _, _ = readback.schedule([REFERENCE, -REFERENCE, 0.0], VDD)
    for name in ("freeze", "busside", "hold", "input", "meter"):
        times = [float(word.rstrip("n")) for word in waves[name].split()[::2]]
        assert all(later > earlier for earlier, later in zip(times, times[1:])), name


def test_read_window_sees_the_bus_and_the_meter():
    waves, _, reads = readback.schedule([REFERENCE, -REFERENCE, 0.0], VDD)
    for start, stop in reads:
        for time in samples(start, stop, 0.1):
            assert level(waves["busside"], time) == 0, time
            assert level(waves["hold"], time) == VDD, time
            assert level(waves["meter"], time) == pytest.approx(1.8), time
            assert level(waves["input"], time) == 0, time


def test_freeze_falls_0_4_ns_before_the_write_state_ends():
    waves, ends, reads = readback.schedule([REFERENCE, -REFERENCE, 2 * REFERENCE], VDD)
    for index, end in enumerate(ends):
        start = 3 * readback.STATE_NS * index
        stop = start + readback.STATE_NS
        assert level(waves["freeze"], end) == VDD
        falling = next(time for time in samples(end, stop) if level(waves["freeze"], time) < VDD - 1e-9)
        assert falling == pytest.approx(stop - 0.4, abs=0.006)
        # frozen (low) through the hold and read states
        for time in samples(stop, start + 3 * readback.STATE_NS, 0.1):
            assert level(waves["freeze"], time) == 0, time
        assert level(waves["freeze"], start + 0.3) == VDD


def test_hold_closes_before_the_bus_switch_opens():
    waves, _, _ = readback.schedule([REFERENCE, -REFERENCE, 2 * REFERENCE], VDD)
    stop = float(waves["stop"].rstrip("n"))
    for time in samples(0, stop, 0.01):
        assert min(level(waves["busside"], time), level(waves["hold"], time)) <= 1e-9, time


# deck

def test_deck_instance_follows_the_cell_ports():
    (instance,) = [text for text in readback.TEMPLATE.read_text().splitlines() if text.startswith("Xdut ")]
    words = instance.split()
    assert words[-1] == "memory_cell"
    assert words[1:-1] == ["0" if port == "vss" else port for port in PORTS]


def test_deck_probes_nets_of_the_cell(memory_cell_top):
    _, ends, reads = readback.schedule([REFERENCE] * 3, VDD)
    probed = {word.split(".")[1].rstrip(")") for word in readback.measures(ends, reads).split() if "xdut." in word}
    assert probed == {"g", "d"}
    assert probed <= memory_cell_top.nets()


def test_deck_takes_models_and_corner_from_the_header(environment):
    corner = readback.corner_from(environment)
    deck = readback.deck_text(corner, readback.load_sizing(), [REFERENCE, -REFERENCE, 0.0], "50p")
    lines = deck.splitlines()
    assert lines[0].startswith("* ")
    assert lines[1] == f".include {corner.header}" and lines[2] == f".include {corner.netlist}"
    assert not re.search(r"^\.(lib|temp)\b|\bvdd=", deck, re.M | re.I)
    assert "tran 50p 112.5n 0 50p" in deck
    assert deck.count("meas tran") == 15


def test_meter_check_takes_models_from_the_header(environment):
    corner = readback.corner_from(environment)
    deck = readback.meter_check_deck(corner, readback.load_sizing(), 0.8, 1.1)
    assert f".include {corner.header}" in deck
    assert not re.search(r"^\.(lib|temp)\b", deck, re.M | re.I)
    assert "Vg g 0 0.8" in deck and "Vd d 0 1.1" in deck


def test_transistors_of_a_nested_netlist():
    netlist = (CASES / "readback_netlist.spice").read_text()
    deck = "* deck\nXdut a b c d e f g h i j k l m memory_cell\nXown a a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n" \
           ".control\nmeas tran m0 find v(a) at=1n\n.endc\n.end\n"
    assert readback.transistors(deck, netlist) == 5


def test_transistors_of_the_bench_on_the_schematic(memory_cell_views, environment):
    corner = readback.corner_from(environment)
    deck = readback.deck_text(corner, readback.load_sizing(), [REFERENCE, -REFERENCE, 0.0], "50p")
    cell = memory_cell_views["memory_cell.spice"].read_text()
    # the cell's devices and the bench's two bias diodes and the stand-in's six replica devices
    assert readback.transistors(deck, cell) == len(NMOS_ROW) + len(PMOS_ROW) + 8


def test_netlist_that_calls_itself_fails():
    netlist = ".subckt loop a\nXinner a loop\n.ends loop\n"
    with pytest.raises(readback.BenchError, match="nest"):
        readback.transistors("* deck\nXtop a loop\n.end\n", netlist)


# ngspice's own failures

class Finished:
    def __init__(self, code, out):
        self.returncode, self.stdout, self.stderr = code, out, ""


@pytest.mark.parametrize("code, out", [(1, "read0 = 1e-6\n"), (0, "Error: unknown subckt: memory_cell\n"),
                                       (0, "doAnalyses: TRAN:  Timestep too small\n")])
def test_simulator_exit_or_error_line_fails(monkeypatch, tmp_path, code, out):
    monkeypatch.setattr(readback.subprocess, "run", lambda *args, **kwargs: Finished(code, out))
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n")
    with pytest.raises(readback.BenchError):
        readback.run_ngspice(deck, tmp_path / "deck.log")


def test_missing_simulator_fails(monkeypatch, tmp_path):
    def missing(*args, **kwargs):
        raise FileNotFoundError("ngspice")

    monkeypatch.setattr(readback.subprocess, "run", missing)
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n")
    with pytest.raises(readback.BenchError, match="not on PATH"):
        readback.run_ngspice(deck, tmp_path / "deck.log")


# the datasheet's tables from signoff's values.csv

ROWS = list(report.FIGURES) + list(report.COST)
NAMES = [corner[0] for corner in CORNERS]


def values_file(tmp_path, change=None, drop=None, name="values.csv"):
    lines = (CASES / "readback_values.csv").read_text().splitlines()
    kept = [lines[0]]
    for line in lines[1:]:
        row, where, value, unit, netlist = line.split(",")
        if (row, where) == drop:
            continue
        if change and (row, where) == change[0]:
            value = change[1]
        kept.append(",".join([row, where, value, unit, netlist]))
    path = tmp_path / name
    path.write_text("\n".join(kept) + "\n")
    return path


def test_values_are_read():
    values = report.read_values(CASES / "readback_values.csv", NAMES, ROWS)
    assert values[("readback_error", "ss_cold")] == pytest.approx(1.31)
    assert values[("readback_transistors", "tt")] == 23


def test_missing_corner_of_a_row_fails(tmp_path):
    path = values_file(tmp_path, drop=("readback_error", "ss_hot"))
    with pytest.raises(report.ReportError, match="readback_error at ss_hot"):
        report.read_values(path, NAMES, ROWS)


@pytest.mark.parametrize("value", ["", "none", "nan"])
def test_garbled_value_fails(tmp_path, value):
    path = values_file(tmp_path, change=(("readback_cpu", "tt"), value))
    with pytest.raises(report.ReportError, match="readback_cpu"):
        report.read_values(path, NAMES, ROWS)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(report.ReportError, match="missing"):
        report.read_values(tmp_path / "values.csv", NAMES, ROWS)


def test_figures_page_names_the_run():
    values = report.read_values(CASES / "readback_values.csv", NAMES, ROWS)
    text = "\n".join(report.figures_page("``signoff sim x`` on 2026-12-20 on commit abc1234", values, CORNERS))
    assert text.startswith(".. Generated by benches/readback_report.py")
    assert "Run: ``signoff sim x`` on 2026-12-20 on commit abc1234." in text
    assert "1.31 %" in text and "ss_cold (ss, 1.62 V, -40 C)" in text


def test_cost_page_has_both_step_limits_at_every_corner(tmp_path):
    coarse = report.read_values(CASES / "readback_values.csv", NAMES, ROWS)
    fine = report.read_values(values_file(tmp_path, change=(("readback_step", "tt"), "10")), NAMES, ROWS)
    text = "\n".join(report.cost_page([("coarse run", coarse), ("fine run", fine)], CORNERS))
    assert "Run: coarse run." in text and "Run: fine run." in text
    assert text.count("   * - ") == 1 + 2 * len(CORNERS)
    assert "10 ps" in text and "50 ps" in text


@pytest.mark.parametrize("change, inside", [(0.099, True), (0.101, False)])
def test_step_check_at_a_tenth_of_the_limit(tmp_path, change, inside):
    coarse = report.read_values(CASES / "readback_values.csv", NAMES, ROWS)
    moved = f"{coarse[('readback_error', 'ss_hot')] - change:.6f}"
    fine = report.read_values(values_file(tmp_path, change=(("readback_error", "ss_hot"), moved)), NAMES, ROWS)
    lines, ok = report.step_page([("coarse", coarse), ("fine", fine)], CORNERS)
    assert ok is inside
    (row,) = [entry for entry in report.step_changes(coarse, fine, CORNERS) if entry[0] == "readback_error"]
    assert row[4] == "ss_hot" and row[5] == pytest.approx(change)
    assert ("Every figure moved by less than a tenth of its limit." in lines) is inside


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_step_check_finds_the_largest_change_in_either_order(tmp_path, order):
    coarse = report.read_values(CASES / "readback_values.csv", NAMES, ROWS)
    fine = dict(coarse)
    fine[("readback_gate_step", "tt")] += 0.05
    fine[("readback_gate_step", "ff_cold")] -= 0.12
    corners = CORNERS if order == "forward" else CORNERS[::-1]
    (row,) = [entry for entry in report.step_changes(coarse, fine, corners) if entry[0] == "readback_gate_step"]
    assert row[4] == "ff_cold" and row[5] == pytest.approx(0.12) and row[6]
