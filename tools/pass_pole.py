#!/usr/bin/env python3
"""AC of ldo_pass with its output load, against the output pole that the loop model takes from the
pass table."""

import argparse
import concurrent.futures
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import candidate  # noqa: E402
import corner as corners  # noqa: E402
import ffloop  # noqa: E402
import gmid  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "ff_hot"]
LOADS = [0.1e-3, 1e-3, 5e-3]
GATE_STEP = 0.0005
SETTLED = 0.5e-3  # V, largest VOUT error at the solved gate voltage


def cells_text():
    return "".join(open(os.path.join(ROOT, "cells", f"{name}.spice")).read()
                   for name in ("ldo_pass", "ldo_divider", "ldo_cout"))


def load_lines(index, iload, gate):
    """One pass array with its supply and drain lines, load resistor, divider and output capacitor,
    wired as in ldo_open."""
    return [f"Rline{index} vin vins{index} {ffloop.SOURCE_LINE:g}",
            f"Xpass{index} vins{index} {gate} voutp{index} ldo_pass",
            f"Rdrain{index} voutp{index} vout{index} {ffloop.DRAIN_LINE:g}",
            f"Rload{index} vout{index} 0 {ffloop.VOUT / iload:g}",
            f"Xdiv{index} vout{index} fb{index} 0 vin 0 0 0 0 ldo_divider",
            f"Rcap{index} vout{index} voutc{index} {candidate.OUTPUT_WIRE_RESISTANCE:g}",
            f"Ccap{index} voutc{index} 0 {candidate.OUTPUT_WIRE:g}",
            f"Xcout{index} voutc{index} 0 ldo_cout"]


def dc_deck(corner_name):
    vin = corners.CORNERS[corner_name][4]
    lines = [f"* pass array gate sweep at {corner_name}", corners.header(corner_name), cells_text(),
             "Vin vin 0 {vdd}", "Vg gate 0 0"]
    for index, iload in enumerate(LOADS):
        lines += load_lines(index, iload, "gate")
    outputs = " ".join(f"v(vout{index})" for index in range(len(LOADS)))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc Vg {vin - 1.3:.3f} {vin - 0.2:.3f} {GATE_STEP:g}", f"wrdata sweep_0.txt {outputs}",
              "echo sweeps_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_deck(corner_name, gates):
    lines = [f"* pass array output pole at {corner_name}", corners.header(corner_name), cells_text(),
             "Vin vin 0 {vdd}"]
    for index, (iload, gate) in enumerate(zip(LOADS, gates)):
        lines.append(f"Vg{index} gate{index} 0 dc {gate:.6f} ac 1")
        lines += load_lines(index, iload, f"gate{index}")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
    lines += [f"echo settled {index} $&v(vout{index})" for index in range(len(LOADS))]
    lines.append("ac dec 100 1e3 1e9")
    lines += [f"let gain{index} = mag(v(vout{index}))" for index in range(len(LOADS))]
    lines += ["wrdata sweep_0.txt " + " ".join(f"gain{index}" for index in range(len(LOADS))),
              "echo sweeps_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(deck, folder):
    candidate.prepare_run(folder)
    sweep = gmid.run_deck(deck, folder, 1)[0]
    candidate.require_mode(folder)
    return sweep


def gate_for_output(sweep, index):
    gate, vout = sweep["v-sweep"], sweep[f"v(vout{index})"]
    order = np.argsort(vout)
    if not vout.min() < ffloop.VOUT < vout.max():
        raise gmid.TableError(f"VOUT never crosses {ffloop.VOUT} V in the gate sweep of load {index}")
    return float(np.interp(ffloop.VOUT, vout[order], gate[order]))


def corner_pole(freq, gain):
    """-3 dB point of the output over the gate drive, from the 1 kHz gain."""
    level = gain / gain[0]
    below = np.nonzero(level < 1 / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise gmid.TableError("the output never falls 3 dB inside the sweep")
    index = below[0]
    logs = np.log10(freq[index - 1:index + 1])
    return float(10 ** np.interp(-0.5 * math.log10(2), np.log10(level[[index, index - 1]]), logs[::-1]))


def simulate(corner_name, out):
    folder = os.path.join(out, corner_name)
    sweep = run(dc_deck(corner_name), os.path.join(folder, "dc"))
    gates = [gate_for_output(sweep, index) for index in range(len(LOADS))]
    ac_folder = os.path.join(folder, "ac")
    sweep = run(ac_deck(corner_name, gates), ac_folder)
    settled = {}
    with open(os.path.join(ac_folder, "deck.log")) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 3 and words[0] == "settled":
                settled[int(words[1])] = float(words[2])
    if sorted(settled) != list(range(len(LOADS))):
        raise gmid.TableError(f"operating point of {corner_name} not reported")
    for index, vout in settled.items():
        if abs(vout - ffloop.VOUT) > SETTLED:
            raise gmid.TableError(f"VOUT {vout:.4f} V at {corner_name}, load {index}, not {ffloop.VOUT} V")
    freq = sweep["frequency"]
    poles = [corner_pole(freq, sweep[f"gain{index}"]) for index in range(len(LOADS))]
    gains = [float(sweep[f"gain{index}"][0]) for index in range(len(LOADS))]
    return corner_name, gates, poles, gains


def model_poles(folder, corner_name, cells):
    """Output pole, gmp Ro and gate voltage of the loop model at each load."""
    typical = gmid.PassiveTable(gmid.table_path(folder, "passive", "tt"))
    passive = gmid.PassiveTable(gmid.table_path(folder, "passive", corner_name))
    cout = ffloop.COUT * passive.capacitance_per_um2 / typical.capacitance_per_um2 + candidate.OUTPUT_WIRE
    leg = cells.divider_leg * passive.resistance_per_um / typical.resistance_per_um
    divider_current = ffloop.VOUT / (2 * leg)
    candidate.require_mode(os.path.join(folder, "run", f"pass_{corner_name}"))
    table = gmid.PassTable(gmid.table_path(folder, "pass", corner_name))
    vin = corners.CORNERS[corner_name][4]
    rows = []
    for iload in LOADS:
        point = ffloop.pass_point(table, cells.fingers, iload, vin, divider_current)
        gmp_ro, pole = ffloop.output_node(point, iload, cout, divider_current)
        rows.append((pole, gmp_ro, point.gate))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="build/gmid")
    parser.add_argument("--out", default="build/pass_pole")
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2])
    args = parser.parse_args()
    try:
        cells = candidate.Cells()
        # two ngspice processes at most, each on one thread
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            simulated = list(pool.map(lambda name: simulate(name, args.out), CORNERS))
        print(f"{'corner':8} {'load':>6} {'sim po kHz':>10} {'model po kHz':>12} {'ratio':>6} {'sim gmpRo':>9} "
              f"{'model gmpRo':>11} {'sim gate V':>10} {'model gate V':>12}")
        for corner_name, gates, poles, gains in simulated:
            model = model_poles(args.tables, corner_name, cells)
            for index, iload in enumerate(LOADS):
                pole, gmp_ro, gate = model[index]
                print(f"{corner_name:8} {iload * 1e3:5.1f}m {poles[index] / 1e3:10.1f} {pole / 1e3:12.1f} "
                      f"{pole / poles[index]:6.3f} {gains[index]:9.2f} {gmp_ro:11.2f} {gates[index]:10.4f} "
                      f"{gate:12.4f}")
    except (gmid.TableError, candidate.CellError, FileNotFoundError, KeyError) as error:
        sys.exit(f"pass_pole: {error}")


if __name__ == "__main__":
    main()
