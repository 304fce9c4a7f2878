import math
import os
import re
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import memory_cell_op as op  # noqa: E402

CASES = Path(__file__).parent / "cases"


# figures of one device

def test_pmos_overdrive_is_source_minus_gate_minus_threshold():
    figures = op.device_figures("pmos", v_d=0.75, v_g=0.0, v_s=0.80, vth=0.583, vdsat=0.21)
    assert figures["overdrive"] == pytest.approx(0.217)
    assert figures["cut"] == pytest.approx(-0.217)


def test_pmos_source_is_the_higher_terminal_whichever_way_it_is_drawn():
    one = op.device_figures("pmos_lvt", 0.75, 0.0, 0.80, -0.583, -0.21)
    other = op.device_figures("pmos_lvt", 0.80, 0.0, 0.75, -0.583, -0.21)
    assert one == other


def test_nmos_source_is_the_lower_terminal():
    figures = op.device_figures("nmos", v_d=0.466, v_g=0.68, v_s=0.80, vth=0.52, vdsat=0.1)
    assert figures["overdrive"] == pytest.approx(0.68 - 0.466 - 0.52)
    assert figures["cut"] == pytest.approx(0.52 - (0.68 - 0.466))


def test_saturation_margin_is_vds_minus_vdsat():
    figures = op.device_figures("nmos", v_d=0.30, v_g=0.7, v_s=0.10, vth=0.5, vdsat=0.12)
    assert figures["saturation"] == pytest.approx(0.08)
    figures = op.device_figures("pmos", v_d=1.40, v_g=0.9, v_s=1.62, vth=0.6, vdsat=0.25)
    assert figures["saturation"] == pytest.approx(-0.03)


# judging the worst row of each kind

def rows(overdrive=(0.30, 0.20), saturation=(0.05,), cut=(0.6,)):
    table = [("hold", "m2", f"switch{index}", "overdrive", value) for index, value in enumerate(overdrive)]
    table += [("write", "z0", f"device{index}", "saturation", value) for index, value in enumerate(saturation)]
    table += [("capped", "p2", f"cascode{index}", "cut", value) for index, value in enumerate(cut)]
    return table


def test_overdrive_just_under_the_limit_fails():
    worst = op.judge(rows(overdrive=(0.30, 0.149)))
    assert worst["overdrive"][0] == pytest.approx(0.149)
    assert worst["overdrive"][-1] is False


def test_overdrive_at_the_limit_passes():
    assert op.judge(rows(overdrive=(0.30, 0.15)))["overdrive"][-1] is True


def test_cut_margin_just_under_the_limit_fails():
    assert op.judge(rows(cut=(0.6, 0.299)))["cut"][-1] is False
    assert op.judge(rows(cut=(0.6, 0.30)))["cut"][-1] is True


def test_negative_saturation_margin_fails():
    assert op.judge(rows(saturation=(0.05, -0.001)))["saturation"][-1] is False


@pytest.mark.parametrize("values", [(0.40, 0.17), (0.17, 0.40)])
def test_worst_switch_is_found_in_either_order(values):
    worst = op.judge(rows(overdrive=values))["overdrive"]
    assert worst[0] == pytest.approx(0.17)
    assert worst[3] == f"switch{values.index(0.17)}"


def test_a_kind_with_no_device_fails():
    with pytest.raises(op.BenchError, match="cut"):
        op.judge(rows(cut=()))


def test_a_figure_that_is_not_a_number_fails():
    with pytest.raises(op.BenchError):
        op.judge(rows(overdrive=(0.3, math.nan)))


def test_an_unknown_kind_of_figure_fails():
    with pytest.raises(op.BenchError, match="no limit"):
        op.judge(rows() + [("hold", "m2", "x", "leakage", 1.0)])


# ngspice output

def test_echoed_values_are_read():
    text = (CASES / "memory_cell_op_output.txt").read_text()
    values = op.parse_values(text, ["write_m2.v_g", "write_m2.bus_switch_vth"])
    assert values == {"write_m2.v_g": pytest.approx(0.466089), "write_m2.bus_switch_vth": pytest.approx(0.582863)}


def test_a_missing_value_fails():
    text = (CASES / "memory_cell_op_output.txt").read_text()
    with pytest.raises(op.BenchError, match="write_p2.v_g"):
        op.parse_values(text, ["write_m2.v_g", "write_p2.v_g"])


@pytest.mark.parametrize("garbled", ["nan", "1.2.3", "-", "inf", "0x10"])
def test_a_garbled_value_fails(garbled):
    with pytest.raises(op.BenchError, match="write_m2.v_g"):
        op.parse_values(f"write_m2.v_g = {garbled}\n", ["write_m2.v_g"])


def test_empty_output_fails():
    with pytest.raises(op.BenchError, match="no value"):
        op.parse_values("", ["write_m2.v_g"])


# set-up

def test_the_corner_comes_from_the_locked_limits():
    assert op.slow_cold_corner("sky130") == ("ss", 1.62, -40.0)
    assert op.slow_cold_corner("ihp-sg13g2") == ("ss", 1.08, -40.0)


def test_an_unknown_kit_has_no_sizing():
    with pytest.raises(op.BenchError, match="nokit"):
        op.load_sizing("nokit")


def test_the_sky130_netlist_is_the_committed_view():
    view = Path(__file__).resolve().parents[1] / "views" / "sky130" / "memory_cell.spice"
    assert op.cell_netlist("sky130") == view.read_text()


def test_the_ihp_netlist_is_the_generators_with_every_device_of_the_sizing_file():
    sizing = op.load_sizing("ihp-sg13g2")
    text = op.cell_netlist("ihp-sg13g2")
    assert text.startswith("* memory_cell on ihp-sg13g2: written by slicetile from its generator")
    for name, (kind, w, l, m) in sizing["devices"].items():
        model = op.KITS["ihp-sg13g2"]["cards"][kind]
        assert f"Xm0 d g s b {model} w={w:g}u l={l:g}u m={m}" in text, name
    lines = text.splitlines()
    assert sum(" cap_cmim " in line for line in lines) == 1
    assert sum(" rhigh " in line for line in lines) == 1
    assert f".subckt memory_cell {' '.join(op.design.PORTS)}" in lines
    assert "Xcstore store vss memory_cell_cstore" in lines
    assert "Xrstore store g vss memory_cell_rstore" in lines


def test_a_kit_the_cell_cannot_build_fails():
    with pytest.raises(op.BenchError, match="nokit"):
        op.cell_netlist("nokit")


def test_the_drawn_rhigh_gives_the_sizing_files_resistance(tmp_path):
    if not shutil.which("ngspice") or not os.environ.get("PDK_ROOT"):
        pytest.fail("ngspice and PDK_ROOT are needed")
    ohms = op.load_sizing("ihp-sg13g2")["storage"]["series_resistance"]
    (card,) = [line.split(maxsplit=4)[4] for line in op.cell_netlist("ihp-sg13g2").splitlines() if " rhigh " in line]
    (tmp_path / ".spiceinit").write_text(op.spiceinit("ihp-sg13g2"))
    deck = tmp_path / "rhigh.sp"
    deck.write_text("\n".join([
        "* one rhigh", *op.model_lines("ihp-sg13g2", "tt", "typ", "typ"), "V1 a 0 0.01",
        f"X1 a 0 0 {card}",
        ".control", "op", "let q0 = -0.01 / i(V1)", 'echo "ohms = $&q0"', ".endc", ".end", ""]))
    text, _ = op.run_ngspice(deck, tmp_path / "rhigh.log")
    assert op.parse_values(text, ["ohms"])["ohms"] == pytest.approx(ohms, rel=0.005)


def test_a_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(op.BenchError, match="PDK_ROOT"):
        op.model_lines("ihp-sg13g2", "ss")


def test_a_failing_ngspice_run_fails(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken deck\nR1 a 0 1k\nV1 a 0 dc 1\nX1 a nosuchsubcircuit\n.control\nop\n.endc\n.end\n")
    with pytest.raises(op.BenchError):
        op.run_ngspice(deck, tmp_path / "broken.log")


# one point against a hand calculation

def test_overdrive_of_one_switch_against_a_hand_calculation(tmp_path):
    """One sg13_lv_pmos of 1/0.13 um at ss, -40 C, source at 0.8 V, gate at 0 V, n-well at 1.08 V.

    The kit's PSP model printed Vth = 0.583 V for this bias, so by hand the overdrive is
    0.800 - 0.000 - 0.583 = 0.217 V. A swapped sign would give -0.217 V.
    """
    if not shutil.which("ngspice") or not os.environ.get("PDK_ROOT"):
        pytest.fail("ngspice and PDK_ROOT are needed")
    (tmp_path / ".spiceinit").write_text(op.spiceinit("ihp-sg13g2"))
    deck = tmp_path / "switch.sp"
    deck.write_text("\n".join([
        "* one PMOS switch", *op.model_lines("ihp-sg13g2", "ss"), ".temp -40",
        "Vw w 0 1.08", "Vs s 0 0.8", "Vg g 0 0", "Vd d 0 0.75",
        f"X1 d g s w {op.device_card('ihp-sg13g2', 'pmos', 1.0, 0.13, 1)}",
        ".control", "op", "let q0 = @n.x1.nsg13_lv_pmos[vth]", 'echo "vth = $&q0"',
        "let q1 = @n.x1.nsg13_lv_pmos[vdss]", 'echo "vdsat = $&q1"', ".endc", ".end", ""]))
    text, _ = op.run_ngspice(deck, tmp_path / "switch.log")
    values = op.parse_values(text, ["vth", "vdsat"])
    figures = op.device_figures("pmos", 0.75, 0.0, 0.8, values["vth"], values["vdsat"])
    assert figures["overdrive"] == pytest.approx(0.217, abs=0.005)


# the report

def written_values(sizing):
    """Every value that a run of both decks echoes, made up but complete."""
    volts = {"g": 0.80, "d": 1.20, "s": 0.15, "pq": 1.30, "pcg": 0.50}
    values = {}
    for state in op.STATES:
        for tag, current in op.CURRENTS.items():
            copy, _, ports = op.copy_lines("sky130", sizing, state, tag, current)
            for name in op.probes("sky130", sizing, copy, ports, state):
                net = name[2:] if name.startswith("v_") else None
                if net is not None:
                    values[f"{copy}.{name}"] = volts.get(net, 0.0 if net.endswith("_n") else 1.15)
                elif name.endswith("_vth"):
                    values[f"{copy}.{name}"] = -0.6 if "switch" in name or "off" in name else 0.5
                elif name.endswith("_vdsat"):
                    values[f"{copy}.{name}"] = 0.1
                else:
                    values[f"{copy}.{name}"] = -current * sizing["currents"]["reference"]
            values[f"{copy}.v_g"] = volts["g"] + 0.01 * current
    return values


@pytest.fixture
def result():
    sizing = op.load_sizing("sky130")
    values = written_values(sizing)
    worst = op.judge(op.figure_rows(sizing, values, list(op.STATES)))
    return {"sizing": sizing, "values": values, "corner": ("ss", 1.62, -40.0), "worst": worst}


def test_run_name_gives_command_date_and_tree(monkeypatch):
    monkeypatch.setattr(op, "tree", lambda: "commit abc1234 with uncommitted changes")
    name = op.run_name(["--report", "doc/memory_cell_op.rst"])
    assert re.fullmatch(r"``python3 benches/memory_cell_op.py --report doc/memory_cell_op.rst`` on "
                        r"\d{4}-\d\d-\d\d on commit abc1234 with uncommitted changes", name)


def test_report_begins_with_its_generator_and_the_run(result):
    text = op.report_text("``python3 benches/memory_cell_op.py --report x.rst`` on 2026-12-20 on commit abc1234",
                          {"sky130": result})
    lines = text.splitlines()
    assert lines[0] == ".. Generated by benches/memory_cell_op.py --report; do not edit."
    assert "Run: ``python3 benches/memory_cell_op.py --report x.rst`` on 2026-12-20 on commit abc1234." in lines
    assert "(process ss, 1.62 V, -40 C), with Vbus at 1.15 V." in " ".join(lines)


def test_report_cell_agrees_with_the_judged_figure(result):
    sizing, values = result["sizing"], result["values"]
    judged = {(state, tag, device, figure): value for state, tag, device, figure, value in
              op.figure_rows(sizing, values, list(op.STATES))}
    bias = op.device_bias(sizing, values, "write", "p2", "bus_switch")
    assert bias["overdrive"] == pytest.approx(judged[("write", "p2", "bus_switch", "overdrive")])
    assert bias["overdrive"] == pytest.approx(bias["source"] - bias["gate"] - bias["vth"])
    cell = op.sum_text("overdrive", bias)
    assert cell == f"{bias['source']:.3f} - {bias['gate']:.3f} - {bias['vth']:.3f} = {bias['overdrive']:.3f}"
    assert cell in op.report_text("run", {"sky130": result})


def test_hand_check_line_adds_up(result):
    line = op.hand_check(result["sizing"], result["values"])
    numbers = [float(value) for value in re.findall(r"(-?\d+\.\d+) V", line)]
    assert line.startswith("hand check: bus_switch in write at +2R: source ")
    assert numbers[0] - numbers[1] - numbers[2] == pytest.approx(numbers[3], abs=0.0015)


def test_a_failed_kit_gives_its_error_instead_of_tables(result):
    text = op.report_text("run", {"sky130": {"error": "ngspice exited with 1; see write.log"}, "ihp-sg13g2": result})
    failed = text[text.index("sky130\n------"):text.index("ihp-sg13g2\n----------")]
    assert "ngspice exited with 1; see write.log" in failed
    assert "list-table" not in failed
    assert "list-table" in text[text.index("ihp-sg13g2\n----------"):]


@pytest.mark.parametrize("key", ["write_p2.v_pcg", "read_m2.i_read", "hold_z0.sink_off_vth", "write_m2.branch_sink_vdsat"])
def test_a_missing_figure_stops_the_report(result, key):
    del result["values"][key]
    with pytest.raises(op.BenchError, match=re.escape(key)):
        op.report_text("run", {"sky130": result})


def test_a_figure_that_is_not_a_number_stops_the_report(result):
    result["values"]["compare_m2.v_pq"] = math.nan
    with pytest.raises(op.BenchError, match="compare_m2.v_pq"):
        op.report_text("run", {"sky130": result})


def test_report_of_a_failed_kit_is_written_and_the_run_fails(monkeypatch, tmp_path, capsys, result):
    def run_kit(kit, out):
        if kit == "ihp-sg13g2":
            raise op.BenchError("PDK_ROOT is not set to the kits' folder")
        return result["sizing"], result["values"], result["corner"], 1.0

    monkeypatch.setattr(op, "run_kit", run_kit)
    monkeypatch.setattr(op, "tree", lambda: "commit abc1234")
    report = tmp_path / "memory_cell_op.rst"
    assert op.main(["--report", str(report)]) == 1
    text = report.read_text()
    assert "The run on ihp-sg13g2 failed, so it has no figures: PDK_ROOT is not set" in text
    out = capsys.readouterr().out
    assert "ihp-sg13g2: FAIL PDK_ROOT" in out and "  hand check: bus_switch in write at +2R" in out


def test_a_value_missing_from_the_run_fails_its_kit_in_the_report(monkeypatch, tmp_path, capsys, result):
    del result["values"]["write_m2.v_pcg"]
    monkeypatch.setattr(op, "run_kit", lambda kit, out: (result["sizing"], result["values"], result["corner"], 1.0))
    monkeypatch.setattr(op, "tree", lambda: "commit abc1234")
    report = tmp_path / "memory_cell_op.rst"
    assert op.main(["--kit", "sky130", "--report", str(report)]) == 1
    text = report.read_text()
    assert "The run on sky130 failed" in text and "write_m2.v_pcg" in text
    assert "list-table" not in text
