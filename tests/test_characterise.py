import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import characterise  # noqa: E402


# PAIRS

def tanh_pair(tail, gm, offset, sign=1.0, middle=0.0):
    error = np.arange(-0.3, 0.3 + 1e-9, characterise.ERROR_STEP)
    return error, middle + sign * tail * np.tanh(gm * (error - offset) / tail)


def test_transconductor_known_pair():
    error, current = tanh_pair(50e-6, 220e-6, 7e-3, middle=3e-6)
    fit = characterise.transconductor(error, current)
    assert fit["tail"] == pytest.approx(50e-6, rel=0.01)
    assert fit["gm"] == pytest.approx(220e-6, rel=0.01)
    assert fit["offset"] == pytest.approx(7e-3, abs=0.2e-3)
    assert fit["middle"] == pytest.approx(3e-6, rel=0.05)


def test_transconductor_falling_pair():
    error, current = tanh_pair(10e-6, 40e-6, -2e-3, sign=-1.0)
    fit = characterise.transconductor(error, current)
    assert fit["gm"] == pytest.approx(-40e-6, rel=0.01)
    assert fit["offset"] == pytest.approx(-2e-3, abs=0.2e-3)


def test_transconductor_flat_current_fails():
    error = np.arange(-0.3, 0.3, characterise.ERROR_STEP)
    with pytest.raises(characterise.CharacteriseError):
        characterise.transconductor(error, np.full_like(error, 1e-6))


def test_transconductor_crossing_outside_sweep_fails():
    error, current = tanh_pair(10e-6, 400e-6, 0.35)
    with pytest.raises(characterise.CharacteriseError):
        characterise.transconductor(error, current)


# LAGS AND CAPACITANCE

def halves(frequency, first, second, gm=1e-4):
    s = 1j * frequency
    return gm * (0.5 / (1 + s / first) + 0.5 / (1 + s / second))


@pytest.mark.parametrize("first, second", [(100e6, 300e6), (300e6, 100e6), (90e6, 3e9)])
def test_halves_lags_known_poles(first, second):
    frequency = np.logspace(4, 9, 101)
    low, high = characterise.halves_lags(frequency, halves(frequency, first, second))
    assert low == pytest.approx(min(first, second), rel=0.06)
    assert high == pytest.approx(max(first, second), rel=0.06)


def test_halves_lags_narrow_band_fails():
    frequency = np.logspace(4, 5.5, 20)
    with pytest.raises(characterise.CharacteriseError):
        characterise.halves_lags(frequency, halves(frequency, 1e8, 3e8))


def test_capacitance_known():
    frequency = np.logspace(4, 9, 101)
    current = 2e-6 + 1j * 2 * math.pi * frequency * 1.5e-12
    assert characterise.capacitance(frequency, current) == pytest.approx(1.5e-12, rel=1e-6)


# SWEEPS AND SETTINGS

@pytest.mark.parametrize("stop, step, last", [(1.98, 0.05, 1.95), (1.62, 0.2, 1.6), (1.8, 0.01, 1.8)])
def test_sweep_end_stays_within(stop, step, last):
    assert characterise.sweep_end(stop, step) == pytest.approx(last)
    assert characterise.axis_to(stop, step)[-1] == pytest.approx(last)


def test_missing_setting_fails():
    with pytest.raises(characterise.CharacteriseError):
        characterise.Corner({"SIGNOFF_DIR": "/tmp"})


def test_undershoot_of_known_dip():
    time = np.linspace(0, 12e-6, 12001)
    vout = 1.2 - 0.15 * np.exp(-((time - 3e-6) / 0.1e-6) ** 2)
    assert characterise.undershoot(time, vout) == pytest.approx(150.0, rel=1e-3)


# RISE TIME

def ramp_signal(start, stop, final, step=10e-9, end=20e-6):
    time = np.arange(0, end + step / 2, step)
    return time, final * np.clip((time - start) / (stop - start), 0, 1)


def test_rise_edges_of_a_known_ramp():
    time, signal = ramp_signal(2e-6, 7e-6, 1.2)
    first, second = characterise.rise_edges(time, signal, 1.2)
    assert first == pytest.approx(2.5e-6, rel=1e-6)
    assert second == pytest.approx(6.5e-6, rel=1e-6)
    assert characterise.rise_time(time, signal, 1.2) == pytest.approx(4e-6, rel=1e-6)


def test_rise_time_skips_a_bump_ahead_of_the_ramp():
    time, signal = ramp_signal(8e-6, 13e-6, 1.2)
    signal = signal + 0.5 * np.exp(-((time - 3e-6) / 0.5e-6) ** 2)
    assert characterise.rise_time(time, signal, 1.2) == pytest.approx(4e-6, rel=1e-3)


def test_rise_time_of_a_falling_signal_fails():
    time, signal = ramp_signal(2e-6, 7e-6, 1.2)
    with pytest.raises(characterise.CharacteriseError):
        characterise.rise_time(time, 1.2 - signal, 1.2)


@pytest.mark.parametrize("final", [1.5, 0.0, float("nan")])
def test_rise_time_without_both_points_fails(final):
    time, signal = ramp_signal(2e-6, 7e-6, 1.2)
    with pytest.raises(characterise.CharacteriseError):
        characterise.rise_time(time, signal, final)


def test_rise_time_on_a_garbled_scale_fails():
    time, signal = ramp_signal(2e-6, 7e-6, 1.2)
    time[100] = time[99]
    with pytest.raises(characterise.CharacteriseError):
        characterise.rise_time(time, signal, 1.2)


@pytest.mark.parametrize("model, transistors", [(1.1, 1.0), (0.9, 1.0)])
def test_error_is_taken_against_the_transistors_either_way(model, transistors):
    assert characterise.error_pct(model, transistors) == pytest.approx(10.0)


# SOFT-START
# Supply from 0 to 1.8 V in 10 us, ramp node let go at 7 us and rising at 0.25 V/us, vrs rising
# at 0.1 V/us from 9 us to the 0.6 V reference.

def soft_start_run(vrs_start=9e-6):
    time = np.arange(0, 40e-6 + 5e-9, 10e-9)
    vin = np.minimum(time / 10e-6, 1) * 1.8
    ramp = np.clip((time - 7e-6) * 0.25e6, 0, vin)
    vrs = np.clip((time - vrs_start) * 0.1e6, 0, 0.6)
    return time, vin, vrs, ramp


def test_release_of_a_known_ramp():
    figures = characterise.release(*soft_start_run())
    # the ramp node passes 50 mV at 7.2 us, when the supply is at 1.296 V
    assert figures["release_vin"] == pytest.approx(1.296, abs=1e-3)
    assert figures["holdoff"] == pytest.approx(1.8e-6, rel=1e-3)
    assert figures["ramp_rate"] == pytest.approx(0.1e6, rel=1e-3)


@pytest.mark.parametrize("vrs_start", [6e-6, 7e-6])
def test_release_before_the_ramp_node_fails(vrs_start):
    # from 7 us, vrs passes 10% after the ramp node leaves ground, but its line starts before that
    with pytest.raises(characterise.CharacteriseError):
        characterise.release(*soft_start_run(vrs_start))


def test_release_of_a_reference_that_never_arrives_fails():
    time, vin, vrs, ramp = soft_start_run()
    with pytest.raises(characterise.CharacteriseError):
        characterise.release(time, vin, 0.5 * vrs, ramp)


def falling_supply(trip=1.1):
    time = np.arange(0, 1e-3, 100e-9)
    vin = np.where(time < 40e-6, 1.8, 1.8 - (time - 40e-6) * 1e3)
    vrs = np.where(vin > trip, 0.6, 0.0)
    return time, vin, vrs


@pytest.mark.parametrize("trip", [1.1, 1.04])
def test_undervoltage_of_a_known_trip(trip):
    time, vin, vrs = falling_supply(trip)
    assert characterise.undervoltage(time, vin, vrs, 40e-6) == pytest.approx(trip, abs=1e-3)


def test_undervoltage_that_never_trips_fails():
    time, vin, vrs = falling_supply(0.5)
    with pytest.raises(characterise.CharacteriseError):
        characterise.undervoltage(time, vin, vrs, 40e-6)


def test_undervoltage_from_a_dead_reference_fails():
    time, vin, vrs = falling_supply()
    with pytest.raises(characterise.CharacteriseError):
        characterise.undervoltage(time, vin, 0.3 * vrs, 40e-6)


# POWER-UP

def powerup_run(supply_ramp=10e-6):
    time = np.arange(0, 60e-6 + 5e-9, 10e-9)
    supply = np.minimum(time / supply_ramp, 1) * 1.8
    vout = 1.2 * np.clip((time - 9e-6) / 6e-6, 0, 1) + 0.01 * np.exp(-((time - 16e-6) / 1e-6) ** 2)
    return time, supply, vout


def test_powerup_of_a_known_ramp():
    peak, ramp = characterise.powerup(*powerup_run(), 1.8)
    assert peak == pytest.approx(1.21, abs=1e-4)
    assert ramp == pytest.approx(4.8e-6, rel=1e-3)


def test_powerup_on_another_supply_ramp_fails():
    with pytest.raises(characterise.CharacteriseError):
        characterise.powerup(*powerup_run(supply_ramp=1e-6), 1.8)
