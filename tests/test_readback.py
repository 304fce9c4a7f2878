import bisect
import importlib.util
from pathlib import Path

import pytest

from designs.cyclic_adc.memory_cell import PORTS

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "memory_cell_readback.py"

spec = importlib.util.spec_from_file_location("memory_cell_readback", BENCH)
readback = importlib.util.module_from_spec(spec)
spec.loader.exec_module(readback)

REFERENCE = 5e-6
FULL_SCALE = 2 * REFERENCE
VDD = 1.8
KINDS = ("bus", "gate", "frozen", "drain", "read")


def ngspice_output(count, replace=None, drop=None):
    """Text shaped like an ngspice batch run that printed every measure of count writes."""
    lines = ["Circuit: * memory cell write, hold and read-back on the schematic netlist", "",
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
    lines += ["", "ngspice-42 done"]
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


@pytest.mark.parametrize("value", ["failed", "nan", "-nan", "inf", "1e999", "1.2.3"])
def test_garbled_measure_fails(value):
    with pytest.raises(readback.BenchError, match="read1"):
        readback.parse_measures(ngspice_output(3, replace=("read1", value)), 3)


# figures

@pytest.mark.parametrize("worst", ["first", "last"])
def test_worst_error_in_either_order(worst):
    written = [-2 * REFERENCE, -REFERENCE, REFERENCE, 2 * REFERENCE]
    errors = [-60e-9, 10e-9, -20e-9, 5e-9]
    if worst == "last":
        written, errors = written[::-1], errors[::-1]
    read = [value + error for value, error in zip(written, errors)]
    result = readback.figures(written, [0.0] * 4, read, FULL_SCALE)
    assert result["worst_write"] == (0 if worst == "first" else 3)
    assert result["readback_error_pct"] == pytest.approx(0.6)


def test_straight_line():
    written = [factor * REFERENCE for factor in readback.PATTERN]
    stand_in = [1e-9 * (index % 3 - 1) for index in range(len(written))]
    stored = [value - lost for value, lost in zip(written, stand_in)]
    read = [1.002 * value + 30e-9 for value in stored]
    result = readback.figures(written, stand_in, read, FULL_SCALE)
    assert result["gain_error_pct"] == pytest.approx(0.2)
    assert result["offset_pct"] == pytest.approx(0.3)
    assert result["residual_pct"] == pytest.approx(0.0, abs=1e-9)
    # the worst error is at the largest stored current: 0.002 x 10.001 uA + 30 nA
    assert result["readback_error_pct"] == pytest.approx(100 * (0.002 * max(stored) + 30e-9) / FULL_SCALE)
    assert result["stand_in_pct"] == pytest.approx(0.01)


def test_error_is_measured_against_the_stored_current():
    written = [-REFERENCE, 0.0, REFERENCE]
    stand_in = [20e-9, 0.0, -20e-9]
    stored = [value - lost for value, lost in zip(written, stand_in)]
    result = readback.figures(written, stand_in, stored, FULL_SCALE)
    assert result["readback_error_pct"] == pytest.approx(0.0, abs=1e-12)
    assert result["stand_in_pct"] == pytest.approx(0.2)


@pytest.mark.parametrize("margin, above", [(0.001, True), (-0.001, False)])
def test_limit(margin, above):
    written = [-REFERENCE, 0.0, REFERENCE, 2 * REFERENCE]
    error = (readback.LIMIT_PCT + margin) / 100 * FULL_SCALE
    read = [written[0], written[1], written[2] + error, written[3]]
    result = readback.figures(written, [0.0] * 4, read, FULL_SCALE)
    assert (result["readback_error_pct"] > readback.LIMIT_PCT) is above
    assert result["readback_error_pct"] == pytest.approx(readback.LIMIT_PCT + margin)


def test_fewer_than_three_writes_fail():
    with pytest.raises(readback.BenchError, match="at least three"):
        readback.figures([0.0, REFERENCE], [0.0, 0.0], [0.0, REFERENCE], FULL_SCALE)


def test_unmatched_lists_fail():
    with pytest.raises(readback.BenchError):
        readback.figures([0.0, REFERENCE, 2 * REFERENCE], [0.0] * 3, [0.0, REFERENCE], FULL_SCALE)


def test_equal_currents_fail():
    with pytest.raises(readback.BenchError, match="all equal"):
        readback.figures([REFERENCE] * 3, [0.0] * 3, [REFERENCE] * 3, FULL_SCALE)


# schedule

@pytest.mark.parametrize("count", [1, 3, 9])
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


def test_read_window_sees_the_bus_and_the_meter():
    waves, _, reads = readback.schedule([REFERENCE, -REFERENCE, 0.0], VDD)
    for start, stop in reads:
        for time in samples(start, stop, 0.1):
            assert level(waves["busside"], time) == 0, time
            assert level(waves["hold"], time) == VDD, time
            assert level(waves["meter"], time) == pytest.approx(1.8), time
            assert level(waves["input"], time) == 0, time


def test_write_switch_opens_before_the_freeze_switch_closes():
    waves, ends, _ = readback.schedule([REFERENCE, -REFERENCE, 2 * REFERENCE], VDD)
    for end in ends:
        # both are PMOS, on while low; at the last write sample w_n is on and f_n off
        assert level(waves["write"], end) == 0 and level(waves["freeze"], end) == VDD
        window = samples(end, end + 0.6)
        opened = next(time for time in window if level(waves["write"], time) >= VDD - 1e-9)
        closing = next(time for time in window if level(waves["freeze"], time) < VDD - 1e-9)
        assert opened < closing
        assert level(waves["freeze"], window[-1]) == 0
    stop = float(waves["stop"].rstrip("n"))
    for time in samples(0, stop, 0.01):
        assert max(level(waves["write"], time), level(waves["freeze"], time)) >= VDD - 1e-9, time


def test_hold_closes_before_the_bus_switch_opens():
    waves, ends, _ = readback.schedule([REFERENCE, -REFERENCE, 2 * REFERENCE], VDD)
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


def test_deck_text(monkeypatch, tmp_path):
    models = tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    models.parent.mkdir(parents=True)
    models.write_text("* models\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    deck = readback.deck_text(tmp_path / "memory_cell.spice", readback.CORNERS[1], readback.load_sizing(),
                              [REFERENCE, -REFERENCE, 0.0])
    assert deck.splitlines()[0].startswith("* ")
    assert f".lib {models} ss" in deck
    assert "tran 10p 112.5n" in deck
    assert deck.count("meas tran") == 15


def test_models_need_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(readback.BenchError, match="PDK_ROOT"):
        readback.models_path()


# verdicts, with the list of known misses

def judged(error, listed=False, meter=0.05):
    return readback.verdict({"readback_error_pct": error, "meter_check_pct": meter}, listed)


def test_verdict_just_inside_and_just_past_the_limit():
    assert judged(readback.LIMIT_PCT - 0.001) == "pass"
    assert judged(readback.LIMIT_PCT + 0.001) == "FAIL"


def test_a_bad_meter_check_fails_a_good_read_back():
    assert judged(0.1, meter=readback.LIMIT_PCT + 0.001) == "FAIL"


def test_a_listed_miss_is_reported_without_failing():
    assert judged(readback.LIMIT_PCT + 0.5, listed=True) == "miss"


def test_a_listed_miss_that_now_passes_fails_so_the_list_stays_true():
    assert judged(readback.LIMIT_PCT - 0.5, listed=True).startswith("FAIL")


# the meter's cross-check and ngspice's own failures

def test_check_current_is_read():
    assert readback.parse_check("Circuit: x\n-i(vd) = 2.500000e-05\n") == pytest.approx(25e-6)


@pytest.mark.parametrize("text", ["Circuit: x\nno output\n", "-i(vd) = nan\n", "-i(vd) = failed\n"])
def test_missing_or_garbled_check_current_fails(text):
    with pytest.raises(readback.BenchError):
        readback.parse_check(text)


class Finished:
    def __init__(self, code, out):
        self.returncode, self.stdout, self.stderr = code, out, ""


@pytest.mark.parametrize("code, out", [(1, "read0 = 1e-6\n"), (0, "Error: unknown subckt: memory_cell\n")])
def test_ngspice_exit_or_error_line_fails(monkeypatch, tmp_path, code, out):
    monkeypatch.setattr(readback.subprocess, "run", lambda *args, **kwargs: Finished(code, out))
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n")
    with pytest.raises(readback.BenchError):
        readback.run_ngspice(deck, tmp_path / "deck.log")


def test_report_names_the_run_and_a_corner_without_figures(tmp_path):
    result = {"readback_error_pct": 0.5, "gain_error_pct": 0.1, "offset_pct": 0.2, "residual_pct": 0.05,
              "stand_in_pct": 1.0, "gate_step_mv": 0.4, "meter_check_pct": 0.04}
    tt, ss_cold = readback.CORNERS[0], readback.CORNERS[1]
    report = tmp_path / "report.rst"
    readback.write_report(report, [(tt, "pass", result)], [tt, ss_cold], tmp_path / "cell.spice")
    text = report.read_text()
    assert "Run: ``benches/memory_cell_readback.py --report``, run on" in text
    assert "0.50 %" in text
    assert "No figures for ss_cold" in text
