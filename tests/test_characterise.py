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


# SPICE TEXT

@pytest.mark.parametrize("word, value", [("2p", 2e-12), ("100f", 100e-15), ("0.5", 0.5), ("1meg", 1e6),
                                         ("10k", 1e4), ("3U", 3e-6)])
def test_spice_numbers(word, value):
    assert characterise.spice_number(word) == pytest.approx(value)


def test_garbled_spice_number_fails():
    with pytest.raises(characterise.CharacteriseError):
        characterise.spice_number("two")


def test_wire_estimates_of_the_top_level():
    wires = characterise.wire_estimates()
    assert wires == {"r_source": 0.5, "r_drain": 0.1, "r_cap": 1.0, "c_wire": 2e-12, "c_gate_wire": 100e-15}


def test_missing_wire_fails(tmp_path):
    netlist = tmp_path / "top.spice"
    netlist.write_text("Rsource vin vins 0.5\nRpass voutp vout 0.1\nRcap vout voutc 1\nCcap voutc vss 2p\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise.wire_estimates(str(netlist))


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
