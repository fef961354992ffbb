import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

MODEL = os.path.join(ROOT, "model", "ldo.sv")
TYPICAL = os.path.join(ROOT, "model", "ldo_params_tt.txt")
EXAMPLE = os.path.join(ROOT, "model", "ldo_example_tb.sv")
DRIVE = os.path.join(ROOT, "tests", "cases", "ldo_drive_tb.sv")

VIN = 1.8
VREF = 0.6
LIGHT, HEAVY = 100e-6, 5e-3
LOAD_STEP = [(0, LIGHT), (2000, LIGHT), (2100, HEAVY), (7000, HEAVY), (7100, LIGHT)]  # ns, A
PASS_LINE = re.compile(r"ldo_example_tb: PASS, vout (\S+) V, undershoot (\S+) mV, overshoot (\S+) mV")
FAILED_LINE = re.compile(r"ldo_example_tb: (.+), vout (\S+) V at (\S+) us is outside")


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def run(command, cwd=None):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


# SYNTHETIC REGULATOR
# Every curve is linear and the operating point is an exact equilibrium: n1, n2 and fb at 0.6 V,
# gate and vout at 1.2 V, 110 uA through the pass device (0.1 mA load and 10 uA into the divider).
# Each path's gain is chosen so that it alone gives 20 mA of pass current per volt of vout, with
# n1, n2 and gate poles fast against the output's crossover.

PASS_GM, PASS_VT = 25e-3, 0.5956  # A/V, V
PULL_UP_G = 250e-6                # gate to vin, A/V of VSG
SINK_GM = 250e-6                  # stage 3, A/V of n2
N2_G, STAGE2_GM = 100e-6, 100e-6
N1_G = 250e-6
PASS_CG = 0.7e-12
AXIS = np.arange(19) * 0.1        # 0 to 1.8 V
TINY = 1e-12                      # tail and gm of a path left out

BASE = {
    "format": 1,
    "it1": TINY, "gm1": TINY, "vos1": 0.0, "c1": 0.5e-12, "p1a": 1e12, "p1b": 1e12,
    "it2": TINY, "gmf2": TINY, "vos2": 0.0, "c2": 0.2e-12, "pf2a": 1e12, "pf2b": 1e12,
    "it3": TINY, "gmf3": TINY, "vos3": 0.0, "pf3a": 1e12, "pf3b": 1e12,
    "i3max": 1.0,
    "cg_core": 0.2e-12, "c_fb_core": 0.1e-12,
    "c_ref": 0.1e-12, "c_fb_ref": 0.0,
    "cout": 298e-12,
    "n1_op": 0.6, "n2_op": 0.6, "gate_op": 1.2, "fb_op": 0.6, "vout_op": 1.2,
    "r_upper": 60e3, "r_lower": 60e3, "c_bypass": 0.11e-12, "c_tap": 0.01e-12,
    "r_source": 0.0, "r_drain": 0.0, "r_cap": 0.0, "c_wire": 2e-12, "c_gate_wire": 0.1e-12,
    "release_vin": 1.2, "holdoff": 2e-6, "ramp_rate": 1e5, "undervoltage_vin": 1.1,
}

PATHS = {"stage1": ("it1", "gm1", 4e-4), "ff2": ("it2", "gmf2", 1.6e-4), "ff3": ("it3", "gmf3", 4e-4)}


def synthetic(*paths, **changes):
    """Scalars of the linear regulator with the named paths closing the loop, each far from its tail."""
    scalars = dict(BASE)
    for path in paths:
        tail, gm, value = PATHS[path]
        scalars[tail] = 1.0
        scalars[gm] = value
    scalars.update(changes)
    return scalars


def parameter_lines(scalars):
    lines = [f"{name} {float(value)!r}" for name, value in scalars.items()]
    curves = {
        "n1_load": N1_G * (BASE["n1_op"] - AXIS),
        "stage2": -STAGE2_GM * (AXIS - BASE["n1_op"]),
        "n2_load": N2_G * (BASE["n2_op"] - AXIS),
        "pull_up": PULL_UP_G * AXIS,
        "pass_cg": np.full(len(AXIS), PASS_CG),
        "clamp": np.zeros(len(AXIS)),
    }
    for name, values in curves.items():
        lines += [f"{name}_start 0", f"{name}_step 0.1", f"{name}_count {len(AXIS)}"]
        lines += [f"{name} {float(value)!r}" for value in values]

    # pass current independent of VSD, stage 3 independent of gate
    grids = {"pass": (("vsg", "vsd"), PASS_GM * (AXIS - PASS_VT)), "stage3": (("n2", "gate"), SINK_GM * AXIS)}
    for name, ((first, second), row) in grids.items():
        lines += [f"{name}_{first}_start 0", f"{name}_{first}_step 0.1", f"{name}_{first}_count {len(AXIS)}",
                  f"{name}_{second}_start 0", f"{name}_{second}_step 1.8", f"{name}_{second}_count 2"]
        lines += [f"{name} {float(value)!r}" for value in np.tile(row, 2)]
    return lines


def write_lines(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def divider_ratio(scalars):
    return scalars["r_lower"] / (scalars["r_upper"] + scalars["r_lower"])


def static_shifts(scalars, load_change):
    """DC shifts of vout, n1, n2 and gate for a change of load current, from the linear equations."""
    ratio = divider_ratio(scalars)
    n2_per_error = (scalars["gmf2"] + STAGE2_GM / N1_G * scalars["gm1"]) / N2_G
    gate_per_error = (scalars["gmf3"] + SINK_GM * n2_per_error) / PULL_UP_G
    gain = PASS_GM * ratio * gate_per_error + 1 / (scalars["r_upper"] + scalars["r_lower"])
    vout = -load_change / gain
    error = ratio * vout
    n1 = scalars["gm1"] * error / N1_G
    n2 = (-STAGE2_GM * n1 - scalars["gmf2"] * error) / N2_G
    gate = (scalars["gmf3"] * error - SINK_GM * n2) / PULL_UP_G
    return {"vout": vout, "n1": n1, "n2": n2, "gate": gate}


# CLOSED FORM OF THE FF3 LOOP
# With stage 1 and ff2 left out, n1 and n2 stay put and fb is vout times the divider ratio at every
# frequency, so gate and vout are the only states.

def ff3_loop(scalars):
    ratio = divider_ratio(scalars)
    gate_c = scalars["cg_core"] + scalars["c_gate_wire"] + PASS_CG
    out_c = scalars["cout"] + scalars["c_wire"] + scalars["c_bypass"] * (1 - ratio)
    gmf3 = scalars["gmf3"]
    matrix = np.array([[-PULL_UP_G / gate_c, gmf3 * ratio / gate_c],
                       [-PASS_GM / out_c, -1 / ((scalars["r_upper"] + scalars["r_lower"]) * out_c)]])
    constant = np.array([(PULL_UP_G * VIN - gmf3 * VREF - SINK_GM * scalars["n2_op"]) / gate_c,
                         PASS_GM * (VIN - PASS_VT) / out_c])
    per_amp = np.array([0.0, -1 / out_c])
    return matrix, constant, per_amp


def linear_response(matrix, constant, per_amp, points, start, times):
    """States of x' = A x + c + b iload(t) at the given times, iload piecewise linear through the
    points (s, A) and held after the last. Each segment is solved exactly: a particular solution
    p + q t for its ramp plus the eigen-modes."""
    values, vectors = np.linalg.eig(matrix)
    inverse = np.linalg.inv(vectors)
    states = np.empty((len(times), len(start)))
    state = np.asarray(start, dtype=float)
    bounds = list(points) + [(np.inf, points[-1][1])]
    for (begin, current), (end, following) in zip(bounds, bounds[1:]):
        rate = 0.0 if np.isinf(end) else (following - current) / (end - begin)
        slope = -np.linalg.solve(matrix, per_amp * rate)
        offset = np.linalg.solve(matrix, slope - constant - per_amp * current)
        modes = inverse @ (state - offset)

        def at(elapsed):
            return offset + slope * elapsed + np.real(vectors @ (np.exp(values * elapsed) * modes))

        for index in np.nonzero((times >= begin) & (times < end))[0]:
            states[index] = at(times[index] - begin)
        if not np.isinf(end):
            state = at(end - begin)
    return states


def test_linear_response_of_a_known_lag():
    # one pole at 1/tau driven by a ramp: x = r (t - tau (1 - exp(-t/tau)))
    tau, rate = 2e-6, 3.0
    times = np.linspace(0, 10e-6, 101)
    states = linear_response(np.array([[-1 / tau]]), np.array([0.0]), np.array([1 / tau]),
                             [(0.0, 0.0), (20e-6, rate * 20e-6)], [0.0], times)
    assert states[:, 0] == pytest.approx(rate * (times - tau * (1 - np.exp(-times / tau))), abs=1e-12)


# MODEL UNDER ICARUS

@pytest.fixture(scope="module")
def drive_binary(tmp_path_factory):
    directory = tmp_path_factory.mktemp("drive")
    binary = str(directory / "drive.vvp")
    status, text = run([tool("iverilog"), "-g2012", "-o", binary, MODEL, DRIVE])
    assert status == 0, text
    return directory, binary


@pytest.fixture(scope="module")
def drive(drive_binary):
    """Runs the model from a table of (ns, vin, vref, iload) rows and returns its nodes each ns."""
    directory, binary = drive_binary
    vvp = tool("vvp")

    def simulate(name, params, rows, stop_ns, select=0):
        stimulus = directory / f"{name}.drive"
        stimulus.write_text("".join(f"{t} {vin!r} {vref!r} {load!r}\n" for t, vin, vref, load in rows))
        out = directory / f"{name}.txt"
        status, text = run([vvp, "-n", binary, f"+ldo_params={params}", f"+drive={stimulus}", f"+out={out}",
                            f"+stop_ns={stop_ns}", f"+sel={select}"])
        assert status == 0 and "FATAL" not in text, text
        table = measure.read_table(out)
        measure.rising(name, table["time"])
        assert table["time"][-1] == pytest.approx(stop_ns * 1e-9)
        return table

    return simulate


@pytest.fixture(scope="module")
def fatal(drive_binary):
    """Runs the model on a parameter file and returns the exit status and the output."""
    directory, binary = drive_binary
    stimulus = directory / "light.drive"
    stimulus.write_text(f"0 {VIN} {VREF} {LIGHT}\n")
    vvp = tool("vvp")

    def simulate(params):
        return run([vvp, "-n", binary, f"+ldo_params={params}", f"+drive={stimulus}",
                    f"+out={directory / 'light.txt'}", "+stop_ns=10"])

    return simulate


# CLOSED-FORM LOAD STEP

def test_load_step_matches_the_closed_form(tmp_path, drive):
    scalars = synthetic("ff3", gmf3=1e-3)  # 50 mA/V of vout, damping near 0.6
    params = write_lines(tmp_path / "ff3.txt", parameter_lines(scalars))
    rows = [(t, VIN, VREF, load) for t, load in LOAD_STEP]
    table = drive("ff3_step", params, rows, 12000)
    time = table["time"]

    matrix, constant, per_amp = ff3_loop(scalars)
    damping = -np.real(np.linalg.eigvals(matrix)) / np.abs(np.linalg.eigvals(matrix))
    assert np.all((damping > 0.5) & (damping < 0.8))
    points = [(t * 1e-9, load) for t, load in LOAD_STEP]
    expected = linear_response(matrix, constant, per_amp, points, [BASE["gate_op"], BASE["vout_op"]], time)
    gate, vout = expected[:, 0], expected[:, 1]

    undershoot, overshoot = measure.peak_figures(time, vout)
    assert 50 < undershoot < 200
    model_undershoot, model_overshoot = measure.peak_figures(time, table["vout"])
    assert model_undershoot == pytest.approx(undershoot, rel=0.02)
    assert model_overshoot == pytest.approx(overshoot, rel=0.02)

    # a factor of 2 on the gate or output capacitance moves vout by 2 mV or more
    assert np.max(np.abs(table["vout"] - vout)) < 1e-3
    assert np.max(np.abs(table["gate"] - gate)) < 2e-3


# SIGN OF EVERY PATH

def test_reference_step_moves_vout_by_the_divider_ratio(drive):
    scalars = {}
    with open(TYPICAL) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 2 and words[0] in ("r_upper", "r_lower"):
                scalars[words[0]] = float(words[1])
    assert sorted(scalars) == ["r_lower", "r_upper"]
    rows = [(0, VIN, VREF, LIGHT), (1000, VIN, VREF, LIGHT), (1010, VIN, VREF + 0.010, LIGHT)]
    table = drive("reference_step", TYPICAL, rows, 3500)
    time, vout = table["time"], table["vout"]
    before = measure.time_mean(time, vout, 0.5e-6, 1.0e-6)
    after = measure.time_mean(time, vout, 3.0e-6, 3.5e-6)
    assert after - before == pytest.approx(0.010 / divider_ratio(scalars), rel=0.02)
    assert np.ptp(vout[time >= 3.0e-6]) < 0.2e-3


@pytest.mark.parametrize("select, units", [(0b0001, 21), (0b1000, 24), (0b0000, 20), (0b0011, 20), (0b1111, 20)])
def test_tap_select_sets_vout(drive, select, units):
    # Exactly one select moves fb to its tap, units of forty above vss; any other pattern is tap 20.
    # The pass device cannot sink, so VOUT falls to a lower tap's level through the divider and load.
    rows = [(0, VIN, VREF, LIGHT)]
    table = drive(f"tap_{select}", TYPICAL, rows, 8000, select)
    vout = measure.time_mean(table["time"], table["vout"], 7.5e-6, 8.0e-6)
    assert vout == pytest.approx(VREF * 40 / units, rel=0.005)


@pytest.mark.parametrize("path", ["stage1", "ff2", "ff3"])
def test_each_path_alone_regulates(tmp_path, drive, path):
    scalars = synthetic(path)
    params = write_lines(tmp_path / f"{path}.txt", parameter_lines(scalars))
    rows = [(0, VIN, VREF, LIGHT), (500, VIN, VREF, LIGHT), (520, VIN, VREF, LIGHT + 0.5e-3)]
    table = drive(f"{path}_alone", params, rows, 2000)
    time = table["time"]

    # at rest at the operating point, then settled at the shifts of the linear equations
    expected = static_shifts(scalars, 0.5e-3)
    assert expected["vout"] == pytest.approx(-0.025, rel=0.01)
    for node, start in (("vout", "vout_op"), ("n1", "n1_op"), ("n2", "n2_op"), ("gate", "gate_op")):
        signal = table[node]
        assert measure.time_mean(time, signal, 0.3e-6, 0.5e-6) == pytest.approx(scalars[start], abs=1e-6)
        shift = measure.time_mean(time, signal, 1.8e-6, 2.0e-6) - scalars[start]
        assert shift == pytest.approx(expected[node], rel=0.03, abs=0.1e-3), node
        assert np.ptp(signal[time >= 1.5e-6]) < 0.2e-3, node


# MISSING AND GARBLED PARAMETER FILES

def test_synthetic_file_is_read(tmp_path, fatal):
    status, text = fatal(write_lines(tmp_path / "good.txt", parameter_lines(synthetic("ff3"))))
    assert status == 0, text


def test_missing_file_fails(tmp_path, fatal):
    status, text = fatal(tmp_path / "absent.txt")
    assert status != 0
    assert "ldo: cannot open parameter file" in text and "absent.txt" in text


def with_line(lines, index, line):
    return lines[:index] + [line] + lines[index:]


def without(lines, name, which=0):
    found = [index for index, line in enumerate(lines) if line.split()[0] == name]
    return lines[:found[which]] + lines[found[which] + 1:]


def replaced(lines, name, line):
    return [line if old.split()[0] == name else old for old in lines]


GARBLED = [
    pytest.param(lambda lines: with_line(lines, 5, "gm1"), r"line 6 is not a name and a number", id="bare name"),
    pytest.param(lambda lines: with_line(lines, 5, "gm1 fast"), r"line 6 is not a name and a number",
                 id="word for a value"),
    pytest.param(lambda lines: with_line(lines, 5, "4e-4 gm1"), r"line 6 is not a name and a number",
                 id="number first"),
    pytest.param(lambda lines: replaced(lines, "c2", "c2 0.2p"), r"line 11 is not a name and a number",
                 id="unit suffix"),
    pytest.param(lambda lines: replaced(lines, "c2", "c2 2e-13 4e-13"), r"line 11 is not a name and a number",
                 id="two numbers"),
    pytest.param(lambda lines: with_line(lines, 7, "gm4 1e-6"), r"line 8 names no parameter", id="unknown name"),
    pytest.param(lambda lines: lines + ["cout 300e-12"], r"cout given twice", id="duplicated scalar"),
    pytest.param(lambda lines: without(lines, "c2"), r"lacks c2", id="scalar left out"),
    pytest.param(lambda lines: replaced(lines, "n2_load_count", "n2_load_count 19.4"),
                 r"curve 2 has a count of 19.4 points", id="fractional count"),
    pytest.param(lambda lines: replaced(replaced(replaced(lines, "c_bypass", "c_bypass 0"), "c_tap", "c_tap 0"),
                                        "c_fb_core", "c_fb_core 0"), r"is not positive", id="tap with no capacitance"),
    pytest.param(lambda lines: replaced(lines, "c_wire", "c_wire -2e-12"), r"is negative", id="negative wire load"),
    pytest.param(lambda lines: without(lines, "n2_load", 7), r"curve 2 has 18 of 19 points",
                 id="curve a point short"),
    pytest.param(lambda lines: without(lines, "pass", 20), r"table 0 has 37 of 2 by 19 points",
                 id="table a point short"),
    pytest.param(lambda lines: without(lines, "holdoff"), r"lacks holdoff", id="soft-start entry left out"),
    pytest.param(lambda lines: replaced(lines, "release_vin", "release_vin 1.2V"),
                 r"line 39 is not a name and a number", id="soft-start entry with a unit"),
    pytest.param(lambda lines: lines + ["undervoltage_vin 1.0"], r"undervoltage_vin given twice",
                 id="soft-start entry duplicated"),
    pytest.param(lambda lines: replaced(lines, "ramp_rate", "ramp_rate 0"), r"soft-start .* out of range",
                 id="ramp that never rises"),
    pytest.param(lambda lines: replaced(lines, "holdoff", "holdoff -2e-6"), r"soft-start .* out of range",
                 id="negative hold-off"),
]


@pytest.mark.parametrize("garble, message", GARBLED)
def test_garbled_file_fails(tmp_path, fatal, garble, message):
    status, text = fatal(write_lines(tmp_path / "garbled.txt", garble(parameter_lines(synthetic("ff3")))))
    assert status != 0
    assert re.search(r"ldo: .*" + message, text), text


# SOFT-START
# The typical file with round soft-start figures: the ramp is let go at 1.2 V and takes 1 us to
# start, then rises at 0.3 V/us, so it reaches vref 3 us after the release. The supply first rests
# below the release point, dips to 1.15 V (above the undervoltage point of 1.1 V) and later to 1.0 V.

SOFT_START = {"release_vin": 1.2, "holdoff": 1e-6, "ramp_rate": 0.3e6, "undervoltage_vin": 1.1}
SUPPLY_RAMP = [(0, 0.0), (2000, 1.15), (6000, 1.15), (6500, 1.25), (7000, VIN),
               (11000, VIN), (11500, 1.15), (12500, 1.15), (13000, VIN),
               (14000, VIN), (14500, 1.0), (15500, 1.0), (16000, 1.2), (16500, VIN)]  # ns, V


@pytest.fixture(scope="module")
def supply_run(drive, tmp_path_factory):
    directory = tmp_path_factory.mktemp("supply")
    with open(TYPICAL) as handle:
        lines = handle.read().splitlines()
    for name, value in SOFT_START.items():
        lines = replaced(lines, name, f"{name} {value!r}")
    assert sum(line.split()[:1] == [name] for line in lines for name in SOFT_START) == len(SOFT_START)
    params = write_lines(directory / "soft_start.txt", lines)
    return drive("supply", params, [(t, level, VREF, LIGHT) for t, level in SUPPLY_RAMP], 20000)


def during(table, start_us, stop_us):
    inside = (table["time"] >= start_us * 1e-6) & (table["time"] <= stop_us * 1e-6)
    assert inside.sum() >= 10
    return table["vrs"][inside]


def test_reference_is_held_below_the_release_point_and_through_the_hold_off(supply_run):
    # released at 6.25 us, when the supply passes 1.2 V, and ramping from 7.25 us
    assert np.max(np.abs(during(supply_run, 0, 7.24))) == 0.0
    assert 0 < np.interp(7.3e-6, supply_run["time"], supply_run["vrs"]) < 0.02


def test_reference_ramps_at_its_rate(supply_run):
    time, vrs = supply_run["time"], supply_run["vrs"]
    assert np.interp(8.25e-6, time, vrs) == pytest.approx(0.3, abs=2e-3)
    assert np.interp(7.75e-6, time, vrs) == pytest.approx(0.15, abs=2e-3)
    assert np.max(np.abs(during(supply_run, 9.5, 14.43) - VREF)) < 2e-3
    band = (supply_run["time"] >= 10e-6) & (supply_run["time"] <= 11e-6)
    assert np.all((supply_run["vout"][band] > 1.164) & (supply_run["vout"][band] < 1.236))


def test_dip_below_the_undervoltage_point_rearms(supply_run):
    # the supply falls through 1.1 V at 14.4375 us and is back at 1.2 V at 16 us
    assert np.max(np.abs(during(supply_run, 14.45, 16.99))) == 0.0
    assert np.interp(18e-6, supply_run["time"], supply_run["vrs"]) == pytest.approx(0.3, abs=2e-3)
    assert np.max(np.abs(during(supply_run, 19.3, 20) - VREF)) < 2e-3


# EXAMPLE TESTBENCH

def example_figures(text):
    found = PASS_LINE.findall(text)
    assert len(found) == 1, text
    return [float(value) for value in found[0]]


@pytest.fixture(scope="module")
def verilator_example(tmp_path_factory):
    directory = tmp_path_factory.mktemp("verilator")
    status, text = run([tool("verilator"), "--binary", "--timing", "-Wno-fatal", "-j", "1", "--top-module",
                        "ldo_example_tb", MODEL, EXAMPLE, "-o", "ldo_example", "--Mdir", str(directory)])
    assert status == 0, text[-3000:]
    return str(directory / "ldo_example")


@pytest.fixture(scope="module")
def icarus_example_figures(tmp_path_factory):
    binary = str(tmp_path_factory.mktemp("icarus") / "example.vvp")
    status, text = run([tool("iverilog"), "-g2012", "-o", binary, MODEL, EXAMPLE])
    assert status == 0, text
    status, text = run([tool("vvp"), "-n", binary], cwd=ROOT)
    assert status == 0, text
    return example_figures(text)


def test_example_passes_in_icarus(icarus_example_figures):
    vout, undershoot, overshoot = icarus_example_figures
    assert 1.164 <= vout <= 1.236
    assert 0 < undershoot < 200 and 0 < overshoot < 200


def test_example_passes_in_verilator_as_in_icarus(verilator_example, icarus_example_figures):
    status, text = run([verilator_example], cwd=ROOT)
    assert status == 0, text
    vout, undershoot, overshoot = example_figures(text)
    assert vout == pytest.approx(icarus_example_figures[0], abs=1e-3)
    assert [undershoot, overshoot] == pytest.approx(icarus_example_figures[1:], abs=0.5)


def typical_with(path, name, value):
    with open(TYPICAL) as handle:
        lines = handle.read().splitlines()
    changed = [f"{name} {value!r}" if line.split()[:1] == [name] else line for line in lines]
    assert changed != lines
    return write_lines(path, changed)


def test_example_fails_on_an_offset(tmp_path, verilator_example):
    # 50 mV at stage 1's input, twice that at vout
    params = typical_with(tmp_path / "offset.txt", "vos1", 0.05)
    status, text = run([verilator_example, f"+ldo_params={params}"], cwd=ROOT)
    assert status != 0
    found = FAILED_LINE.findall(text)
    assert len(found) == 1, text
    assert found[0][0] == "after power-up"
    assert float(found[0][1]) == pytest.approx(1.3, abs=3e-3)


def test_example_fails_on_a_deep_undershoot(tmp_path, verilator_example):
    # 20 mA/V of vout would take vout 245 mV down at 5 mA, and the check stops it on the way
    params = write_lines(tmp_path / "weak.txt", parameter_lines(synthetic("ff3")))
    status, text = run([verilator_example, f"+ldo_params={params}"], cwd=ROOT)
    assert status != 0
    found = FAILED_LINE.findall(text)
    assert len(found) == 1, text
    assert found[0][0] == "load step to 5 mA"
    assert 0.99 < float(found[0][1]) < 1.0


def test_example_fails_when_vout_stays_low_after_the_step(tmp_path, verilator_example):
    scalars = synthetic("ff3", gmf3=1e-3)
    params = write_lines(tmp_path / "proportional.txt", parameter_lines(scalars))
    status, text = run([verilator_example, f"+ldo_params={params}"], cwd=ROOT)
    assert status != 0
    found = FAILED_LINE.findall(text)
    assert len(found) == 1, text
    assert found[0][0] == "load step to 5 mA, 2 us after the edge"
    expected = scalars["vout_op"] + static_shifts(scalars, HEAVY - LIGHT)["vout"]
    assert float(found[0][1]) == pytest.approx(expected, abs=0.5e-3)
