import os
import statistics
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import error_budget  # noqa: E402

LOAD_STEP = {"100u": 0.0, "1m": 0.2e-3, "5m": 1.0e-3}


def write_op(path, columns):
    names = " ".join(f"{name:<17}" for name in ["vout"] + list(columns))
    values = " ".join(f"{value:.10e}" for value in [next(iter(columns.values()))] + list(columns.values()))
    with open(path, "w") as handle:
        handle.write(f" {names}\n {values}\n")


def accuracy_runs(directory, corners, line=0.5e-3, temperature=0.3e-3, load=1.0):
    """VOUT = 1.2 V + the corner's offset + load, line and temperature terms of known size."""
    for corner, offset in corners.items():
        for temp in (-40, 85):
            for vdd in (1.62, 1.98):
                folder = directory / f"{corner}_temp_{temp}_vdd_{vdd}"
                folder.mkdir()
                for name, step in LOAD_STEP.items():
                    vout = 1.2 + offset - load * step + (line if vdd == 1.98 else 0) + (temperature if temp == 85 else 0)
                    write_op(folder / f"accuracy_{name}.txt", {"v(vout)": vout})
    return directory


def mismatch_runs(directory, offsets, ratios):
    for index, (offset, ratio) in enumerate(zip(offsets, ratios), start=1):
        folder = directory / f"ss_cold_sample_{index}"
        folder.mkdir()
        fb = 0.6 + offset
        for name in ("100u", "5m"):
            write_op(folder / f"mismatch_accuracy_{name}.txt", {"v(vout)": fb / ratio, "v(vref)": 0.6, "v(fbtap)": fb})
    return directory


def alternating(size, spread):
    return [spread if index % 2 else -spread for index in range(size)]


# KNOWN ANSWERS

def test_spans_of_known_terms(tmp_path):
    points = error_budget.accuracy_points(accuracy_runs(tmp_path, {"tt": 1e-3, "ss_cold": -2e-3}))
    systematic, load, line, temperature, process = error_budget.spans(points)
    # the typical centre holds half the line and temperature terms above its offset
    assert systematic == pytest.approx(1e-3 - 0.2e-3 + 0.25e-3 + 0.15e-3, abs=1e-9)
    assert load == pytest.approx(1.0e-3, abs=1e-9)
    assert line == pytest.approx(0.5e-3, abs=1e-9)
    assert temperature == pytest.approx(0.3e-3, abs=1e-9)
    assert process == pytest.approx(3e-3, abs=1e-9)


def test_random_terms_of_known_spread(tmp_path):
    offsets = alternating(40, 2e-3)
    ratios = [0.5 + value for value in alternating(40, 1e-3)]
    samples = error_budget.mismatch_samples(mismatch_runs(tmp_path, offsets, ratios))
    offset, ratio = error_budget.random_terms(samples)
    sigma = statistics.stdev(offsets)
    assert offset == pytest.approx(3 * sigma / 0.5, rel=1e-6)
    assert ratio == pytest.approx(3 * statistics.stdev(ratios) / 0.5 * 1.2, rel=1e-6)
    # a factor of 2 in the divider or a lost 3 sigma would move these far outside the tolerance
    assert offset > 10e-3


def test_worst_load_found_in_either_order(tmp_path):
    points = error_budget.accuracy_points(accuracy_runs(tmp_path, {"tt": 0.0, "ss_cold": 0.0}, load=1.0))
    keys = list(points)
    for heavy in (keys[0], keys[-1]):
        changed = dict(points)
        changed[heavy] = dict(points[heavy], **{"5m": points[heavy]["5m"] - 2e-3})
        assert error_budget.spans(changed)[1] == pytest.approx(3e-3, abs=1e-9)


# MISSING AND GARBLED INPUT

def test_missing_sweep_end_fails(tmp_path):
    runs = accuracy_runs(tmp_path, {"tt": 0.0})
    for name in os.listdir(runs):
        if name.endswith("vdd_1.98") and "85" in name:
            for file in os.listdir(runs / name):
                os.remove(runs / name / file)
            os.rmdir(runs / name)
    with pytest.raises(error_budget.BudgetError):
        error_budget.accuracy_points(runs)


def test_garbled_table_fails(tmp_path):
    runs = accuracy_runs(tmp_path, {"tt": 0.0})
    with open(runs / "tt_temp_85_vdd_1.62" / "accuracy_1m.txt", "w") as handle:
        handle.write(" vout v(vout)\n 1.2 volts\n")
    with pytest.raises(error_budget.measure.MeasureError):
        error_budget.accuracy_points(runs)


def test_missing_table_fails(tmp_path):
    runs = accuracy_runs(tmp_path, {"tt": 0.0})
    os.remove(runs / "tt_temp_-40_vdd_1.62" / "accuracy_5m.txt")
    with pytest.raises(error_budget.measure.MeasureError):
        error_budget.accuracy_points(runs)


def test_too_few_samples_fail(tmp_path):
    runs = mismatch_runs(tmp_path, alternating(10, 1e-3), [0.5] * 10)
    with pytest.raises(error_budget.BudgetError):
        error_budget.mismatch_samples(runs)


def test_empty_folder_fails(tmp_path):
    assert error_budget.main(["error_budget.py", str(tmp_path), str(tmp_path)]) == 1


def test_budget_over_limit_fails(tmp_path):
    (tmp_path / "accuracy").mkdir()
    (tmp_path / "mismatch").mkdir()
    accuracy = accuracy_runs(tmp_path / "accuracy", {"tt": 0.0})
    mismatch = mismatch_runs(tmp_path / "mismatch", alternating(40, 15e-3), [0.5] * 40)
    assert error_budget.main(["error_budget.py", str(accuracy), str(mismatch)]) == 2
