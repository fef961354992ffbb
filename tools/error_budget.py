#!/usr/bin/env python3
"""Untrimmed output-accuracy budget from the accuracy bench's run folders and the mismatch samples."""

import os
import re
import statistics
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import measure  # noqa: E402

NOMINAL = measure.NOMINAL
LIMIT_PCT = 3.0
LOADS = ("100u", "1m", "5m")
SAMPLE_LOADS = ("100u", "5m")
POINT = re.compile(r"^(?P<corner>.+)_temp_(?P<temp>-?[0-9.]+)_vdd_(?P<vdd>[0-9.]+)$")
SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<index>[0-9]+)$")
MIN_SAMPLES = 30


class BudgetError(Exception):
    pass


def percent(volts):
    return volts / NOMINAL * 100


# READING

def folders(directory, pattern):
    try:
        names = sorted(os.listdir(directory))
    except OSError as error:
        raise BudgetError(f"cannot read {directory}: {error.strerror}") from None
    found = [(pattern.match(name), os.path.join(directory, name)) for name in names]
    return [(match, path) for match, path in found if match]


def accuracy_points(directory):
    """VOUT at each load, keyed by (corner, temp, vdd)."""
    points = {}
    for match, path in folders(directory, POINT):
        key = (match["corner"], float(match["temp"]), float(match["vdd"]))
        points[key] = {load: measure.op_value(path, f"accuracy_{load}.txt", "v(vout)") for load in LOADS}
    if not points:
        raise BudgetError(f"{directory} holds no accuracy run folders")
    corners = {corner for corner, _, _ in points}
    for corner in corners:
        grid = {(temp, vdd) for name, temp, vdd in points if name == corner}
        temps, vdds = {temp for temp, _ in grid}, {vdd for _, vdd in grid}
        if len(temps) != 2 or len(vdds) != 2 or len(grid) != 4:
            raise BudgetError(f"{corner} lacks a supply or temperature end in {directory}")
    return points


def mismatch_samples(directory):
    """Amplifier offset (fb - vref) and divider ratio fb / vout of each sample, at each load."""
    samples = []
    for _, path in folders(directory, SAMPLE):
        sample = {}
        for load in SAMPLE_LOADS:
            table = measure.read_table(os.path.join(path, f"mismatch_accuracy_{load}.txt"))
            vout, vref, fb = (float(measure.column(table, name)[0]) for name in ("v(vout)", "v(vref)", "v(fbtap)"))
            sample[load] = (fb - vref, fb / vout, vout)
        samples.append(sample)
    if len(samples) < MIN_SAMPLES:
        raise BudgetError(f"{directory} holds {len(samples)} samples, fewer than {MIN_SAMPLES}")
    return samples


# TERMS

def spans(points):
    """Worst load, line and temperature spans, and the corners' spread about typical, in volts."""
    load = max(abs(vouts["5m"] - vouts["100u"]) for vouts in points.values())
    line, temperature = 0.0, 0.0
    for (corner, temp, vdd), vouts in points.items():
        for other, other_vouts in points.items():
            if other[0] != corner:
                continue
            for name in LOADS:
                change = abs(vouts[name] - other_vouts[name])
                if other[1] == temp and other[2] != vdd:
                    line = max(line, change)
                if other[2] == vdd and other[1] != temp:
                    temperature = max(temperature, change)
    centre = {}
    for (corner, _, _), vouts in points.items():
        centre.setdefault(corner, []).append(vouts["1m"])
    centre = {corner: statistics.fmean(values) for corner, values in centre.items()}
    if "tt" not in centre:
        raise BudgetError("no typical corner among the accuracy runs")
    process = max(abs(value - centre["tt"]) for value in centre.values())
    return centre["tt"] - NOMINAL, load, line, temperature, process


def random_terms(samples):
    """Three sigma of the amplifier offset and of the divider ratio, each as a VOUT error, worst load."""
    offset, ratio = 0.0, 0.0
    for load in SAMPLE_LOADS:
        offsets = [sample[load][0] for sample in samples]
        ratios = [sample[load][1] for sample in samples]
        nominal_ratio = statistics.fmean(ratios)
        offset = max(offset, 3 * statistics.stdev(offsets) / nominal_ratio)
        ratio = max(ratio, 3 * statistics.stdev(ratios) / nominal_ratio * NOMINAL)
    return offset, ratio


def budget(points, samples):
    systematic, load, line, temperature, process = spans(points)
    offset, ratio = random_terms(samples)
    random = (offset ** 2 + ratio ** 2) ** 0.5
    rows = [
        ("Systematic offset (tt, 1 mA, centre of supply and temperature)", abs(systematic)),
        ("Process, corner centres about typical (1 mA)", process),
        ("Load regulation, 0.1 to 5 mA (worst point)", load),
        ("Line regulation, 1.62 to 1.98 V (worst point)", line),
        ("Temperature, -40 to 85 C (worst point)", temperature),
        ("Amplifier offset, 3 sigma (mismatch samples)", offset),
        ("Divider ratio mismatch, 3 sigma (mismatch samples)", ratio),
    ]
    total = sum(value for _, value in rows[:5]) + random
    worst = max(abs(vout - NOMINAL) for vouts in points.values() for vout in vouts.values())
    worst_sample = max(abs(sample[load][2] - NOMINAL) for sample in samples for load in SAMPLE_LOADS)
    return rows, random, total, worst, worst_sample


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: error_budget.py ACCURACY_RUNS MISMATCH_RUNS")
    try:
        points = accuracy_points(argv[1])
        samples = mismatch_samples(argv[2])
        rows, random, total, worst, worst_sample = budget(points, samples)
    except (BudgetError, measure.MeasureError) as error:
        print(f"error_budget: {error}", file=sys.stderr)
        return 1
    print(f"| Term | mV | % of 1.2 V |\n|---|---|---|")
    for name, volts in rows:
        print(f"| {name} | {volts * 1e3:.2f} | {percent(volts):.3f} |")
    print(f"| Random terms together (root sum of squares) | {random * 1e3:.2f} | {percent(random):.3f} |")
    print(f"| Sum, random terms taken together | {total * 1e3:.2f} | {percent(total):.3f} |")
    print(f"| Limit | {LIMIT_PCT / 100 * NOMINAL * 1e3:.1f} | {LIMIT_PCT:.1f} |")
    print(f"\nWorst simulated error without mismatch: {worst * 1e3:.2f} mV ({percent(worst):.3f} %), "
          f"over {len(points)} corner and sweep points.\nWorst error of the {len(samples)} mismatch samples: "
          f"{worst_sample * 1e3:.2f} mV ({percent(worst_sample):.3f} %).")
    return 0 if percent(total) <= LIMIT_PCT else 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
