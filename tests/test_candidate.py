import dataclasses
import os
import re
import shutil
import sys
import types

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))

import candidate  # noqa: E402
import ffloop  # noqa: E402
import gmid  # noqa: E402

sys.path.insert(0, HERE)
from test_ffloop import frozen_gate_circuit  # noqa: E402


# CELLS AS THE LEAD EDITS THEM

@pytest.fixture
def cell_root(tmp_path):
    shutil.copytree(os.path.join(ROOT, "cells"), tmp_path / "cells")
    return tmp_path


def edit_erramp(root, change):
    path = root / "cells" / "ldo_erramp.spice"
    path.write_text(change(path.read_text()))


def test_new_devices_do_not_break_the_reader(cell_root):
    edit_erramp(cell_root, lambda text: text.replace(
        ".ends", "XMcc n1 vh vin vin sky130_fd_pr__pfet_01v8 W=1 L=4\nXCx n1 vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5\n"
        ".ends"))
    cells = candidate.Cells(str(cell_root))
    assert "xmcc" in cells.loads and "xcx" in cells.unmodelled
    assert cells.cascode == "xmrc" and cells.gate_load == ["xmrep", "xmrc"]


def test_a_tail_drawn_as_two_instances_adds_up(cell_root):
    def split(text):
        line = next(line for line in text.splitlines() if line.startswith("XMtf2 "))
        half = re.sub(r"\bm=\d+", "m=8", line)
        return text.replace(line, half + "\n" + half.replace("XMtf2 ", "XMtf2b ", 1))
    edit_erramp(cell_root, split)
    cells = candidate.Cells(str(cell_root))
    assert cells.units["ff2"] == 16
    assert cells.tails["ff2"] == ["xmtf2", "xmtf2b"]
    assert "xmtf2b" not in cells.loads


def test_a_diode_replica_has_no_cascode(cell_root):
    edit_erramp(cell_root, lambda text: re.sub(r"^XMrep rep ", "XMrep gate ", re.sub(r"^XMrc .*$", "", text,
                                                                                         flags=re.M), flags=re.M))
    cells = candidate.Cells(str(cell_root))
    assert cells.cascode is None and cells.gate_load == ["xmrep"]


def test_a_replica_drain_left_open_fails(cell_root):
    edit_erramp(cell_root, lambda text: re.sub(r"^XMrc .*$", "", text, flags=re.M))
    with pytest.raises(candidate.CellError, match="cascode"):
        candidate.Cells(str(cell_root))


def test_a_missing_device_fails(cell_root):
    edit_erramp(cell_root, lambda text: re.sub(r"^XM3 .*$", "", text, flags=re.M))
    with pytest.raises(candidate.CellError, match="xm3"):
        candidate.Cells(str(cell_root))


def test_a_garbled_size_fails(cell_root):
    edit_erramp(cell_root, lambda text: re.sub(r"^(XMd2 .*) W=2 ", r"\1 W=two ", text, flags=re.M))
    with pytest.raises(candidate.CellError, match="unparsed"):
        candidate.Cells(str(cell_root))


# WIRING

ERRAMP = ".subckt ldo_erramp vin vss vref {extra}fb gate pbias nbias\n.ends\n"
CORE = ".subckt ldo_core vin vss vref fb gate\nXbias vin vss pbias nbias ldo_bias\nXamp vin vss vref {extra}fb gate " \
       "pbias nbias ldo_erramp\n.ends\n"
EXTRACTED = """* ldo_core, extracted by Magic
.subckt ldo_core vin vss vref fb gate
X0 vin pbias xamp_n2 vin sky130_fd_pr__pfet_01v8 w=1 l=2
Cw0 gate vin 30f
Cw1 xamp_n1 gate 1e-15
Cw2 xamp_n1 xbias_tail 2f
Cw3 fb xamp_n1 0.5f
Cw4 vin gate 3f
Cw5 {vrs} gate 2f
.ends ldo_core
"""


def wiring_case(tmp_path, soft_start):
    extra = "vrs " if soft_start else ""
    paths = {"ldo_erramp": tmp_path / "erramp.spice", "ldo_core": tmp_path / "core.spice"}
    paths["ldo_erramp"].write_text(ERRAMP.format(extra=extra))
    paths["ldo_core"].write_text(CORE.format(extra=extra))
    extracted = tmp_path / "ldo_core.spice"
    extracted.write_text(EXTRACTED.format(vrs="xamp_vrs" if soft_start else "vref"))
    return extracted, types.SimpleNamespace(paths={name: str(path) for name, path in paths.items()})


@pytest.mark.parametrize("soft_start", [False, True])
def test_wiring_on_the_amplifier_nodes(tmp_path, soft_start):
    path, cells = wiring_case(tmp_path, soft_start)
    wiring = candidate.Wiring(str(path), cells)
    assert wiring.total("gate") == pytest.approx(36e-15)
    assert wiring.total("n1") == pytest.approx(3.5e-15)
    assert wiring.capacitors[("gate", "vref")] == pytest.approx(2e-15)

    # n1 reaches a bias net, which is AC ground, and fb
    network = ffloop.Network(candidate.AC_GROUNDS, "fb")
    network.admittance("n1", "vss", 1e-3)
    wiring.stamp(network)
    conductance, capacitance = network.matrices()
    index = network.names.index("n1")
    assert capacitance[index, index] == pytest.approx(3.5e-15)
    assert capacitance[0, index] == pytest.approx(-0.5e-15)


def test_divider_wiring_adds_to_fb(tmp_path):
    # The divider's capacitance on fb counts; its capacitance between other nets does not.
    path, cells = wiring_case(tmp_path, False)
    before = candidate.Wiring(str(path), cells).total("fb")
    path.write_text(path.read_text() + ".subckt ldo_divider vout fb vss vin\nC1 fb vss 10f\nC2 fb vout 3f\n"
                    "C3 t21 vout 4f\n.ends\n")
    wiring = candidate.Wiring(str(path), cells)
    assert wiring.total("fb") == pytest.approx(before + 13e-15)
    assert wiring.capacitors[("", "fb")] >= 13e-15


def test_garbled_wiring_fails(tmp_path):
    path, cells = wiring_case(tmp_path, False)
    path.write_text(path.read_text().replace("0.5f", "half"))
    with pytest.raises(candidate.CellError, match="unparsed"):
        candidate.Wiring(str(path), cells)
    path.write_text(".subckt other a b\nC1 a b 1f\n.ends\n")
    with pytest.raises(candidate.CellError, match="no wiring"):
        candidate.Wiring(str(path), cells)
    path.write_text(".subckt ldo_divider vout fb vss vin\nC1 fb vss 10f\n.ends\n")
    with pytest.raises(candidate.CellError, match="no wiring"):
        candidate.Wiring(str(path), cells)


# GATE LOAD AND AMPLIFIER RUNS

def gate_load_case(path, current):
    names = ["xmrep", "xmrc"]
    gate = np.arange(0.0, 1.8001, 0.01)
    columns = candidate.gate_load_columns(names)
    rows = np.zeros((len(gate), len(columns)))
    rows[:, 0], rows[:, 1], rows[:, 2] = gate, gate + 0.2, current(gate)
    gmid.write_csv(str(path), columns, rows.tolist())
    return names


def test_gate_load_conductance_is_the_slope(tmp_path):
    path = tmp_path / "gate_load_tt.csv"
    names = gate_load_case(path, lambda gate: 1e-5 * (1.8 - gate))
    table = candidate.GateLoadTable(str(path), names)
    point = table.at(1.0)
    assert point["current"] == pytest.approx(8e-6)
    assert point["conductance"] == pytest.approx(1e-5)
    with pytest.raises(gmid.TableError):
        table.at(1.9)


def test_gate_load_that_sinks_or_lacks_a_device_fails(tmp_path):
    path = tmp_path / "gate_load_tt.csv"
    names = gate_load_case(path, lambda gate: 1e-5 * (1.0 - gate))
    with pytest.raises(gmid.TableError, match="sinks"):
        candidate.GateLoadTable(str(path), names)
    gate_load_case(path, lambda gate: 1e-5 * (1.8 - gate))
    with pytest.raises(gmid.TableError, match="header"):
        candidate.GateLoadTable(str(path), ["xmrep"])


def amplifier_case(path, digest, **changes):
    values = {"n1_floor": 0.34, "n1_ceiling": 0.7, "stage1_tail": 4.8e-7, "clamp_share": 1.5e-7, "unit_stage2": 1e-6,
              "unit_ff2": 1e-6, "unit_ff3": 1.01e-6, **changes}
    rows = [[name, str(value)] for name, value in values.items() if value is not None] + [["cells", digest]]
    gmid.write_csv(str(path), candidate.AMPLIFIER_COLUMNS, rows)


def test_amplifier_run_reads_its_figures(tmp_path):
    path = tmp_path / "amplifier_tt.csv"
    amplifier_case(path, "abc")
    run = candidate.AmplifierRun(str(path), "abc")
    assert (run["n1_floor"], run["n1_ceiling"], run["unit_ff3"]) == (0.34, 0.7, 1.01e-6)


@pytest.mark.parametrize("digest, changes, message", [
    ("other", {}, "other cells"),
    ("abc", {"unit_ff2": None}, "unit_ff2"),
    ("abc", {"clamp_share": None}, "clamp_share"),
    ("abc", {"stage1_tail": "lots"}, "stage1_tail"),
    ("abc", {"n1_floor": 0.8}, "floor"),
])
def test_stale_or_garbled_amplifier_run_fails(tmp_path, digest, changes, message):
    path = tmp_path / "amplifier_tt.csv"
    amplifier_case(path, digest, **changes)
    with pytest.raises(gmid.TableError, match=message):
        candidate.AmplifierRun(str(path), "abc")


# BENCH FIGURES

VALUES = """row,where,value,unit,netlist
phase_margin,tt iload=100u temp=27.0 vdd=1.8,69.0415,deg,schematic
phase_margin,tt iload=1m temp=27.0 vdd=1.8,59.93,deg,schematic
phase_margin,ss_cold iload=1m temp=-40.0 vdd=1.62,57.1,deg,schematic
phase_floor,tt iload=1m temp=27.0 vdd=1.8,-120.07,deg,schematic
"""


def test_bench_figure_by_row_and_point(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    values = candidate.read_values(str(path))
    assert candidate.bench_figure(values, "phase_margin", "tt", 1.8, 27, 1e-3) == pytest.approx(59.93)
    assert candidate.bench_figure(values, "phase_margin", "tt", 1.8, 27, 0.1e-3) == pytest.approx(69.0415)
    with pytest.raises(candidate.BenchError, match="0 figures"):
        candidate.bench_figure(values, "phase_margin", "tt", 1.8, 27, 5e-3)
    path.write_text(VALUES + VALUES.splitlines()[2] + "\n")
    with pytest.raises(candidate.BenchError, match="2 figures"):
        candidate.bench_figure(candidate.read_values(str(path)), "phase_margin", "tt", 1.8, 27, 1e-3)


@pytest.mark.parametrize("line", ["phase_margin,tt iload=1m temp=27.0 vdd=1.8,sixty,deg,schematic",
                                  "phase_margin,tt iload temp=27.0 vdd=1.8,60,deg,schematic",
                                  "phase_margin,60"])
def test_garbled_values_fail(tmp_path, line):
    path = tmp_path / "values.csv"
    path.write_text(VALUES + line + "\n")
    with pytest.raises(candidate.BenchError, match="unparsed"):
        candidate.read_values(str(path))
    with pytest.raises(candidate.BenchError, match="missing"):
        candidate.read_values(str(tmp_path / "none.csv"))


def test_rows_of_the_benches_figures():
    assert candidate.row_name("stability.pm_deg") == "phase_margin"
    assert candidate.row_name("loadstep.undershoot_mv") == "undershoot"
    with pytest.raises(candidate.BenchError):
        candidate.row_name("loadstep.no_such_figure")


def test_agreement_bounds():
    model = {("pm", "tt", 1000.0): 60.0, ("pm", "tt", 5000.0): 60.0, ("undershoot", "tt", None): 100.0,
             ("overshoot", "tt", None): 100.0, ("undershoot", "ff_hot", None): 100.0}
    bench = {("pm", "tt", 1000.0): 57.1, ("pm", "tt", 5000.0): 63.1, ("undershoot", "tt", None): 110.0,
             ("overshoot", "tt", None): 111.2, ("undershoot", "ff_hot", None): candidate.BenchError("missing run")}
    lines, failures = candidate.compare(model, bench)
    assert len(lines) == 5
    assert [failure.split(":")[0] for failure in failures] == ["pm at tt, 5 mA", "overshoot at tt",
                                                               "undershoot at ff_hot not compared (bench"]


def test_benches_that_cannot_run_fail(tmp_path):
    broken = tmp_path / "broken"
    broken.write_text("#!/bin/sh\nexit 2\n")
    broken.chmod(0o755)
    failures = candidate.run_benches(str(tmp_path), str(broken), 1)
    assert len(failures) == 2 * len(gmid.CORNERS)

    # An end of 1 is a missed row, which leaves the figures to decide; "false" writes none.
    assert candidate.run_benches(str(tmp_path), "false", 1) == []
    figures, netlists = candidate.read_benches(str(tmp_path))
    assert netlists == {}
    assert len(figures) == 5 * len(gmid.CORNERS)
    assert all(isinstance(figure, candidate.BenchError) for figure in figures.values())
    _, disagreements = candidate.compare({key: 60.0 for key in figures}, figures)
    assert len(disagreements) == len(figures)


# BEHAVIOURAL PIECES

def test_surface_interpolates_in_both_voltages():
    axis = np.linspace(0.0, 1.0, 11)
    surface = ffloop._Surface(axis, [0.2, 0.6], [axis, 3 * axis])
    assert surface(0.55, 0.4) == pytest.approx(2 * 0.55)
    assert surface(0.55, 1.5) == pytest.approx(3 * 0.55)
    with pytest.raises(ffloop.LoopError):
        ffloop._Surface(axis, [0.6, 0.2], [axis, axis])


def test_network_body_transconductance():
    # source follower into a conductance with its body at ground: gm / (gm + gmb + gds + G)
    gm, gmb, gds, load = 1e-3, 2e-4, 1e-5, 1e-4
    network = ffloop.Network(("vss", "vdd"), "in")
    network.mos("vdd", "in", "out", gm, gds, 0.0, 0.0, 0.0, body="vss", gmb=gmb)
    network.admittance("out", "vss", load)
    gain = network.voltage(np.array([1.0]), "out")[0]
    assert gain.real == pytest.approx(gm / (gm + gmb + gds + load), rel=1e-12)


def test_n1_window_holds():
    circuit = frozen_gate_circuit(1e-9, ffloop.STEP_LOW)
    model = ffloop._Model(dataclasses.replace(circuit, n1_floor=0.5, n1_ceiling=0.8), 1.1)
    assert model.clamp((0.2, 0.6, 1.1, 1.2, 0.6))[0] == 0.5
    assert model.clamp((1.5, 0.6, 1.1, 1.2, 0.6))[0] == 0.8
    with pytest.raises(ffloop.LoopError, match="window"):
        ffloop._Model(dataclasses.replace(circuit, n1_floor=0.75, n1_ceiling=0.8), 1.1)
