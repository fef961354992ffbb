#!/usr/bin/env python3
"""Figures of the regulator benches, from the tables that each deck writes into its run folder."""

import math
import os
import sys

import numpy as np

NOMINAL = 1.2
BAND = (0.97 * NOMINAL, 1.03 * NOMINAL)

RAMP_TIME = 10e-6
FAST_RAMP_TIME = 1e-6
RAMP_START_VOLTS = 1.62
POWERUP_SAMPLE = 60e-6
SLOW_RAMP_TIME = 10e-3
SLOW_WINDOW = 100e-6

IQ_WINDOW = (45e-6, 50e-6)

RAMP_LEVELS = (0.1, 0.9)
REFERENCE_RANGE = (0.5, 0.7)
REFERENCE_WINDOW = 10e-6

DIP_START = 5e-6
SUPPLY_RISE = (16e-6, 17e-6)
DEEP_DIP_START = 22e-6
DEEP_SUPPLY_RISE = (33e-6, 34e-6)
DEEP_DIP_VOLTS = 1.0
DEEP_DIP_SAMPLE = 32e-6
BROWNOUT_STOP = 60e-6

EDGES = (2e-6, 7e-6)
LOADSTEP_STOP = 12e-6
FINAL_WINDOW = 0.5e-6
SETTLE_BAND = 12e-3

ACCURACY_LOADS = ("100u", "1m", "5m")
MISMATCH_ACCURACY_LOADS = ("100u", "5m")
MISMATCH_MARGIN_LOADS = ("100u", "1m", "5m")
MISMATCH_ERROR_PCT = 3.0
MISMATCH_MARGIN_DEG = 45.0
PHASE_FLOOR_DEG = -180.0

PSRR_FREQUENCY = 10e3


class MeasureError(Exception):
    pass


# READING

def read_table(path):
    """Reads a wrdata table (wr_singlescale, wr_vecnames); complex vectors span two columns."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data")

    header = lines[0]
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} values under {len(header)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number row") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")

    table = {}
    column = 0
    while column < len(header):
        name = header[column]
        if name in table:
            raise MeasureError(f"{path}: {name} appears twice")
        if column > 0 and column + 1 < len(header) and header[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def column(table, name, path="table"):
    if name not in table:
        raise MeasureError(f"{path} has no column {name}")
    return table[name]


def load(directory, filename, *names):
    path = os.path.join(directory, filename)
    table = read_table(path)
    return [column(table, name, path) for name in names]


def rising(name, scale):
    if len(scale) < 2 or not np.all(np.diff(scale) > 0):
        raise MeasureError(f"{name}: the scale does not rise strictly")
    return scale


def once(compute):
    """Runs compute on first use and keeps its result or its error for the figures that share it."""
    memo = []

    def shared():
        if not memo:
            try:
                memo.append((compute(), None))
            except MeasureError as error:
                memo.append((None, error))
        result, error = memo[0]
        if error:
            raise error
        return result
    return shared


# WAVEFORMS

def value_at(time, signal, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"no sample around {when:.4g} s (run covers {time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(when, time, signal))


def window(time, signal, start, stop):
    """Samples inside [start, stop], with both ends interpolated."""
    value_at(time, signal, start)
    value_at(time, signal, stop)
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return times, values


def time_mean(time, signal, start, stop):
    times, values = window(time, signal, start, stop)
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (stop - start))


def final_value(time, signal, stop):
    return time_mean(time, signal, stop - FINAL_WINDOW, stop)


def highest(time, signal, start, stop):
    return float(np.max(window(time, signal, start, stop)[1]))


def lowest(time, signal, start, stop):
    return float(np.min(window(time, signal, start, stop)[1]))


def last_entry(time, signal, low, high, start, stop):
    """Instant in [start, stop] after which the signal stays within [low, high]."""
    times, values = window(time, signal, start, stop)
    outside = (values < low) | (values > high)
    if outside[-1]:
        raise MeasureError(f"signal is outside {low:.4g} to {high:.4g} at {stop:.4g} s")
    if not np.any(outside):
        return start
    last = np.nonzero(outside)[0][-1]
    edge = low if values[last] < low else high
    v0, v1 = values[last], values[last + 1]
    t0, t1 = times[last], times[last + 1]
    return float(t0 + (edge - v0) / (v1 - v0) * (t1 - t0))


def settling(time, signal, start, stop):
    """Time from start to the last exit from 12 mV around the final value before stop."""
    final = final_value(time, signal, stop)
    return last_entry(time, signal, final - SETTLE_BAND, final + SETTLE_BAND, start, stop) - start


# POWER-UP

def startup_time(time, source, vout, ramp_time=RAMP_TIME):
    """Time from the source reaching 1.62 V on its 0 to vdd ramp to the last entry of VOUT into the 3% band."""
    vdd = float(source[-1])
    if vdd < RAMP_START_VOLTS - 1e-9:
        raise MeasureError(f"source settles at {vdd:.4g} V, below {RAMP_START_VOLTS} V")
    start = ramp_time * RAMP_START_VOLTS / vdd
    # The instant comes from the ramp, not from a crossing, because at 1.62 V the source only just reaches it.
    if abs(value_at(time, source, start) - RAMP_START_VOLTS) > 1e-3:
        raise MeasureError(f"source is not the expected 0 to vdd ramp in {ramp_time * 1e6:.3g} us")
    settled = last_entry(time, vout, BAND[0], BAND[1], time[0], time[-1])
    return max(0.0, settled - start)


def ramp_figures(directory, filename, ramp_time):
    time, source, vout = load(directory, filename, "time", "v(src)", "v(vout)")
    rising(filename, time)
    figures = {}
    figures["vout_v"] = lambda: value_at(time, vout, POWERUP_SAMPLE)
    figures["startup_us"] = lambda: startup_time(time, source, vout, ramp_time) * 1e6
    figures["vout_peak_v"] = lambda: highest(time, vout, time[0], POWERUP_SAMPLE)
    return figures


def powerup(directory):
    return ramp_figures(directory, "powerup.txt", RAMP_TIME)


def fast_powerup(directory):
    return ramp_figures(directory, "powerup_fast.txt", FAST_RAMP_TIME)


def slow_powerup(directory):
    """VOUT averaged over the last 100 us after a 10 ms supply ramp, once the source is at its top,
    and the highest VOUT of the whole run."""
    time, source, vout = load(directory, "powerup_slow.txt", "time", "v(src)", "v(vout)")
    rising("powerup_slow.txt", time)
    stop = time[-1]
    if stop < SLOW_RAMP_TIME + SLOW_WINDOW:
        raise MeasureError(f"run ends at {stop * 1e3:.4g} ms, before the ramp and window are over")
    if value_at(time, source, SLOW_RAMP_TIME) < RAMP_START_VOLTS - 1e-9:
        raise MeasureError("source has not reached 1.62 V at the end of the ramp")
    return {"vout_v": lambda: time_mean(time, vout, stop - SLOW_WINDOW, stop),
            "vout_peak_v": lambda: highest(time, vout, time[0], stop)}


# REGULATION

def error_pct(vouts):
    if len(vouts) == 0:
        raise MeasureError("no output voltage to judge")
    return max(abs(v - NOMINAL) / NOMINAL * 100 for v in vouts)


def op_value(directory, filename, name):
    (values,) = load(directory, filename, name)
    if len(values) != 1:
        raise MeasureError(f"{filename} holds {len(values)} rows, not one operating point")
    return float(values[0])


def accuracy(directory):
    vouts = [op_value(directory, f"accuracy_{load_name}.txt", "v(vout)") for load_name in ACCURACY_LOADS]
    return {"error_pct": lambda: error_pct(vouts)}


def dropout_mv(vsweep, vin, vout):
    if abs(vsweep[0] - 1.8) > 1e-6 or not np.all(np.diff(vsweep) < 0):
        raise MeasureError("supply sweep must fall from 1.8 V")
    limit = 0.98 * vout[0]
    below = np.nonzero(vout <= limit)[0]
    if len(below) == 0:
        raise MeasureError("VOUT never falls 2% within the sweep")
    index = below[0]
    if index == 0:
        raise MeasureError("VOUT falls 2% at the first point")
    share = (vout[index - 1] - limit) / (vout[index - 1] - vout[index])
    vin_there = vin[index - 1] + share * (vin[index] - vin[index - 1])
    return (vin_there - limit) * 1e3


def dropout(directory):
    vsweep, vin, vout = load(directory, "dropout.txt", "v-sweep", "v(vin)", "v(vout)")
    return {"dropout_mv": lambda: dropout_mv(vsweep, vin, vout)}


def quiescent(time, supply_current, vout):
    start, stop = IQ_WINDOW
    level = time_mean(time, vout, start, stop)
    # A regulator that is not regulating has no quiescent current to report.
    if not BAND[0] <= level <= BAND[1]:
        raise MeasureError(f"VOUT averages {level:.4g} V at no load, outside the 3% band")
    current = -time_mean(time, supply_current, start, stop)
    if current <= 0:
        raise MeasureError("supply current does not flow into the regulator")
    return current * 1e6


def ripple_mv(time, vout):
    _, values = window(time, vout, *IQ_WINDOW)
    return float(np.max(values) - np.min(values)) * 1e3


def iq(directory):
    time, current, vout = load(directory, "iq.txt", "time", "i(vsup)", "v(vout)")
    rising("iq.txt", time)
    return {"iq_ua": lambda: quiescent(time, current, vout), "ripple_mv": lambda: ripple_mv(time, vout)}


# LOAD STEP

def peak_figures(time, vout):
    rise, fall = EDGES
    undershoot = value_at(time, vout, rise) - lowest(time, vout, rise, fall)
    overshoot = highest(time, vout, fall, LOADSTEP_STOP) - value_at(time, vout, fall)
    return undershoot * 1e3, overshoot * 1e3


def settle_us(time, vout):
    settles = [settling(time, vout, edge, following)
               for edge, following in ((EDGES[0], EDGES[1]), (EDGES[1], LOADSTEP_STOP))]
    return max(settles) * 1e6


def release_dip_mv(time, vout):
    """Final value at light load less the lowest VOUT from the release edge on."""
    final = final_value(time, vout, LOADSTEP_STOP)
    return (final - lowest(time, vout, EDGES[1], LOADSTEP_STOP)) * 1e3


def plateau_end_v(time, vout):
    """The VOUT farthest from nominal over the last 0.5 us of each plateau: before the step up,
    at 5 mA before the release, and at light load at the end of the run. A main path latched at
    the old load's level shows here, not in the settling time, which is taken against the
    plateau's own mean."""
    extremes = []
    for stop in EDGES + (LOADSTEP_STOP,):
        times, values = window(time, vout, stop - FINAL_WINDOW, stop)
        extremes += [float(np.min(values)), float(np.max(values))]
    return max(extremes, key=lambda value: abs(value - NOMINAL))


def loadstep(directory):
    time, vout = load(directory, "loadstep.txt", "time", "v(vout)")
    rising("loadstep.txt", time)
    return {
        "undershoot_mv": lambda: peak_figures(time, vout)[0],
        "overshoot_mv": lambda: peak_figures(time, vout)[1],
        "settle_us": lambda: settle_us(time, vout),
        "release_dip_mv": lambda: release_dip_mv(time, vout),
        "plateau_v": lambda: plateau_end_v(time, vout),
    }


# SOFT-START

def last_rise(time, signal, level):
    """Instant of the last upward crossing of level."""
    above = signal >= level
    crossings = np.nonzero(~above[:-1] & above[1:])[0]
    if len(crossings) == 0:
        raise MeasureError(f"signal never rises through {level:.4g}")
    index = crossings[-1]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return float(time[index] + share * (time[index + 1] - time[index]))


def soft_start_figures(time, vref, vrs):
    """Start and 10 to 90% ramp of vrs against vref's final level, and the final vrs error."""
    stop = time[-1]
    reference = time_mean(time, vref, stop - REFERENCE_WINDOW, stop)
    if not REFERENCE_RANGE[0] <= reference <= REFERENCE_RANGE[1]:
        raise MeasureError(f"vref ends at {reference:.4g} V, not near 0.6 V")
    final = time_mean(time, vrs, stop - REFERENCE_WINDOW, stop)
    low, high = (share * reference for share in RAMP_LEVELS)
    if final < high:
        raise MeasureError(f"vrs ends at {final:.4g} V, under 90% of vref")
    start = last_rise(time, vrs, low)
    end = last_rise(time, vrs, high)
    if end <= start:
        raise MeasureError("vrs passes 90% of vref before its last rise through 10%")
    return start, (end - start) / (RAMP_LEVELS[1] - RAMP_LEVELS[0]), final - reference


def softstart(directory):
    time, vref, vrs = load(directory, "softstart.txt", "time", "v(vref)", "vrs")
    rising("softstart.txt", time)
    result = once(lambda: soft_start_figures(time, vref, vrs))
    return {
        "start_us": lambda: result()[0] * 1e6,
        "ramp_us": lambda: result()[1] * 1e6,
        "vrs_error_uv": lambda: result()[2] * 1e6,
    }


# BROWN-OUT

def brownout_figures(time, vout, dip_start, supply_rise, stop):
    """Peak of VOUT above its value before the dip, from the start of the supply's return, and the
    time from the supply being back to the last exit from 12 mV around the final value before stop."""
    rise_start, rise_end = supply_rise
    before = final_value(time, vout, dip_start)
    peak = highest(time, vout, rise_start, stop)
    return (peak - before) * 1e3, settling(time, vout, rise_end, stop) * 1e6


def restart_us(time, vout, supply_back, stop):
    """Time from the supply being back to the last entry of VOUT into the 3% band before stop."""
    return (last_entry(time, vout, BAND[0], BAND[1], supply_back, stop) - supply_back) * 1e6


def brownout(directory):
    time, source, vout = load(directory, "brownout.txt", "time", "v(src)", "v(vout)")
    rising("brownout.txt", time)
    vdd = value_at(time, source, DIP_START)
    if value_at(time, source, SUPPLY_RISE[0]) > 1.3 or vdd < 1.6:
        raise MeasureError("source is not the expected dip to 1.25 V between 5 and 17 us")
    if (abs(value_at(time, source, DEEP_DIP_START - FINAL_WINDOW) - vdd) > 0.01
            or abs(value_at(time, source, DEEP_DIP_SAMPLE) - DEEP_DIP_VOLTS) > 0.05):
        raise MeasureError("source is not the expected dip to 1.0 V between 22 and 34 us")

    # The first dip ends where the second begins.
    first = once(lambda: brownout_figures(time, vout, DIP_START, SUPPLY_RISE, DEEP_DIP_START))
    deep = once(lambda: brownout_figures(time, vout, DEEP_DIP_START, DEEP_SUPPLY_RISE, BROWNOUT_STOP))
    return {
        "peak_mv": lambda: first()[0],
        "settle_us": lambda: first()[1],
        "deep_peak_mv": lambda: deep()[0],
        "deep_settle_us": lambda: deep()[1],
        "deep_restart_us": lambda: restart_us(time, vout, DEEP_SUPPLY_RISE[1], BROWNOUT_STOP),
    }


# TAP NOTCHES
# The notch deck holds tap 20 to NOTCH_START_US, then enters each tap of NOTCH_TAPS in turn for
# NOTCH_HOLD_US, one run a load. Notch 0 is the hold at tap 20 before the first edge.

NOTCH_START_US = 2
NOTCH_HOLD_US = 5
NOTCH_TAPS = (20, 21, 22, 23, 24, 23, 22, 21, 20)
NOTCH_LOADS = ("0u", "10u", "200u")
SELECTED_TAPS = (21, 22, 23, 24)


def tap_level(tap):
    return NOMINAL * 20 / tap


def notch_spans():
    """(start, stop, tap entered, tap left) of every notch, notch 0 first."""
    spans = [(0.0, NOTCH_START_US * 1e-6, NOTCH_TAPS[0], NOTCH_TAPS[0])]
    for index in range(1, len(NOTCH_TAPS)):
        start = NOTCH_START_US + (index - 1) * NOTCH_HOLD_US
        spans.append((start * 1e-6, (start + NOTCH_HOLD_US) * 1e-6, NOTCH_TAPS[index], NOTCH_TAPS[index - 1]))
    return spans


def check_selects(time, selects):
    """Every select is at its level of the schedule in the middle of every notch."""
    high = max(float(np.max(values)) for values in selects.values())
    if high < 1.0:
        raise MeasureError(f"no select rises above {high:.3g} V")
    for start, stop, tap, _ in notch_spans():
        middle = (start + stop) / 2
        for selected, values in selects.items():
            level = value_at(time, values, middle)
            wanted = high if selected == tap else 0.0
            if abs(level - wanted) > 0.05 * high:
                raise MeasureError(f"sel{selected} is {level:.3g} V at {middle * 1e6:.3g} us, "
                                   f"not {wanted:.3g} V for tap {tap}")


def notch_figures(time, vout):
    """Per notch: the lowest VOUT under the lower of the levels entered and left, the highest over
    the higher of them (both in % and at least zero), and VOUT over the last 0.5 us, taken
    farthest from the level entered, with its error in %."""
    rows = []
    for start, stop, entered, left in notch_spans():
        low_level, high_level = sorted((tap_level(entered), tap_level(left)))
        times, values = window(time, vout, start, stop)
        end = window(time, vout, stop - FINAL_WINDOW, stop)[1]
        end_v = float(max(end, key=lambda value: abs(value - tap_level(entered))))
        rows.append({
            "under_pct": max(0.0, (low_level - float(np.min(values))) / low_level * 100),
            "over_pct": max(0.0, (float(np.max(values)) - high_level) / high_level * 100),
            "high_v": float(np.max(values)),
            "end_v": end_v,
            "end_pct": abs(end_v - tap_level(entered)) / tap_level(entered) * 100,
            "rising": entered < left,
        })
    return rows


def notch_run(directory, load_name):
    filename = f"notch_{load_name}.txt"
    names = [f"v(sel{tap})" for tap in SELECTED_TAPS]
    time, vout, *selects = load(directory, filename, "time", "v(vout)", *names)
    rising(filename, time)
    if time[-1] < notch_spans()[-1][1] - 1e-12:
        raise MeasureError(f"{filename} ends at {time[-1] * 1e6:.4g} us, before the last notch")
    check_selects(time, dict(zip(SELECTED_TAPS, selects)))
    return notch_figures(time, vout)


def notch(directory):
    runs = {name: once(lambda name=name: notch_run(directory, name)) for name in NOTCH_LOADS}

    def worst(key, rows_of=lambda rows: rows[1:]):
        return max(row[key] for run in runs.values() for row in rows_of(run()))

    figures = {
        "undershoot_pct": lambda: worst("under_pct"),
        "overshoot_pct": lambda: worst("over_pct"),
        "rise_peak_v": lambda: worst("high_v", lambda rows: [row for row in rows if row["rising"]]),
        "end_error_pct": lambda: worst("end_pct", lambda rows: rows),
    }
    for name, run in runs.items():
        for index in range(len(NOTCH_TAPS)):
            for key in ("under_pct", "over_pct", "end_v"):
                figures[f"n{index}_{name}_{key}"] = lambda run=run, index=index, key=key: run()[index][key]
    return figures


# LOOP GAIN

def tian_loop_gain(voltage_run, current_run):
    """Loop gain at the break from a series voltage and a shunt current injection.

    Each run is (frequency, v(fbtap), v(fbin), i(vinj)) with Vinj from fbin (+) to fbtap (-)
    and 1 A of shunt current into fbtap in the current run. The formula is
    T = (Tv Ti - 1) / (Tv + Ti + 2), cleared of fractions so that an input that draws
    no current (Ti infinite) leaves T = Tv.
    """
    frequency, tap_v, input_v, _ = voltage_run
    frequency_i, _, _, source_i = current_run
    if len(frequency) != len(frequency_i) or not np.allclose(frequency, frequency_i, rtol=1e-9):
        raise MeasureError("the two injection runs have different frequencies")
    rising("loop gain", np.real(frequency))
    into_input = -source_i
    into_tap = 1 + source_i
    numerator = -tap_v * into_tap - input_v * into_input
    denominator = (2 * input_v - tap_v) * into_input + input_v * into_tap
    if np.any(denominator == 0):
        raise MeasureError("the injection runs give no loop gain")
    return np.real(frequency), numerator / denominator


def loop_phase(gain):
    """Unwrapped phase in degrees, taken as 0 at DC for negative feedback."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    # A first point beyond +90 degrees is a loop that starts near -180 (positive feedback), not near +180.
    if phase[0] > 90:
        phase = phase - 360
    return phase


def margins(frequency, gain):
    """Phase margin (worst over every unity crossing) and the lowest phase up to the first crossover."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below unity at the lowest frequency")
    if magnitude[-1] >= 1:
        raise MeasureError("loop gain is still above unity at the highest frequency")
    phase = loop_phase(gain)
    level = np.log(magnitude)
    log_f = np.log(frequency)

    crossings = []
    for index in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
        share = level[index] / (level[index] - level[index + 1])
        crossings.append((log_f[index] + share * (log_f[index + 1] - log_f[index]),
                          phase[index] + share * (phase[index + 1] - phase[index]), index))
    pm = min(180.0 + crossing_phase for _, crossing_phase, _ in crossings)
    first_index, first_phase = crossings[0][2], crossings[0][1]
    floor = min(float(np.min(phase[:first_index + 1])), first_phase)
    return pm, floor


def injection_run(directory, filename):
    return load(directory, filename, "frequency", "v(fbtap)", "v(fbin)", "i(vinj)")


def stability(directory):
    frequency, gain = tian_loop_gain(injection_run(directory, "stability_voltage.txt"),
                                     injection_run(directory, "stability_current.txt"))
    result = once(lambda: margins(frequency, gain))
    return {"pm_deg": lambda: result()[0], "min_phase_deg": lambda: result()[1]}


# SUPPLY REJECTION

def psrr_db(frequency, vin, vout):
    if len(frequency) != 1 or abs(frequency[0] - PSRR_FREQUENCY) > 1e-6 * PSRR_FREQUENCY:
        raise MeasureError("PSRR table must hold the single point at 10 kHz")
    if vin[0] == 0:
        raise MeasureError("no supply signal")
    return -20 * math.log10(abs(vout[0] / vin[0]))


def psrr(directory):
    frequency, vin, vout = load(directory, "psrr.txt", "frequency", "v(vin)", "v(vout)")
    return {"psrr_db": lambda: psrr_db(np.real(frequency), vin, vout)}


# MISMATCH

def sample_verdict(errors, loop_margins):
    error = max(errors)
    pm = min(margin for margin, _ in loop_margins)
    floor = min(floor for _, floor in loop_margins)
    met = error <= MISMATCH_ERROR_PCT and pm >= MISMATCH_MARGIN_DEG and floor >= PHASE_FLOOR_DEG
    return int(met), error, pm


def mismatch_figures(directory):
    errors = [error_pct([op_value(directory, f"mismatch_accuracy_{load_name}.txt", "v(vout)")])
              for load_name in MISMATCH_ACCURACY_LOADS]
    loop_margins = []
    for load_name in MISMATCH_MARGIN_LOADS:
        frequency, gain = tian_loop_gain(injection_run(directory, f"mismatch_voltage_{load_name}.txt"),
                                         injection_run(directory, f"mismatch_current_{load_name}.txt"))
        loop_margins.append(margins(frequency, gain))
    return sample_verdict(errors, loop_margins)


def mismatch(directory):
    result = once(lambda: mismatch_figures(directory))
    return {"pass": lambda: result()[0], "error_pct": lambda: result()[1], "pm_deg": lambda: result()[2]}


BENCHES = {
    "powerup": powerup,
    "powerup_fast": fast_powerup,
    "powerup_slow": slow_powerup,
    "accuracy": accuracy,
    "dropout": dropout,
    "iq": iq,
    "loadstep": loadstep,
    "brownout": brownout,
    "softstart": softstart,
    "stability": stability,
    "psrr": psrr,
    "mismatch": mismatch,
    "notch": notch,
}


def measure(bench, directory):
    """Figures of one bench as {name: value}, and the reasons for those that could not be taken."""
    figures, failures = {}, []
    try:
        pending = BENCHES[bench](directory)
    except MeasureError as error:
        return figures, [str(error)]
    for name, compute in pending.items():
        try:
            figures[name] = float(compute())
        except MeasureError as error:
            failures.append(f"{name}: {error}")
    return figures, failures


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: measure.py {{{'|'.join(BENCHES)}}}")
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        sys.exit("measure: SIGNOFF_DIR is not set")
    figures, failures = measure(argv[1], directory)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for failure in failures:
        print(f"measure: {failure}", file=sys.stderr)
    # A figure that could not be taken is left out, so its row reads as not measured, while the
    # bench's other figures still count. With no figure at all the run fails.
    return 1 if failures and not figures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
