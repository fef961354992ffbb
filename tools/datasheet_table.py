#!/usr/bin/env python3
"""Datasheet table of every row: least and greatest over the sign-off run, and the value at the typical
point (tt, 1.8 V, 27 C) from its own run."""

import csv
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIGS = ("signoff/ldo.limits.toml", "signoff/ldo.toml", "signoff/ldo_core.toml")

# Where each bench's figure comes from. Every other bench runs the whole regulator with ldo_core as its
# extracted layout and the pass device, divider and capacitor as schematics.
SOURCES = {
    "bias": "schematic (ldo_bias alone)",
    "core": "extracted (ldo_core alone)",
    "model.undershoot_mv": "model, parameters from the extracted core",
    "model.undershoot_error_pct": "model against extracted core",
    "model_powerup.powerup_peak_error_pct": "model against extracted core",
    "model_powerup.ramp_error_pct": "model against extracted core",
}
DEFAULT_SOURCE = "extracted core"


class TableError(Exception):
    pass


def rows():
    found = []
    for path in CONFIGS:
        with open(os.path.join(ROOT, path), "rb") as handle:
            config = tomllib.load(handle)
        for spec in config.get("spec", []):
            found.append(spec)
    if not found:
        raise TableError("no rows in the configurations")
    return found


def values(path):
    table = {}
    try:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                table.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    except (OSError, KeyError, ValueError) as error:
        raise TableError(f"cannot read {path}: {error}") from None
    if not table:
        raise TableError(f"{path} holds no values")
    return table


def source(figure):
    return SOURCES.get(figure, SOURCES.get(figure.split(".")[0], DEFAULT_SOURCE))


def limit(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low} to {high}"
    return f"at least {low}" if low is not None else f"at most {high}"


def worst_typical(spec, points):
    """The typical point's own value, or its worst where a row has several (three loads): the lowest
    against a minimum, the highest against a maximum, and the nearest to either end of a band."""
    numbers = [value for _, value in points]
    if "min" in spec and "max" not in spec:
        return min(numbers)
    if "max" in spec and "min" not in spec:
        return max(numbers)
    centre, half = (spec["min"] + spec["max"]) / 2, (spec["max"] - spec["min"]) / 2
    return max(numbers, key=lambda value: abs(value - centre) / half)


def typical_points(name, typical, full):
    """The typical run's points, or else the sign-off run's points at tt, whose own supply and
    temperature are the typical ones where a row has no sweep."""
    if name in typical:
        return typical[name]
    at_tt = [(where, value) for where, value in full.get(name, []) if where == "tt"]
    return at_tt or None


def table(full_paths, typical_path):
    full = {}
    for path in full_paths:
        for name, points in values(path).items():
            full.setdefault(name, []).extend(points)
    typical = values(typical_path)
    lines = ["| Row | Min | Typ | Max | Unit | Limit | Source |", "|---|---|---|---|---|---|---|"]
    missing = []
    for spec in rows():
        name = spec["name"]
        if name not in full:
            missing.append(name)
            continue
        numbers = [value for _, value in full[name]]
        points = typical_points(name, typical, full)
        typ = worst_typical(spec, points) if points else None
        typ_text = f"{typ:.5g}" if typ is not None else "n/a"
        stretch = " (stretch)" if spec.get("stretch") else ""
        lines.append(f"| {spec.get('about', name)}{stretch} | {min(numbers):.5g} | {typ_text} | {max(numbers):.5g} "
                     f"| {spec.get('unit', '')} | {limit(spec)} | {source(spec['figure'])} |")
    return lines, missing


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: datasheet_table.py TYPICAL_VALUES FULL_VALUES [FULL_VALUES ...]")
    try:
        lines, missing = table(argv[2:], argv[1])
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for name in missing:
        print(f"datasheet_table: row {name} has no value in the sign-off run", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
