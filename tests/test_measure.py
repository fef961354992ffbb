import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

MEASURE = os.path.join(ROOT, "benches", "measure.py")
TIAN_CASE = os.path.join(ROOT, "tests", "cases", "tian_loop.spice")


def write_table(path, columns):
    """Writes columns as ngspice's wrdata does, a complex column as two."""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<16}" for name in names) + "\n")
        for row in np.array(data).T:
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + "\n")


def figures_of(bench, directory):
    figures, failures = measure.measure(bench, str(directory))
    return figures, failures


# READING

def test_table_reads_real_and_complex_columns(tmp_path):
    path = tmp_path / "t.txt"
    write_table(path, {"frequency": [1.0, 10.0], "v(a)": [1 + 2j, 3 - 4j], "v(b)": [0.5, 0.25]})
    table = measure.read_table(path)
    assert table["v(a)"][1] == 3 - 4j
    assert table["v(b)"][0] == 0.5
    assert not np.iscomplexobj(table["frequency"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "",
    " time v(vout)\n",
    " time v(vout)\n 0.0 1.2\n 1e-9 garbage\n",
    " time v(vout)\n 0.0 1.2\n 1e-9\n",
    " time v(vout)\n 0.0 nan\n",
    " time v(vout) v(vout) v(vout)\n 0 1 2 3\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_table(path)


def test_command_fails_without_its_table(tmp_path):
    result = subprocess.run([sys.executable, MEASURE, "loadstep"], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


TABLES = {
    "powerup_fast": ("powerup_fast.txt", "time v(src) v(vout)"),
    "powerup_slow": ("powerup_slow.txt", "time v(src) v(vout)"),
    "loadstep": ("loadstep.txt", "time v(vout)"),
    "brownout": ("brownout.txt", "time v(src) v(vout)"),
    "softstart": ("softstart.txt", "time v(vref) vrs"),
}


@pytest.mark.parametrize("bench", sorted(TABLES))
@pytest.mark.parametrize("fault", ["missing", "not a number", "short row"])
def test_command_fails_on_a_missing_or_garbled_table(tmp_path, bench, fault):
    filename, header = TABLES[bench]
    width = len(header.split())
    first_row = " 0" * width
    second_row = " 1e-9" + " 1.2" * (width - 2)
    if fault == "not a number":
        (tmp_path / filename).write_text(f" {header}\n{first_row}\n{second_row} garbage\n")
    elif fault == "short row":
        (tmp_path / filename).write_text(f" {header}\n{first_row}\n{second_row}\n")
    result = subprocess.run([sys.executable, MEASURE, bench], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "measure:" in result.stderr


def test_command_rejects_unknown_bench(tmp_path):
    result = subprocess.run([sys.executable, MEASURE, "nobench"], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True)
    assert result.returncode != 0


# POWER-UP

def ramp(time, vdd):
    return np.minimum(time / 10e-6, 1.0) * vdd


def rising_output(time, start=5e-6, tau=2e-6):
    return np.where(time > start, 1.2 * (1 - np.exp(-(time - start) / tau)), 0.0)


ENTRY = 5e-6 + 2e-6 * math.log(1.2 / 0.036)  # 1.2 (1 - exp(-x)) = 1.164


@pytest.mark.parametrize("vdd, start", [(1.62, 10e-6), (1.8, 9e-6)])
def test_startup_counts_from_the_source_at_1v62(vdd, start):
    time = np.linspace(0, 60e-6, 60001)
    startup = measure.startup_time(time, ramp(time, vdd), rising_output(time))
    assert startup == pytest.approx(ENTRY - start, abs=5e-9)


def test_startup_takes_the_last_entry_from_above():
    time = np.linspace(0, 60e-6, 60001)
    vout = np.interp(time, [0, 8e-6, 12e-6, 20e-6, 24e-6], [0, 1.2, 1.3, 1.3, 1.2])
    entry = 20e-6 + (1.3 - 1.236) / 0.1 * 4e-6
    assert measure.startup_time(time, ramp(time, 1.8), vout) == pytest.approx(entry - 9e-6, abs=5e-9)


def test_startup_is_zero_when_already_in_band():
    time = np.linspace(0, 60e-6, 60001)
    assert measure.startup_time(time, ramp(time, 1.98), rising_output(time, start=0.5e-6, tau=1e-6)) == 0.0


def test_startup_fails_when_vout_ends_out_of_band():
    time = np.linspace(0, 60e-6, 60001)
    with pytest.raises(MeasureError):
        measure.startup_time(time, ramp(time, 1.8), 0.9 * rising_output(time))


def test_startup_fails_on_a_source_short_of_1v62():
    time = np.linspace(0, 60e-6, 60001)
    with pytest.raises(MeasureError):
        measure.startup_time(time, ramp(time, 1.6), rising_output(time))


def test_powerup_figures_from_table(tmp_path):
    time = np.linspace(0, 60e-6, 6001)
    write_table(tmp_path / "powerup.txt", {"time": time, "v(src)": ramp(time, 1.8), "v(vout)": rising_output(time)})
    figures, failures = figures_of("powerup", tmp_path)
    assert failures == []
    assert figures["vout_v"] == pytest.approx(1.2 * (1 - math.exp(-27.5)), abs=1e-9)
    assert figures["startup_us"] == pytest.approx((ENTRY - 9e-6) * 1e6, abs=0.01)


def test_powerup_peak_is_the_highest_vout_up_to_the_sample(tmp_path):
    time = np.linspace(0, 60e-6, 6001)
    vout = rising_output(time) + np.interp(time, [0, 8e-6, 9e-6, 10e-6, 60e-6], [0, 0, 0.22, 0, 0])
    write_table(tmp_path / "powerup.txt", {"time": time, "v(src)": ramp(time, 1.8), "v(vout)": vout})
    figures, failures = figures_of("powerup", tmp_path)
    assert figures["vout_peak_v"] == pytest.approx(float(np.interp(9e-6, time, vout)), abs=1e-3)
    assert figures["vout_peak_v"] > figures["vout_v"] + 0.05


def test_powerup_short_run_loses_vout(tmp_path):
    time = np.linspace(0, 50e-6, 5001)
    write_table(tmp_path / "powerup.txt", {"time": time, "v(src)": ramp(time, 1.8), "v(vout)": rising_output(time)})
    figures, failures = figures_of("powerup", tmp_path)
    assert "vout_v" not in figures and failures


# FAST POWER-UP

def fast_ramp(time, vdd):
    return np.minimum(time / 1e-6, 1.0) * vdd


FAST_ENTRY = 2e-6 + 1e-6 * math.log(1.2 / 0.036)


@pytest.mark.parametrize("vdd, start", [(1.62, 1e-6), (1.8, 0.9e-6), (1.98, 1e-6 * 1.62 / 1.98)])
def test_fast_startup_counts_from_the_source_at_1v62(vdd, start):
    time = np.linspace(0, 60e-6, 60001)
    vout = rising_output(time, start=2e-6, tau=1e-6)
    startup = measure.startup_time(time, fast_ramp(time, vdd), vout, measure.FAST_RAMP_TIME)
    assert startup == pytest.approx(FAST_ENTRY - start, abs=5e-9)


def fast_powerup_output(time, first_peak, second_peak):
    """VOUT that follows the supply up to `first_peak` at 1.5 us, regulates, and bumps to
    `second_peak` at 10 us before it is back at 1.2 V at 12 us."""
    return np.interp(time, [0, 1e-6, 1.5e-6, 3e-6, 9e-6, 10e-6, 12e-6, 60e-6],
                     [0, 1.0, first_peak, 1.2, 1.2, second_peak, 1.2, 1.2])


@pytest.mark.parametrize("first_peak, second_peak", [(1.45, 1.3), (1.3, 1.45)])
def test_fast_powerup_figures_from_table(tmp_path, first_peak, second_peak):
    time = np.linspace(0, 60e-6, 60001)
    vout = fast_powerup_output(time, first_peak, second_peak)
    write_table(tmp_path / "powerup_fast.txt", {"time": time, "v(src)": fast_ramp(time, 1.8), "v(vout)": vout})
    figures, failures = figures_of("powerup_fast", tmp_path)
    assert failures == []
    assert figures["vout_v"] == pytest.approx(1.2, abs=1e-9)
    assert figures["vout_peak_v"] == pytest.approx(1.45, abs=1e-6)
    entry = 10e-6 + 2e-6 * (second_peak - 1.236) / (second_peak - 1.2)
    assert figures["startup_us"] == pytest.approx((entry - 0.9e-6) * 1e6, abs=1e-3)


@pytest.mark.parametrize("bench, filename, other_ramp", [
    ("powerup_fast", "powerup_fast.txt", ramp),
    ("powerup", "powerup.txt", fast_ramp),
])
def test_powerup_benches_refuse_each_others_ramp(tmp_path, bench, filename, other_ramp):
    time = np.linspace(0, 60e-6, 60001)
    vout = fast_powerup_output(time, 1.45, 1.3)
    write_table(tmp_path / filename, {"time": time, "v(src)": other_ramp(time, 1.8), "v(vout)": vout})
    figures, failures = figures_of(bench, tmp_path)
    assert "startup_us" not in figures and failures
    assert figures["vout_peak_v"] == pytest.approx(1.45, abs=1e-6)


# SOFT-START

def soft_start_table(directory, start=4e-6, ramp=7e-6, vref=0.59, error=50e-6, blip=False, stop=40e-6):
    """vrs held at 0 V until `start`, then a straight ramp to vref over `ramp`, ending `error` V off
    vref. With blip, vrs also passes 0.2 V for a moment at 1.5 us."""
    time = np.linspace(0, stop, round(stop / 10e-9) + 1)
    vrs = np.interp(time, [0, start, start + ramp, stop], [0, 0, vref + error, vref + error])
    if blip:
        vrs = np.maximum(vrs, np.interp(time, [1e-6, 1.5e-6, 2e-6], [0, 0.2, 0]))
    write_table(directory / "softstart.txt", {"time": time, "v(vref)": np.full_like(time, vref), "vrs": vrs})


@pytest.mark.parametrize("start, ramp, error", [(4e-6, 7e-6, 50e-6), (2e-6, 14e-6, -80e-6)])
def test_soft_start_of_a_known_ramp(tmp_path, start, ramp, error):
    soft_start_table(tmp_path, start, ramp, error=error)
    figures, failures = figures_of("softstart", tmp_path)
    assert failures == []
    # 10% of vref is reached a tenth of the way up the ramp
    assert figures["start_us"] == pytest.approx((start + 0.1 * ramp) * 1e6, abs=0.02)
    assert figures["ramp_us"] == pytest.approx(ramp * 1e6, abs=0.02)
    assert figures["vrs_error_uv"] == pytest.approx(error * 1e6, abs=0.01)


def test_soft_start_counts_from_the_last_rise(tmp_path):
    soft_start_table(tmp_path, blip=True)
    figures, failures = figures_of("softstart", tmp_path)
    assert failures == []
    assert figures["start_us"] == pytest.approx(4.7, abs=0.02)
    assert figures["ramp_us"] == pytest.approx(7.0, abs=0.02)


@pytest.mark.parametrize("change", [{"vref": 0.0}, {"ramp": 50e-6}, {"start": 38e-6}])
def test_soft_start_that_does_not_reach_vref_fails(tmp_path, change):
    soft_start_table(tmp_path, **change)
    figures, failures = figures_of("softstart", tmp_path)
    assert "ramp_us" not in figures and "vrs_error_uv" not in figures and failures


# REGULATION

def write_accuracy(directory, vouts):
    for load, vout in zip(measure.ACCURACY_LOADS, vouts):
        write_table(directory / f"accuracy_{load}.txt", {"vout": [vout], "v(vout)": [vout]})


@pytest.mark.parametrize("vouts", [(1.212, 1.17, 1.206), (1.206, 1.17, 1.212), (1.188, 1.23, 1.194)])
def test_accuracy_takes_the_largest_error_either_side(tmp_path, vouts):
    write_accuracy(tmp_path, vouts)
    figures, failures = figures_of("accuracy", tmp_path)
    assert failures == []
    assert figures["error_pct"] == pytest.approx(2.5, abs=1e-9)


def test_accuracy_fails_with_a_load_missing(tmp_path):
    write_accuracy(tmp_path, (1.2, 1.2, 1.2))
    os.remove(tmp_path / "accuracy_5m.txt")
    figures, failures = figures_of("accuracy", tmp_path)
    assert figures == {} and failures


def test_dropout_where_vout_falls_two_percent(tmp_path):
    source = np.arange(1.8, 1.2 - 1e-9, -2e-3)
    vin = source - 0.5e-3
    vout = np.minimum(1.2, vin - 0.15)
    write_table(tmp_path / "dropout.txt", {"v-sweep": source, "v(vin)": vin, "v(vout)": vout})
    figures, failures = figures_of("dropout", tmp_path)
    assert failures == []
    assert figures["dropout_mv"] == pytest.approx(150.0, abs=1e-6)


def test_dropout_fails_when_vout_holds():
    source = np.arange(1.8, 1.2 - 1e-9, -2e-3)
    with pytest.raises(MeasureError):
        measure.dropout_mv(source, source, np.full_like(source, 1.2))


def test_dropout_fails_on_a_rising_sweep():
    source = np.arange(1.2, 1.8 + 1e-9, 2e-3)
    with pytest.raises(MeasureError):
        measure.dropout_mv(source, source, np.minimum(1.2, source - 0.15))


def iq_table(directory, current, vout_level=1.2):
    time = np.linspace(0, 50e-6, 50001)
    supply = -current + 20e-6 * np.sin(2 * np.pi * 2e6 * time)
    vout = vout_level + 2e-3 * np.sin(2 * np.pi * 2e6 * time)
    write_table(directory / "iq.txt", {"time": time, "i(vsup)": supply, "v(vout)": vout})


def test_iq_mean_and_ripple(tmp_path):
    iq_table(tmp_path, 180e-6)
    figures, failures = figures_of("iq", tmp_path)
    assert failures == []
    assert figures["iq_ua"] == pytest.approx(180.0, abs=0.01)
    assert figures["ripple_mv"] == pytest.approx(4.0, abs=0.01)


def test_iq_refuses_reverse_current(tmp_path):
    iq_table(tmp_path, -180e-6)
    figures, failures = figures_of("iq", tmp_path)
    assert "iq_ua" not in figures and failures


def test_iq_refuses_a_regulator_that_does_not_regulate(tmp_path):
    iq_table(tmp_path, 5e-6, vout_level=0.3)
    figures, failures = figures_of("iq", tmp_path)
    assert "iq_ua" not in figures and failures


# LOAD STEP

def step_waveform(first_settle, second_settle):
    """VOUT that dips 150 mV and settles at 1.19 V, then peaks 80 mV and settles at 1.2 V."""
    points = [(0, 1.2), (2e-6, 1.2), (2.1e-6, 1.05), (2.1e-6 + first_settle, 1.19), (7e-6, 1.19),
              (7.1e-6, 1.27), (7.1e-6 + second_settle, 1.2), (12e-6, 1.2)]
    time = np.linspace(0, 12e-6, 120001)
    return time, np.interp(time, *zip(*points))


@pytest.mark.parametrize("first, second, settle", [
    (0.2e-6, 0.4e-6, 0.1e-6 + 0.4e-6 * (1.27 - 1.212) / 0.07),
    (0.4e-6, 0.2e-6, 0.1e-6 + 0.4e-6 * (1.178 - 1.05) / 0.14),
])
def test_loadstep_edges_and_longer_settling(tmp_path, first, second, settle):
    time, vout = step_waveform(first, second)
    write_table(tmp_path / "loadstep.txt", {"time": time, "v(vout)": vout})
    figures, failures = figures_of("loadstep", tmp_path)
    assert failures == []
    assert figures["undershoot_mv"] == pytest.approx(150.0, abs=1e-6)
    assert figures["overshoot_mv"] == pytest.approx(80.0, abs=1e-6)
    assert figures["settle_us"] == pytest.approx(settle * 1e6, abs=1e-4)


def test_loadstep_ringing_has_no_settling_time(tmp_path):
    time, vout = step_waveform(0.2e-6, 0.2e-6)
    vout = vout + np.where(time > 7e-6, 0.03 * np.sin(2 * np.pi * 1e6 * time), 0)
    write_table(tmp_path / "loadstep.txt", {"time": time, "v(vout)": vout})
    figures, failures = figures_of("loadstep", tmp_path)
    assert "settle_us" not in figures and failures
    assert figures["undershoot_mv"] == pytest.approx(150.0, abs=1e-6)


def release_waveform(first_dip, second_dip, dip_before_edge=False):
    """step_waveform with 0.2 us settling, whose release overshoot rings down to `first_dip` at 7.3 us
    and which dips again to `second_dip` at 9.2 us; a 90 mV dip just before the release edge on request."""
    points = [(0, 1.2), (2e-6, 1.2), (2.1e-6, 1.05), (2.3e-6, 1.19), (6.8e-6, 1.19), (7e-6, 1.19),
              (7.1e-6, 1.27), (7.3e-6, first_dip), (7.5e-6, 1.2), (9e-6, 1.2), (9.2e-6, second_dip),
              (9.4e-6, 1.2), (12e-6, 1.2)]
    if dip_before_edge:
        points[4:5] = [(6.8e-6, 1.19), (6.9e-6, 1.10), (6.95e-6, 1.19)]
    time = np.linspace(0, 12e-6, 120001)
    return time, np.interp(time, *zip(*points))


@pytest.mark.parametrize("dip_before_edge", [False, True])
@pytest.mark.parametrize("first_dip, second_dip", [(1.17, 1.185), (1.185, 1.17)])
def test_loadstep_release_dip_is_the_lowest_after_the_release_edge(tmp_path, first_dip, second_dip, dip_before_edge):
    time, vout = release_waveform(first_dip, second_dip, dip_before_edge)
    write_table(tmp_path / "loadstep.txt", {"time": time, "v(vout)": vout})
    figures, failures = figures_of("loadstep", tmp_path)
    if dip_before_edge:
        # The early dip falls in the first step's final window, which costs that step its settling time.
        assert [failure.split(":")[0] for failure in failures] == ["settle_us"]
    else:
        assert failures == []
    assert figures["release_dip_mv"] == pytest.approx(30.0, abs=1e-6)
    assert figures["undershoot_mv"] == pytest.approx(150.0, abs=1e-6)


def test_loadstep_release_dip_without_ringing_is_the_heavy_load_level(tmp_path):
    time, vout = step_waveform(0.2e-6, 0.2e-6)
    write_table(tmp_path / "loadstep.txt", {"time": time, "v(vout)": vout})
    figures, failures = figures_of("loadstep", tmp_path)
    assert failures == []
    # VOUT is lowest at the release edge itself, at its 5 mA level of 1.19 V
    assert figures["release_dip_mv"] == pytest.approx(10.0, abs=1e-6)


def test_loadstep_release_dip_refers_to_the_final_value(tmp_path):
    time, vout = release_waveform(1.17, 1.185)
    vout = vout + np.where(time > 10e-6, 0.005, 0)
    write_table(tmp_path / "loadstep.txt", {"time": time, "v(vout)": vout})
    figures, failures = figures_of("loadstep", tmp_path)
    assert failures == []
    assert figures["release_dip_mv"] == pytest.approx(35.0, abs=1e-6)


def test_loadstep_short_run_has_no_release_dip(tmp_path):
    time, vout = release_waveform(1.17, 1.185)
    keep = time <= 11e-6
    write_table(tmp_path / "loadstep.txt", {"time": time[keep], "v(vout)": vout[keep]})
    figures, failures = figures_of("loadstep", tmp_path)
    assert "release_dip_mv" not in figures and failures


# BROWN-OUT

DEEP_FINAL = 1.185


def brownout_table(directory, peak, settle, deep_peak=0.05, deep_fall=4e-6, deep_rise=4e-6, vdd=1.8, dip=True,
                   deep_low=1.0, between=None, spike=None, stop=60e-6):
    """VOUT at 1.2 V that sags in the first dip, peaks `peak` V above 1.2 V at 17 us and is back at
    1.195 V `settle` s later. In the second dip it falls to 0 V, rises from 34 us to `deep_peak` V
    above 1.195 V over `deep_rise`, and falls to 1.185 V over `deep_fall`. The source dips to 1.25 V
    unless dip is False, to `deep_low` in the second dip, and sits at `between` from 17 to 22 us if
    given. A 0.2 us spike to 1.5 V at the time `spike` is added on request."""
    time = np.linspace(0, stop, round(stop / 1e-9) + 1)
    low = 1.25 if dip else vdd
    between = vdd if between is None else between
    source = np.interp(time, [0, 5e-6, 6e-6, 16e-6, 17e-6, 22e-6, 23e-6, 33e-6, 34e-6, 60e-6],
                       [vdd, vdd, low, low, between, between, deep_low, deep_low, vdd, vdd])
    points = [(0, 1.2), (5e-6, 1.2), (6e-6, 1.15), (16e-6, 1.15), (17e-6, 1.2 + peak), (17e-6 + settle, 1.195),
              (22e-6, 1.195), (24e-6, 0.0), (34e-6, 0.0), (34e-6 + deep_rise, 1.195 + deep_peak),
              (34e-6 + deep_rise + deep_fall, DEEP_FINAL), (60e-6, DEEP_FINAL)]
    vout = np.interp(time, *zip(*points))
    if spike is not None:
        vout = np.maximum(vout, np.interp(time, [spike - 0.1e-6, spike, spike + 0.1e-6], [0, 1.5, 0]))
    write_table(directory / "brownout.txt", {"time": time, "v(src)": source, "v(vout)": vout})


def deep_settle_us(deep_peak, deep_fall):
    """Last exit through 1.185 V + 12 mV on the falling edge after the second return, from 34 us."""
    above = 1.195 + deep_peak - DEEP_FINAL
    return (4e-6 + deep_fall * (above - 0.012) / above) * 1e6


@pytest.mark.parametrize("peak, settle", [(0.15, 1e-6), (0.05, 0.5e-6)])
def test_brownout_peak_and_settling(tmp_path, peak, settle):
    brownout_table(tmp_path, peak, settle)
    figures, failures = figures_of("brownout", tmp_path)
    assert failures == []
    assert figures["peak_mv"] == pytest.approx(peak * 1e3, abs=0.5)
    # last exit through 1.195 V + 12 mV on the falling edge
    edge = settle * (peak - 0.007) / (peak + 0.005)
    assert figures["settle_us"] == pytest.approx(edge * 1e6, abs=2e-3)


def test_brownout_peak_below_the_start_is_negative(tmp_path):
    brownout_table(tmp_path, -0.03, 1e-6)
    figures, _ = figures_of("brownout", tmp_path)
    assert figures["peak_mv"] == pytest.approx(-5.0, abs=0.5)


def test_brownout_refuses_a_supply_without_the_dip(tmp_path):
    brownout_table(tmp_path, 0.15, 1e-6, dip=False)
    figures, failures = figures_of("brownout", tmp_path)
    assert figures == {} and failures


@pytest.mark.parametrize("peak, settle, deep_peak, deep_fall", [
    (0.15, 1e-6, 0.05, 6e-6),
    (0.05, 0.5e-6, 0.15, 2e-6),
])
def test_brownout_deep_dip_peak_and_settling(tmp_path, peak, settle, deep_peak, deep_fall):
    brownout_table(tmp_path, peak, settle, deep_peak, deep_fall)
    figures, failures = figures_of("brownout", tmp_path)
    assert failures == []
    assert figures["peak_mv"] == pytest.approx(peak * 1e3, abs=0.5)
    assert figures["settle_us"] == pytest.approx(settle * (peak - 0.007) / (peak + 0.005) * 1e6, abs=2e-3)
    # the deep peak is taken against the mean over 21.5 to 22 us (1.195 V), not against the deep final value
    assert figures["deep_peak_mv"] == pytest.approx(deep_peak * 1e3, abs=0.1)
    assert figures["deep_settle_us"] == pytest.approx(deep_settle_us(deep_peak, deep_fall), abs=2e-3)


@pytest.mark.parametrize("spike, deep_peak_mv", [(32.5e-6, 50.0), (33.5e-6, 305.0)])
def test_brownout_deep_peak_counts_from_the_second_return(tmp_path, spike, deep_peak_mv):
    brownout_table(tmp_path, 0.15, 1e-6, deep_peak=0.05, spike=spike)
    figures, failures = figures_of("brownout", tmp_path)
    assert failures == []
    assert figures["deep_peak_mv"] == pytest.approx(deep_peak_mv, abs=0.1)
    assert figures["peak_mv"] == pytest.approx(150.0, abs=0.5)


def test_brownout_soft_start_from_the_deep_dip(tmp_path):
    brownout_table(tmp_path, 0.05, 0.5e-6, deep_peak=-0.01, deep_rise=20e-6)
    figures, failures = figures_of("brownout", tmp_path)
    assert failures == []
    # VOUT rises from 0 V at 34 us to its final 1.185 V at 54 us without overshoot
    assert figures["deep_peak_mv"] == pytest.approx(-10.0, abs=0.1)
    assert figures["deep_settle_us"] == pytest.approx(20 * (1.185 - 0.012) / 1.185, abs=2e-3)


def test_brownout_restart_after_a_soft_start(tmp_path):
    brownout_table(tmp_path, 0.05, 0.5e-6, deep_peak=-0.01, deep_rise=20e-6)
    figures, failures = figures_of("brownout", tmp_path)
    assert failures == []
    # VOUT rises from 0 V at 34 us to 1.185 V at 54 us and enters the band at 1.164 V
    assert figures["deep_restart_us"] == pytest.approx(20 * 1.164 / 1.185, abs=2e-3)


def test_brownout_restart_takes_the_last_entry_from_above(tmp_path):
    brownout_table(tmp_path, 0.05, 0.5e-6, deep_peak=0.15, deep_fall=2e-6)
    figures, failures = figures_of("brownout", tmp_path)
    assert failures == []
    # up to 1.345 V at 38 us, then down through 1.236 V on the way to 1.185 V at 40 us
    assert figures["deep_restart_us"] == pytest.approx(4 + 2 * (1.345 - 1.236) / (1.345 - 1.185), abs=2e-3)


def test_brownout_restart_fails_when_vout_ends_out_of_band(tmp_path):
    brownout_table(tmp_path, 0.05, 0.5e-6, deep_peak=-0.01, deep_rise=40e-6)
    figures, failures = figures_of("brownout", tmp_path)
    assert "deep_restart_us" not in figures and failures
    assert figures["peak_mv"] == pytest.approx(50.0, abs=0.5)


def test_brownout_ringing_after_the_deep_dip_has_no_deep_settling(tmp_path):
    brownout_table(tmp_path, 0.15, 1e-6)
    table = measure.read_table(tmp_path / "brownout.txt")
    time = table["time"]
    vout = table["v(vout)"] + np.where(time > 45e-6, 0.03 * np.sin(2 * np.pi * 1e6 * time), 0)
    write_table(tmp_path / "brownout.txt", {"time": time, "v(src)": table["v(src)"], "v(vout)": vout})
    figures, failures = figures_of("brownout", tmp_path)
    assert "deep_settle_us" not in figures and failures
    assert figures["peak_mv"] == pytest.approx(150.0, abs=0.5)


@pytest.mark.parametrize("change", [
    {"deep_low": 1.8},
    {"deep_low": 1.25},
    {"between": 1.5},
    {"stop": 22e-6},
])
def test_brownout_refuses_a_supply_without_the_deep_dip(tmp_path, change):
    brownout_table(tmp_path, 0.15, 1e-6, **change)
    figures, failures = figures_of("brownout", tmp_path)
    assert figures == {} and failures


def test_brownout_fails_without_its_table(tmp_path):
    figures, failures = figures_of("brownout", tmp_path)
    assert figures == {} and failures


# LOOP GAIN

def test_tian_formula_gives_the_return_ratio_of_a_unilateral_loop():
    frequency = np.array([1e3, 1e6])
    y11, y12, y22 = 1 / 30e3 + 0j, np.array([-0.2, 0.05 - 0.3j]), 2j * np.pi * frequency * 100e-15
    # Voltage run: v(fbin) = v(fbtap) + 1 and the injection current is the one port current.
    tap_v = -(y12 + y22) / (y11 + y12 + y22)
    input_v = tap_v + 1
    # Current run: v(fbin) = v(fbtap) = v and the ports share the injected 1 A.
    common_v = 1 / (y11 + y12 + y22)
    source_i = -(y22 * common_v)
    _, gain = measure.tian_loop_gain((frequency, tap_v, input_v, 0 * tap_v),
                                     (frequency, common_v, common_v, source_i))
    assert np.allclose(gain, y12 / (y11 + y22), rtol=1e-12)


def test_tian_formula_reduces_to_voltage_gain_for_an_open_input():
    frequency = np.array([1.0, 10.0])
    tap_v, input_v = np.array([-99.0, -9.0 + 3j]), np.array([1.0, 1.0])
    _, gain = measure.tian_loop_gain((frequency, tap_v - 1, input_v, 0 * tap_v),
                                     (frequency, 0 * tap_v, 0 * tap_v, 0 * tap_v))
    assert np.allclose(gain, -(tap_v - 1) / input_v)


def shaped_loop(frequency, crossings):
    """Loop gain whose magnitude crosses unity at the given (frequency, phase) points."""
    log_f = np.log10(frequency)
    marks = [math.log10(f) for f, _ in crossings]
    level = np.ones_like(log_f) * 2.0
    for index, mark in enumerate(marks):
        level = np.where(log_f > mark, 2.0 * (-1) ** (index + 1), level)
    magnitude = 10 ** (level - 0.5 * (log_f - log_f[0]) / (log_f[-1] - log_f[0]))
    phase = np.interp(log_f, [log_f[0]] + marks + [log_f[-1]],
                      [0.0] + [p for _, p in crossings] + [crossings[-1][1] - 20])
    return magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("phases", [(-130, -110, -125), (-125, -110, -130)])
def test_margin_is_the_worst_of_every_crossing(phases):
    frequency = np.logspace(0, 9, 901)
    gain = shaped_loop(frequency, list(zip([1e5, 1e6, 1e7], phases)))
    pm, floor = measure.margins(frequency, gain)
    assert pm == pytest.approx(50.0, abs=0.5)
    assert floor == pytest.approx(phases[0], abs=0.5)


def test_margin_of_a_two_pole_loop():
    frequency = np.logspace(0, 9, 1801)
    s = 2j * np.pi * frequency
    gain = 1000 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e6)))
    # |T| = 1 where (1 + x / 1e6) (1 + x / 1e12) = 1e6, x the squared frequency
    squared = max(np.roots([1e-18, 1e-6 + 1e-12, 1 - 1e6]).real)
    crossover = math.sqrt(squared)
    expected = 180 - math.degrees(math.atan(crossover / 1e3) + math.atan(crossover / 1e6))
    pm, floor = measure.margins(frequency, gain)
    assert pm == pytest.approx(expected, abs=0.2)
    assert floor == pytest.approx(expected - 180, abs=0.2)


def test_positive_feedback_reads_no_margin():
    frequency = np.logspace(0, 9, 901)
    s = 2j * np.pi * frequency
    gain = -1000 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e7)))
    pm, floor = measure.margins(frequency, gain)
    assert pm < 0 and floor <= -180


@pytest.mark.parametrize("scale", [0.5, 1e4])
def test_margin_needs_a_crossing_inside_the_sweep(scale):
    frequency = np.logspace(0, 9, 901)
    gain = scale / (1 + 2j * np.pi * frequency / 1e3) if scale < 1 else scale * np.ones(901, complex)
    with pytest.raises(MeasureError):
        measure.margins(frequency, gain)


def test_psrr_at_10khz(tmp_path):
    write_table(tmp_path / "psrr.txt", {"frequency": [1e4], "v(vin)": [1 + 0j], "v(vout)": [0.006 + 0.008j]})
    figures, failures = figures_of("psrr", tmp_path)
    assert failures == []
    assert figures["psrr_db"] == pytest.approx(40.0, abs=1e-9)


def test_psrr_refuses_another_frequency(tmp_path):
    write_table(tmp_path / "psrr.txt", {"frequency": [1e5], "v(vin)": [1 + 0j], "v(vout)": [0.01 + 0j]})
    figures, failures = figures_of("psrr", tmp_path)
    assert figures == {} and failures


# MISMATCH

@pytest.mark.parametrize("errors, margins, verdict", [
    ([1.0, 2.9], [(60, -120), (50, -130), (70, -100)], (1, 2.9, 50)),
    ([2.9, 1.0], [(70, -100), (50, -130), (60, -120)], (1, 2.9, 50)),
    ([3.1, 1.0], [(70, -100), (50, -130), (60, -120)], (0, 3.1, 50)),
    ([1.0, 2.0], [(70, -100), (60, -120), (44, -136)], (0, 2.0, 44)),
    ([1.0, 2.0], [(70, -100), (60, -185), (50, -130)], (0, 2.0, 50)),
])
def test_sample_verdict(errors, margins, verdict):
    assert measure.sample_verdict(errors, margins) == verdict


# TIAN'S PROCEDURE ON A KNOWN LOOP

def known_margin():
    frequency = np.logspace(5, 9, 400001)
    s = 2j * np.pi * frequency
    gain = 1e-3 * 1e6 / (1 + s * 1e6 * 8e-12) / (1 + s * 1e3 * 20e-12) * 0.5 / (1 + s * 30e3 * 100e-15)
    index = np.nonzero(np.abs(gain) < 1)[0][0]
    return 180 + np.degrees(np.unwrap(np.angle(gain)))[index]


def run_deck(bench, directory):
    """Runs a bench deck on the behavioural loop in place of the regulator."""
    with open(os.path.join(ROOT, "benches", f"{bench}.sp")) as handle:
        lines = handle.read().splitlines()
    body = [line for line in lines[1:] if not re.match(r"\s*\.include\s+\.\./cells/", line, re.I)]
    deck = [lines[0], ".param vdd=1.8", ".param iload=1m", f".include {TIAN_CASE}"] + body
    (directory / "run.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=directory, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    post = subprocess.run([sys.executable, MEASURE, bench], env=dict(os.environ, SIGNOFF_DIR=str(directory)),
                          capture_output=True, text=True)
    assert post.returncode == 0, post.stderr
    return dict((name, float(value)) for name, value in re.findall(r"^(\w+) = (\S+)$", post.stdout, re.M))


def test_known_loop_is_40_degrees():
    assert known_margin() == pytest.approx(39.92, abs=0.02)


def test_stability_bench_reads_40_degrees_behind_the_tap(tmp_path):
    figures = run_deck("stability", tmp_path)
    assert figures["pm_deg"] == pytest.approx(40.0, abs=1.0)
    assert figures["min_phase_deg"] == pytest.approx(known_margin() - 180, abs=1.0)

    # The voltage run alone reads this loop high and crosses unity again near the tap pole,
    # so the case tells Tian's method from plain injection.
    frequency, tap_v, input_v, _ = measure.injection_run(str(tmp_path), "stability_voltage.txt")
    below = np.real(frequency) < 30e6
    voltage_pm, _ = measure.margins(np.real(frequency[below]), -tap_v[below] / input_v[below])
    assert voltage_pm > known_margin() + 3
    with pytest.raises(MeasureError):
        measure.margins(np.real(frequency), -tap_v / input_v)


def test_mismatch_bench_reads_the_same_loop(tmp_path):
    figures = run_deck("mismatch", tmp_path)
    assert figures["pm_deg"] == pytest.approx(40.0, abs=1.0)
    assert figures["error_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["pass"] == 0


# SLOW POWER-UP

def slow_ramp_table(path, vdd=1.8, vout_final=1.2, stop=10.2e-3, bumps=()):
    """VOUT at 0 V that steps to `vout_final` after 9.9 ms, with 20 us triangles to the (time, volts) in bumps."""
    time = np.linspace(0, stop, 1021)
    source = np.minimum(time / 10e-3, 1) * vdd
    vout = np.where(time > 9.9e-3, vout_final, 0.0)
    for when, volts in bumps:
        vout = np.maximum(vout, np.interp(time, [when - 10e-6, when, when + 10e-6], [0, volts, 0]))
    write_table(path / "powerup_slow.txt", {"time": time, "v(src)": source, "v(vout)": vout})


def test_slow_powerup_averages_the_last_100us(tmp_path):
    slow_ramp_table(tmp_path, vout_final=1.19)
    figures, failures = figures_of("powerup_slow", tmp_path)
    assert failures == []
    assert figures["vout_v"] == pytest.approx(1.19, abs=1e-6)


def test_slow_powerup_dead_regulator_reads_zero_volts(tmp_path):
    slow_ramp_table(tmp_path, vout_final=0.0)
    figures, _ = figures_of("powerup_slow", tmp_path)
    assert figures["vout_v"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("bumps", [((5e-3, 1.3), (9.95e-3, 1.25)), ((5e-3, 1.25), (9.95e-3, 1.3))])
def test_slow_powerup_peak_is_the_highest_vout_of_the_run(tmp_path, bumps):
    slow_ramp_table(tmp_path, vout_final=1.19, bumps=bumps)
    figures, failures = figures_of("powerup_slow", tmp_path)
    assert failures == []
    assert figures["vout_peak_v"] == pytest.approx(1.3, abs=1e-9)
    assert figures["vout_v"] == pytest.approx(1.19, abs=1e-6)


def test_slow_powerup_peak_without_bumps_is_the_final_level(tmp_path):
    slow_ramp_table(tmp_path, vout_final=1.19)
    figures, _ = figures_of("powerup_slow", tmp_path)
    assert figures["vout_peak_v"] == pytest.approx(1.19, abs=1e-9)


def test_slow_powerup_fails_on_a_short_run(tmp_path):
    slow_ramp_table(tmp_path, stop=10.05e-3)
    figures, failures = figures_of("powerup_slow", tmp_path)
    assert "vout_v" not in figures and failures


def test_slow_powerup_fails_without_its_table(tmp_path):
    figures, failures = figures_of("powerup_slow", tmp_path)
    assert figures == {} and failures


# TAP NOTCHES

NOTCH_EDGES = [2e-6, 7e-6, 12e-6, 17e-6, 22e-6, 27e-6, 32e-6, 37e-6]
NOTCH_SEQUENCE = [20, 21, 22, 23, 24, 23, 22, 21, 20]


def level(tap):
    return 0.6 * 40 / tap


def notch_tables(directory, loads=("0u", "10u", "200u"), stop=42e-6, features=(), stuck=None):
    """VOUT moves to each level along a 100 ns ramp from each edge. features are (load, start,
    stop, offset) pieces added to VOUT. The select of tap `stuck` stays low."""
    time = np.linspace(0, stop, round(stop / 10e-9) + 1)
    points, selects = [(0.0, level(20))], {}
    for edge, tap, previous in zip(NOTCH_EDGES, NOTCH_SEQUENCE[1:], NOTCH_SEQUENCE):
        points += [(edge, level(previous)), (edge + 100e-9, level(tap))]
    points.append((stop, level(20)))
    for tap in (21, 22, 23, 24):
        high = np.zeros_like(time)
        if tap != stuck:
            for edge, entered, end in zip(NOTCH_EDGES, NOTCH_SEQUENCE[1:], NOTCH_EDGES[1:] + [42e-6]):
                if entered == tap:
                    high[(time >= edge + 10e-9) & (time <= end)] = 1.8
        selects[f"v(sel{tap})"] = high
    for load in loads:
        vout = np.interp(time, *zip(*points))
        for where, start, end, offset in features:
            if where == load:
                vout = vout + np.where((time >= start) & (time <= end), offset, 0.0)
        write_table(directory / f"notch_{load}.txt", {"time": time, "v(vout)": vout, **selects})


def test_notch_of_ideal_steps_reads_zero(tmp_path):
    notch_tables(tmp_path)
    figures, failures = figures_of("notch", tmp_path)
    assert failures == []
    assert figures["undershoot_pct"] == pytest.approx(0.0, abs=1e-5)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=1e-5)
    assert figures["end_error_pct"] == pytest.approx(0.0, abs=1e-5)
    assert figures["rise_peak_v"] == pytest.approx(1.2, abs=1e-5)
    assert figures["n4_10u_end_v"] == pytest.approx(1.0, abs=1e-5)


@pytest.mark.parametrize("down, up", [(0.02, 0.01), (0.01, 0.02)])
def test_notch_undershoot_is_the_worst_under_the_lower_level(tmp_path, down, up):
    # Notch 2 enters tap 22 from 21, notch 6 enters tap 22 from 23, whose level is the lower.
    notch_tables(tmp_path, features=[("200u", 9e-6, 10e-6, -down * level(22)),
                                     ("10u", 29e-6, 30e-6, -level(22) + (1 - up) * level(23))])
    figures, failures = figures_of("notch", tmp_path)
    assert failures == []
    assert figures["undershoot_pct"] == pytest.approx(max(down, up) * 100, abs=1e-6)
    assert figures["n2_200u_under_pct"] == pytest.approx(down * 100, abs=1e-6)
    assert figures["n6_10u_under_pct"] == pytest.approx(up * 100, abs=1e-6)


def test_notch_overshoot_rise_peak_and_end_error(tmp_path):
    # 12 mV over 1.2 V in the last notch, on the way up; 20 mV over 1.0 V at the end of notch 4.
    notch_tables(tmp_path, features=[("0u", 38e-6, 39e-6, 0.012), ("0u", 21.6e-6, 22e-6, 0.02)])
    figures, failures = figures_of("notch", tmp_path)
    assert failures == []
    assert figures["overshoot_pct"] == pytest.approx(1.0, abs=1e-6)
    assert figures["rise_peak_v"] == pytest.approx(1.212, abs=1e-7)
    assert figures["end_error_pct"] == pytest.approx(2.0, abs=1e-6)
    assert figures["n4_0u_end_v"] == pytest.approx(1.02, abs=1e-7)


@pytest.mark.parametrize("fault", ["missing load", "stuck select", "short run"])
def test_notch_fails_on_a_missing_or_garbled_run(tmp_path, fault):
    if fault == "missing load":
        notch_tables(tmp_path, loads=("0u", "200u"))
    elif fault == "stuck select":
        notch_tables(tmp_path, stuck=23)
    else:
        notch_tables(tmp_path, stop=40e-6)
    figures, failures = figures_of("notch", tmp_path)
    assert failures
    assert "undershoot_pct" not in figures and "end_error_pct" not in figures


def test_command_keeps_the_figures_it_could_take(tmp_path):
    # VOUT never returns to its band after the release, so the settling time cannot be taken; the
    # release dip and the plateau ends still are, and the missing figure is reported.
    time = np.arange(0, 12.001e-6, 10e-9)
    vout = np.where(time < 7e-6, 1.2, 1.2 + 0.3 * np.sin(2 * np.pi * 3e6 * (time - 7e-6)))
    rows = "".join(f" {t:.9e} {v:.9e}\n" for t, v in zip(time, vout))
    (tmp_path / "loadstep.txt").write_text(" time v(vout)\n" + rows)
    result = subprocess.run([sys.executable, MEASURE, "loadstep"], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "release_dip_mv = " in result.stdout and "plateau_v = " in result.stdout
    assert "settle_us" not in result.stdout
    assert "measure: settle_us:" in result.stderr
