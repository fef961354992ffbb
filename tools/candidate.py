#!/usr/bin/env python3
"""Loop model of the feed-forward error amplifier as drawn in ldo_erramp: a search over its currents,
sizes, gate resistor and divider bypass, and a check of the cell as it stands against the transistor
benches."""

import argparse
import concurrent.futures
import csv
import dataclasses
import glob
import hashlib
import itertools
import math
import os
import random
import subprocess
import sys
import tomllib

# one thread for the linear algebra, as for ngspice
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import corner as corners  # noqa: E402
import ffloop  # noqa: E402
import gmid  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOADS = [0.1e-3, 1e-3, 5e-3]
VREF = 0.6

# FIXED FIGURES
GATE_WIRE = 100e-15
OUTPUT_WIRE = 2e-12
OUTPUT_WIRE_RESISTANCE = 1.0
REFERENCE_RESISTANCE = 10e3  # the benches' reference source
AC_GROUNDS = ("vin", "vss", "pbias", "nbias")
BIAS_CURRENT = 10e-6
BIAS_UNIT = ("pfet_01v8", 1.0, 2.0)  # W, L of one pbias unit

# The soft-start has finished in every run the model describes, so vrs sits at vref.
NODE_ALIASES = {"vrs": "vref"}

# res_high_po_0p35 as drawn: its heads add about 0.96 um of body to the drawn length (l = 10 and
# l = 20 at tt give 10.91 and 20.86 kOhm)
RESISTOR_HEAD = 0.96
DIVIDER_UNIT = 3.116e3  # res_high_po w 0.69 l 5.5 at tt, 124.6 kOhm for the forty

# Lengths beyond the gmid tables, swept here into tables of their own
LONG_LENGTHS = {"nfet_01v8": [4.0, 5.0, 8.0, 10.0], "pfet_01v8": [4.0, 6.0, 8.0],
                "pfet_01v8_lvt": [4.0, 6.0, 8.0]}

# LIMITS
PM_MIN = 45.0
PM_TYPICAL = 55.0
ZERO_RATIO = 5.0
GATE_POLE_RATIO = 2.0
STEP_LIMIT_MV = 160.0
GAIN_10K_DB = 42.0
HEADROOM = 0.05
QUIESCENT_PLAN = 200e-6
QUIESCENT_LIMIT = 250e-6

# SEARCH GRID
OPTIONS = {
    "tail1": [0.15e-6, 0.31e-6, 0.62e-6],
    "width2": [20.0, 40.0, 80.0],
    "units_ff2": [2, 5, 10],
    "units_ff3": [10, 20, 40],
    "gate_length": [14.0, 20.0, 28.0],
    "bypass_side": [0.0, 9.0, 13.0, 18.0],
}
SAMPLES = 972
SEED = 1
FINALISTS = 3
SEARCH_FREQUENCIES = np.logspace(0, 10, 401)


class CellError(Exception):
    pass


# CELLS

SI_PREFIXES = {"meg": 1e6, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}


def spice_number(text):
    """A SPICE number with its scale suffix (5m, 100u, 1.5e-18); ValueError if it is none."""
    text = text.strip().lower()
    for suffix, scale in SI_PREFIXES.items():
        if text.endswith(suffix) and text[:-len(suffix)]:
            return float(text[:-len(suffix)]) * scale
    return float(text)


def cell_lines(path):
    """Statement lines of a SPICE file as word lists, continuations joined and comments dropped."""
    if not os.path.isfile(path):
        raise CellError(f"missing cell {path}")
    statements = []
    for line in open(path):
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not statements:
                raise CellError(f"{path}: continuation line with nothing to continue")
            statements[-1] += line.lstrip()[1:].split()
            continue
        statements.append(line.split())
    return statements


def subckt_ports(path, name):
    for words in cell_lines(path):
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            return [word.lower() for word in words[2:] if "=" not in word]
    raise CellError(f"{path} holds no .subckt {name}")


def read_cell(path):
    """Kit devices of a cell file as {instance: {name, model, nodes, w, l, m, nf, parameters}}, keyed
    in lower case, lengths and widths in um. vrs is read as vref."""
    devices = {}
    for words in cell_lines(path):
        if not words[0].lower().startswith("x"):
            continue
        models = [word for word in words if word.lower().startswith("sky130_fd_pr__")]
        if len(models) != 1:
            continue
        nodes = [word.lower() for word in words[1:words.index(models[0])]]
        values = {"name": words[0], "model": models[0].lower().replace("sky130_fd_pr__", ""), "m": 1.0, "nf": 1.0,
                  "nodes": [NODE_ALIASES.get(node, node) for node in nodes],
                  "parameters": [word for word in words if "=" in word]}
        for word in words:
            if "=" in word:
                key, value = word.split("=", 1)
                try:
                    values[key.lower()] = float(value)
                except ValueError:
                    raise CellError(f"{path}: unparsed {word} on {words[0]}") from None
        if values["model"].startswith(("nfet", "pfet")) and (len(nodes) != 4 or "w" not in values
                                                            or "l" not in values):
            raise CellError(f"{path}: {words[0]} is not a four-terminal device with W and L")
        devices[words[0].lower()] = values
    return devices


@dataclasses.dataclass(frozen=True)
class Design:
    tail1: float  # A at tt
    width2: float  # XM2, um
    units_ff2: int
    units_ff3: int
    gate_length: float  # XR3, res_high_po_0p35, um
    bypass_side: float  # XCb, square MIM, um


ERRAMP_DEVICES = ["xmt1", "xmi1a", "xmi1b", "xml1a", "xml1b", "xmp2", "xm2", "xmd2", "xmtf2", "xmf2a", "xmf2b",
                  "xmf2la", "xmf2lb", "xm3", "xr3", "xmrep", "xmtf3", "xmf3a", "xmf3b", "xmna", "xmnao", "xmnb",
                  "xmnbo", "xmpd", "xmpo", "xmsn", "xmsp", "xmcd", "xmca"]

# pbias units and the node each group feeds
TAIL_NODES = {"stage2": "n2", "ff2": "cs2", "ff3": "cs3"}


class Cells:
    """Sizes of ldo_erramp, ldo_pass and ldo_divider as drawn."""

    def __init__(self, root=ROOT):
        folder = os.path.join(root, "cells")
        self.paths = {name: os.path.join(folder, f"{name}.spice")
                      for name in ("ldo_erramp", "ldo_bias", "ldo_pass", "ldo_divider", "ldo_core")}
        self.erramp = read_cell(self.paths["ldo_erramp"])
        self.passing = read_cell(self.paths["ldo_pass"])
        self.divider = read_cell(self.paths["ldo_divider"])
        missing = [name for name in ERRAMP_DEVICES if name not in self.erramp]
        if missing:
            raise CellError(f"ldo_erramp lacks {', '.join(missing)}")
        self._read_tails()
        self._read_pass()
        self._read_gate_load()
        self._read_divider()

        modelled = set(ERRAMP_DEVICES) | set(self.gate_load) | {name for group in self.tails.values()
                                                                 for name in group}
        others = sorted(name for name in self.erramp if name not in modelled)
        self.loads = [name for name in others if self.kind(name) in LONG_LENGTHS]
        self.unmodelled = [name for name in others if name not in self.loads]
        self.stage2_units = self.units["stage2"]
        self.fold_ratio = self.width("xmnao") / self.width("xmna")
        if self.width("xmnbo") / self.width("xmnb") != self.fold_ratio or self.width("xmpo") != self.width("xmpd"):
            raise CellError("the two halves of the ff3 fold have different ratios")
        self.mirror_ratio = ((self.width("xm3") / self.erramp["xm3"]["l"])
                             / (self.width("xmd2") / self.erramp["xmd2"]["l"]))
        self.clamp_sense = self.aspect("xmsn") / self.aspect("xmd2")
        self.clamp_gain = self.aspect("xmca") / self.aspect("xmcd")

    def _read_tails(self):
        """Tail units counted by the node they feed, so that a tail drawn as several instances adds up."""
        self.tails, self.units = {}, {}
        for role, node in TAIL_NODES.items():
            group = [name for name, device in self.erramp.items()
                     if device["nodes"][:3] == [node, "pbias", "vin"] and device["model"].startswith("pfet")]
            odd = [name for name in group if self.size(name) != BIAS_UNIT]
            if not group or odd:
                raise CellError(f"the {role} tail on {node} is {', '.join(odd) or 'missing'}, "
                                f"not the pbias unit {BIAS_UNIT}")
            self.tails[role] = group
            self.units[role] = int(round(sum(self.erramp[name]["m"] for name in group)))
        for role, name in (("stage2", "xmp2"), ("ff2", "xmtf2"), ("ff3", "xmtf3")):
            if name not in self.tails[role]:
                raise CellError(f"{self.erramp[name]['name']} does not feed {TAIL_NODES[role]} from pbias")

    def _read_pass(self):
        if len(self.passing) != 1:
            raise CellError("ldo_pass holds more than the pass array")
        array = next(iter(self.passing.values()))
        finger = array["w"] / array["nf"]
        if abs(finger - gmid.PASS_FINGER_WIDTH) > 1e-6 or abs(array["l"] - gmid.PASS_LENGTH) > 1e-6:
            raise CellError(f"pass finger {finger:g} x {array['l']:g} um is not the table's")
        self.fingers = int(round(array["nf"] * array["m"]))

    def _read_gate_load(self):
        """The replica, and the cascode that takes its drain to gate when there is one."""
        replica = self.erramp["xmrep"]
        if abs(replica["l"] - gmid.PASS_LENGTH) > 1e-6:
            raise CellError("the replica is not at the pass device's length")
        if replica["nodes"][1:3] != ["gate", "vin"]:
            raise CellError("the replica's gate and source are not on gate and vin")
        self.replica_width = replica["w"] * replica["m"]
        drain = replica["nodes"][0]
        self.cascode = None
        if drain != "gate":
            chain = [name for name, device in self.erramp.items() if name != "xmrep" and drain in device["nodes"][:3]]
            if len(chain) != 1 or sorted(self.erramp[chain[0]]["nodes"][0:3:2]) != sorted([drain, "gate"]):
                raise CellError(f"the replica's drain {drain} reaches gate through {', '.join(chain) or 'nothing'}, "
                                "not through one cascode device")
            self.cascode = chain[0]
        self.gate_load = ["xmrep"] + ([self.cascode] if self.cascode else [])

    def _read_divider(self):
        resistors = [device for device in self.divider.values() if device["model"].startswith("res_high_po")]
        shapes = {(device["w"], device["l"]) for device in resistors}
        if shapes != {(0.69, 5.5)} or len(resistors) % 2:
            raise CellError(f"divider units {sorted(shapes)} are not the typed-in w 0.69 l 5.5")
        self.divider_leg = len(resistors) // 2 * DIVIDER_UNIT
        caps = [device for device in self.divider.values() if device["model"] == "cap_mim_m3_1"]
        if len(caps) != 1 or caps[0]["w"] != caps[0]["l"]:
            raise CellError("the divider bypass is not one square MIM capacitor")
        self.bypass_side = caps[0]["w"]

    def drawn(self, tail1):
        """The cells as a design, with the stage 1 tail current that XMt1 gives at tt."""
        return Design(tail1=tail1, width2=self.erramp["xm2"]["w"] * self.erramp["xm2"]["m"],
                      units_ff2=self.units["ff2"], units_ff3=self.units["ff3"],
                      gate_length=self.erramp["xr3"]["l"], bypass_side=self.bypass_side)

    def digest(self):
        """Hash of the cells that the amplifier runs simulate, to tell stale runs from fresh ones."""
        text = "".join(open(self.paths[name]).read() for name in ("ldo_erramp", "ldo_bias"))
        return hashlib.sha1(text.encode()).hexdigest()[:16]

    def size(self, name):
        device = self.erramp[name]
        return device["model"], device["w"], device["l"]

    def width(self, name):
        device = self.erramp[name]
        return device["w"] * device["m"]

    def length(self, name):
        return self.erramp[name]["l"]

    def aspect(self, name):
        return self.width(name) / self.length(name)

    def kind(self, name):
        return self.erramp[name]["model"]


# NGSPICE MODE
# The sign-off runs ngspice in HSPICE compatibility (ngbehavior=hsa), which moves the kit's device
# currents and capacitances by a few percent. Every table the model reads must be swept the same way.

SPICE_MODE = corners.SPICE_MODE


def prepare_run(folder):
    corners.write_spiceinit(folder)


def require_mode(folder):
    log = os.path.join(folder, "deck.log")
    if not os.path.isfile(log):
        raise gmid.TableError(f"no ngspice log in {folder}")
    with open(log) as handle:
        if SPICE_MODE not in handle.read():
            raise gmid.TableError(f"{folder} was not run in the sign-off's HSPICE compatibility mode; "
                                  "rebuild the tables with make -f tools/gmid.mk gmid")


# CELL TABLES
# The gmid tables hold 5 um devices. The cell's own widths and lengths are swept again here, because
# narrow devices carry more current per um than a 5 um one, and the long devices need their
# transcapacitance Cm.

TRANSCAP_COLUMNS = ["l", "vds", "vgs", "cm_w"]


def cell_path(folder, device, width, corner_name, suffix=""):
    return os.path.join(folder, "cell", f"{device}_w{width:g}_{corner_name}{suffix}.csv")


def sweep_groups(cells):
    """Widths and lengths to sweep for each device type: the cell's own, and 5 um at LONG_LENGTHS."""
    groups = {device: {gmid.TABLE_WIDTH: set(lengths)} for device, lengths in LONG_LENGTHS.items()}
    for entry in cells.erramp.values():
        if entry["model"] in groups:
            groups[entry["model"]].setdefault(entry["w"], set()).add(entry["l"])
    return {device: {width: sorted(lengths) for width, lengths in sorted(widths.items())}
            for device, widths in groups.items()}


class TranscapTable:
    """Cm per um of a cell sweep, on the grid of its device table."""

    def __init__(self, path, devices):
        rows = gmid._read_csv(path, TRANSCAP_COLUMNS)
        data = gmid._numeric(path, rows, 0)
        if len(data) != devices.grid["id_w"].size:
            raise gmid.TableError(f"{path}: {len(data)} rows, its device table has {devices.grid['id_w'].size}")
        self.path = path
        self.devices = devices
        length_index = np.searchsorted(devices.lengths, data[:, 0])
        vds_index = np.searchsorted(devices.drain_voltages, data[:, 1])
        vgs_index = np.rint((data[:, 2] - devices.vgs[0]) / (devices.vgs[1] - devices.vgs[0])).astype(int)
        self.grid = np.full(devices.grid["id_w"].shape, np.nan)
        self.grid[length_index, vds_index, vgs_index] = data[:, 3]
        if np.isnan(self.grid).any():
            raise gmid.TableError(f"{path}: sweep grid has holes")

    def at(self, length, vds, vgs):
        row = self.devices._length(length)
        lower, upper, weight = self.devices._drain(vds)
        axis = self.devices.vgs
        low = np.interp(vgs, axis, self.grid[row, lower])
        high = np.interp(vgs, axis, self.grid[row, upper])
        return float((1 - weight) * low + weight * high)


def transcap_probe(instance, device):
    return f"@m.{instance}.msky130_fd_pr__{device}[cdg]"


def cell_deck(device, corner_name, geometries):
    sign = 1 if gmid.DEVICES[device][0] == "n" else -1
    lines = [f"* gm/ID sweep of the {device} geometries of ldo_erramp at {corner_name}", corners.header(corner_name),
             ".option scale=1e-6", "Vg g 0 0", "Vd d 0 0"]
    vectors = []
    for index, (width, length) in enumerate(geometries):
        instance = f"xl{index}"
        lines.append(f"{instance.upper()} d g 0 0 sky130_fd_pr__{device} w={width:g} l={length:g} "
                     + gmid.geometry(width))
        vectors += gmid.probes(instance, device) + [transcap_probe(instance, device)]
    lines.append(".save " + " ".join(vectors))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, vds in enumerate(gmid.TABLE_VDS):
        lines.append(f"alter vd dc = {sign * vds:g}")
        lines.append(f"dc vg 0 {sign * gmid.VGS_STOP:g} {sign * gmid.VGS_STEP:g}")
        lines.append(f"wrdata sweep_{index}.txt " + " ".join(vectors))
    lines += ["echo sweeps_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def build_cell_tables(folder, corner_name, device, widths):
    geometries = [(width, length) for width, lengths in widths.items() for length in lengths]
    run_folder = os.path.join(folder, "cell", "run", f"{device}_{corner_name}")
    prepare_run(run_folder)
    sweeps = gmid.run_deck(cell_deck(device, corner_name, geometries), run_folder, len(gmid.TABLE_VDS))
    require_mode(run_folder)
    rows = {width: [] for width in widths}
    transcaps = {width: [] for width in widths}
    tiny = 1e-30
    for vds, sweep in zip(gmid.TABLE_VDS, sweeps):
        for index, (width, length) in enumerate(geometries):
            instance = f"xl{index}"
            vgs, current, gm, gds, cgg, cgd, cdd, vdsat = gmid.device_quantities(sweep, instance, device)
            # Cm = Cdg - Cgd of the intrinsic device. ngspice gives both as derivatives of the
            # charges, so a positive capacitance reads negative.
            gate_drain = sweep[gmid.probes(instance, device)[gmid.QUANTITIES.index("cgd")]]
            transcap = gate_drain - sweep[transcap_probe(instance, device)]
            for point in range(len(vgs)):
                rows[width].append([length, vds, round(vgs[point], 6), current[point] / width,
                                    gm[point] / max(current[point], tiny), gm[point] / max(gds[point], tiny),
                                    gds[point] / width, cgg[point] / width, cgd[point] / width, cdd[point] / width,
                                    gm[point] / (2 * math.pi * max(cgg[point], tiny)), vdsat[point]])
                transcaps[width].append([length, vds, round(vgs[point], 6), transcap[point] / width])
    for width in widths:
        gmid.write_csv(cell_path(folder, device, width, corner_name), gmid.DEVICE_COLUMNS, rows[width])
        gmid.write_csv(cell_path(folder, device, width, corner_name, "_cm"), TRANSCAP_COLUMNS, transcaps[width])
    return f"cell {device}_{corner_name}: {len(geometries)} geometries"


# GATE LOAD
# The replica and, when there is one, its cascode, swept as drawn over the gate voltage at the
# corner's own supply. The cascode's body sits at vin and not on its source, which the device
# tables do not cover.

GATE_LOAD_PROBES = ["id", "gm", "gds", "gmbs", "cgg", "cgd", "cgs", "cgso", "cgdo", "capbd", "capbs"]
GATE_LOAD_TERMS = ["id", "gm", "gds", "gmbs", "cgg", "cgd", "cgs", "cdb", "csb"]
DRIVEN_NODES = {"vin": "{vdd}", "vref": f"{VREF:g}", "vss": "0"}
GATE_STEP = 0.005


def gate_load_path(folder, corner_name):
    return os.path.join(folder, "cell", f"gate_load_{corner_name}.csv")


def gate_load_columns(names):
    return ["gate", "rep", "current"] + [f"{name}_{term}" for name in names for term in GATE_LOAD_TERMS]


def device_probe(name, model, quantity):
    return f"@m.{name}.msky130_fd_pr__{model}[{quantity}]"


def gate_load_deck(cells, corner_name):
    vin = corners.CORNERS[corner_name][4]
    drain = cells.erramp["xmrep"]["nodes"][0]
    lines = [f"* replica and its cascode of ldo_erramp at {corner_name}", corners.header(corner_name)]
    nodes = sorted({node for name in cells.gate_load for node in cells.erramp[name]["nodes"]} - {drain, "gate"})
    for node in nodes:
        if node not in DRIVEN_NODES:
            raise CellError(f"the gate load reaches {node}, which its sweep does not drive")
        lines.append(f"V{node} {node} 0 {DRIVEN_NODES[node]}")
    lines.append("Vgate gate 0 0")
    vectors = ["i(vgate)", f"v({drain})"]
    for name in cells.gate_load:
        device = cells.erramp[name]
        lines.append(f"{name} {' '.join(device['nodes'])} sky130_fd_pr__{device['model']} "
                     + " ".join(device["parameters"]))
        vectors += [device_probe(name, device["model"], quantity) for quantity in GATE_LOAD_PROBES]
    lines.append(".save " + " ".join(vectors))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc Vgate 0 {vin:g} {GATE_STEP:g}", "wrdata sweep_0.txt " + " ".join(vectors),
              "echo sweeps_done", ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def cell_sweep(folder, label, corner_name, deck, vectors):
    """Runs one DC deck of the cell in its own folder and returns its sweep, every vector present."""
    run_folder = os.path.join(folder, "cell", "run", f"{label.replace(' ', '_')}_{corner_name}")
    prepare_run(run_folder)
    sweep, = gmid.run_deck(deck, run_folder, 1)
    require_mode(run_folder)
    missing = [vector for vector in vectors if vector not in sweep]
    if missing:
        raise gmid.TableError(f"{label} sweep at {corner_name} lacks {', '.join(missing)}")
    return sweep


def build_gate_load(folder, cells, corner_name):
    deck, vectors = gate_load_deck(cells, corner_name)
    sweep = cell_sweep(folder, "gate load", corner_name, deck, vectors)

    # ngspice gives the intrinsic capacitances as charge derivatives, so a positive one reads negative
    columns = [sweep["v-sweep"], sweep[f"v({cells.erramp['xmrep']['nodes'][0]})"], sweep["i(vgate)"]]
    for name in cells.gate_load:
        model = cells.erramp[name]["model"]
        probe = {quantity: sweep[device_probe(name, model, quantity)] for quantity in GATE_LOAD_PROBES}
        columns += [np.abs(probe["id"]), np.abs(probe["gm"]), np.abs(probe["gds"]), np.abs(probe["gmbs"]),
                    probe["cgg"] + probe["cgso"] + probe["cgdo"], probe["cgdo"] - probe["cgd"],
                    probe["cgso"] - probe["cgs"], probe["capbd"], probe["capbs"]]
    rows = np.column_stack(columns).tolist()
    gmid.write_csv(gate_load_path(folder, corner_name), gate_load_columns(cells.gate_load), rows)
    return f"gate load {corner_name}: {', '.join(cells.gate_load)}, {len(rows)} points"


class GateLoadTable:
    """Current that the replica chain sources into gate, and its devices' small-signal figures, on
    the gate voltage."""

    def __init__(self, path, names):
        rows = gmid._read_csv(path, gate_load_columns(names))
        data = gmid._numeric(path, rows, 0)
        self.path = path
        self.names = names
        self.columns = {name: data[:, index] for index, name in enumerate(gate_load_columns(names))}
        gate = self.columns["gate"]
        steps = np.diff(gate)
        if not np.allclose(steps, steps[0], rtol=1e-3) or steps[0] <= 0:
            raise gmid.TableError(f"{path}: gate is not a uniform rising sweep")
        if np.any(self.columns["current"] < -1e-9):
            raise gmid.TableError(f"{path}: the gate load sinks current")
        self.columns["conductance"] = -np.gradient(self.columns["current"], gate)

    def at(self, gate):
        if np.any(np.asarray(gate) < self.columns["gate"][0]) or np.any(np.asarray(gate) > self.columns["gate"][-1]):
            raise gmid.TableError(f"{self.path}: gate voltage outside the sweep")
        return {name: np.interp(gate, self.columns["gate"], values) for name, values in self.columns.items()}


# AMPLIFIER RUN
# ldo_erramp with its bias, fb swept 150 mV either side of vref and the gate held. The extremes of n1
# are the window that the floor and the integrator clamp keep, however they are built, and the tails at
# fb = vref give the bias currents.

FB_SPAN = 0.15
FB_STEP = 0.005
GATE_HOLD = 0.78  # V below vin, which keeps the ff3 fold in saturation; n1 does not see the gate
OPEN_PORT = "1g"  # Ohm to vss on a port that the run does not drive
PORT_NODES = {"vin": "vin", "vss": "0", "vref": "vref", "vrs": "vref", "fb": "fb", "gate": "gate",
              "pbias": "pbias", "nbias": "nbias"}
AMPLIFIER_COLUMNS = ["quantity", "value"]
AMPLIFIER_QUANTITIES = ["n1_floor", "n1_ceiling", "stage1_tail", "clamp_share"] + [f"unit_{role}" for role in TAIL_NODES]


def amplifier_path(folder, corner_name):
    return os.path.join(folder, "cell", f"amplifier_{corner_name}.csv")


def instance(name, cell, path):
    """An instance line with its ports on the run's nodes, a resistor to vss for each port the run
    does not drive, and the names of those ports."""
    ports = subckt_ports(path, cell)
    opens = [port for port in ports if port not in PORT_NODES]
    nodes = [PORT_NODES.get(port, f"open_{port}") for port in ports]
    lines = [f"{name} {' '.join(nodes)} {cell}"] + [f"Ropen_{port} open_{port} 0 {OPEN_PORT}" for port in opens]
    return lines, opens


def amplifier_deck(cells, corner_name):
    bias, bias_opens = instance("Xbias", "ldo_bias", cells.paths["ldo_bias"])
    amplifier, amplifier_opens = instance("Xamp", "ldo_erramp", cells.paths["ldo_erramp"])
    probed = ["xmt1", "xmsp"] + [name for role in TAIL_NODES for name in cells.tails[role]]
    vectors = ["v(xamp.n1)"] + [device_probe(f"xamp.{name}", cells.kind(name), "id") for name in probed]
    lines = [f"* n1 window and bias of ldo_erramp at {corner_name}", corners.header(corner_name)]
    lines += [open(cells.paths[cell]).read() for cell in ("ldo_bias", "ldo_erramp")]
    lines += ["Vin vin 0 {vdd}", f"Vref vref 0 {VREF:g}", f"Vfb fb 0 {VREF:g}", f"Vgate vin gate {GATE_HOLD:g}"]
    lines += bias + amplifier
    lines.append(".save " + " ".join(vectors))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc Vfb {VREF - FB_SPAN:g} {VREF + FB_SPAN:g} {FB_STEP:g}", "wrdata sweep_0.txt " + " ".join(vectors),
              "echo sweeps_done", ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors, bias_opens + amplifier_opens


def build_amplifier(folder, cells, corner_name):
    deck, vectors, opens = amplifier_deck(cells, corner_name)
    sweep = cell_sweep(folder, "amplifier", corner_name, deck, vectors)
    fb = sweep["v-sweep"]
    if abs(fb[0] - (VREF - FB_SPAN)) > 1e-6 or abs(fb[-1] - (VREF + FB_SPAN)) > 1e-6:
        raise gmid.TableError(f"amplifier run at {corner_name} did not cover fb {VREF:g} V +- {FB_SPAN:g} V")
    balanced = int(np.argmin(np.abs(fb - VREF)))

    def current(name):
        return abs(float(sweep[device_probe(f"xamp.{name}", cells.kind(name), "id")][balanced]))

    n1 = sweep["v(xamp.n1)"]
    values = {"n1_floor": float(n1.min()), "n1_ceiling": float(n1.max()), "stage1_tail": current("xmt1"),
              "clamp_share": current("xmsp")}
    for role, group in cells.tails.items():
        values[f"unit_{role}"] = sum(current(name) for name in group) / cells.units[role]
    rows = [[name, f"{values[name]:.6g}"] for name in AMPLIFIER_QUANTITIES] + [["cells", cells.digest()]]
    gmid.write_csv(amplifier_path(folder, corner_name), AMPLIFIER_COLUMNS, rows)
    note = f", ports left open: {', '.join(opens)}" if opens else ""
    return (f"amplifier {corner_name}: n1 window {values['n1_floor']:.3f} to {values['n1_ceiling']:.3f} V, "
            f"unit {values['unit_ff3'] * 1e6:.3f} uA{note}")


class AmplifierRun:
    """Figures of one amplifier run, refused when the cells have changed since it was made."""

    def __init__(self, path, digest):
        rows = gmid._read_csv(path, AMPLIFIER_COLUMNS, minimum=1)
        found = dict((row[0], row[1]) for row in rows if len(row) == 2)
        if len(found) != len(rows):
            raise gmid.TableError(f"{path}: a row is not a quantity and a value")
        if found.get("cells") != digest:
            raise gmid.TableError(f"{path} was made from other cells; rerun make gmid")
        self.values = {}
        for name in AMPLIFIER_QUANTITIES:
            try:
                self.values[name] = float(found[name])
            except (KeyError, ValueError):
                raise gmid.TableError(f"{path}: no number for {name}") from None
            if not math.isfinite(self.values[name]) or self.values[name] <= 0:
                raise gmid.TableError(f"{path}: {name} is {found[name]}")
        if not self.values["n1_floor"] < self.values["n1_ceiling"]:
            raise gmid.TableError(f"{path}: n1 floor is not below its ceiling")

    def __getitem__(self, name):
        return self.values[name]


def build_all_cell_tables(folder, cells, jobs):
    os.makedirs(os.path.join(folder, "cell"), exist_ok=True)
    groups = sweep_groups(cells)
    work = [lambda corner_name=corner_name, device=device: build_cell_tables(folder, corner_name, device,
                                                                              groups[device])
            for corner_name in gmid.CORNERS for device in groups]
    work += [lambda corner_name=corner_name, build=build: build(folder, cells, corner_name)
             for corner_name in gmid.CORNERS for build in (build_gate_load, build_amplifier)]
    # two ngspice processes at most, each on one thread
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for line in pool.map(lambda task: task(), work):
            print(line)


# WIRING
# Wiring capacitances of the extracted ldo_core, renamed to the nodes of ldo_erramp. Magic names a
# net inside the amplifier after its instance (xamp_n1), and the nets of ldo_core's own ports keep
# their names.

class Wiring:

    def __init__(self, path, cells):
        if not os.path.isfile(path):
            raise CellError(f"missing extracted netlist {path}")
        self.path = path
        names = self._names(cells)
        self.capacitors = {}
        # The divider's own wiring on fb (its tap switches and their route) loads the amplifier's
        # input beside the core's. Its other nets are taken as AC ground, vout among them.
        divider = {"fb": "fb"}
        cell = None
        core_capacitors = 0
        for words in cell_lines(path):
            if words[0].lower() == ".subckt":
                cell = words[1].lower() if len(words) > 1 else None
                continue
            if words[0].lower().startswith(".ends"):
                cell = None
            if cell not in ("ldo_core", "ldo_divider") or not words[0].lower().startswith("c"):
                continue
            if len(words) < 4:
                raise CellError(f"{path}: unparsed capacitor {' '.join(words)}")
            try:
                value = spice_number(words[3])
            except ValueError:
                raise CellError(f"{path}: unparsed capacitor {' '.join(words)}") from None
            name = names if cell == "ldo_core" else divider.get
            ends = tuple(sorted(name(word.lower()) or "" for word in words[1:3]))
            if ends[0] != ends[1]:
                self.capacitors[ends] = self.capacitors.get(ends, 0.0) + value
                core_capacitors += cell == "ldo_core"
        if not core_capacitors:
            raise CellError(f"{path} holds no wiring capacitance of ldo_core")

    @staticmethod
    def _names(cells):
        """Extracted net name to ldo_erramp node, or None for a net outside the amplifier, which is
        then taken as AC ground."""
        erramp_ports = subckt_ports(cells.paths["ldo_erramp"], "ldo_erramp")
        core = [words for words in cell_lines(cells.paths["ldo_core"])
                if words[0].lower().startswith("x") and words[-1].lower() == "ldo_erramp"]
        if len(core) != 1 or len(core[0]) != len(erramp_ports) + 2:
            raise CellError("ldo_core does not hold one ldo_erramp with all its ports")
        prefix = core[0][0].lower() + "_"
        outside = {word.lower(): NODE_ALIASES.get(port, port) for word, port in zip(core[0][1:-1], erramp_ports)}

        def name(net):
            if net.startswith(prefix):
                net = net[len(prefix):]
                return NODE_ALIASES.get(net, net)
            return outside.get(net)
        return name

    def total(self, node):
        return sum(value for ends, value in self.capacitors.items() if node in ends)

    def stamp(self, network):
        """Every capacitor between two nodes of the network, and to AC ground from one."""
        known = set(network.names) | network.grounds
        for (first, second), value in self.capacitors.items():
            first, second = (node if node in known else "vss" for node in (first, second))
            if first != second:
                network.admittance(first, second, capacitance=value)


# CORNERS AND DEVICES

@dataclasses.dataclass
class Device:
    kind: str
    length: float
    width: float
    current: float
    point: dict
    transcaps: object = None  # TranscapTable of the sweep it came from, None for a gmid table

    @property
    def gm(self):
        return self.point["gm_w"] * self.width

    @property
    def gds(self):
        return self.point["gds_w"] * self.width

    @property
    def cgg(self):
        return self.point["cgg_w"] * self.width

    @property
    def cgd(self):
        return self.point["cgd_w"] * self.width

    @property
    def cdd(self):
        return self.point["cdd_w"] * self.width

    @property
    def vgs(self):
        return float(self.point["vgs"])

    @property
    def vdsat(self):
        return float(self.point["vdsat"])


def drain_interpolated(table, lookup, vds):
    """A table point with gds taken geometrically between the two sweeps around vds. Near
    saturation gds falls by an order of magnitude from one sweep to the next, and linear
    interpolation reads it several times high."""
    point = dict(lookup(vds))
    grid = table.drain_voltages
    upper = int(np.searchsorted(grid, vds))
    if 0 < upper < len(grid) and grid[upper] - vds > 1e-9:
        low, high = grid[upper - 1], grid[upper]
        weight = (vds - low) / (high - low)
        below, above = float(lookup(low)["gds_w"]), float(lookup(high)["gds_w"])
        if below > 0 and above > 0:
            point["gds_w"] = below ** (1 - weight) * above ** weight
    return point


class Corner:

    def __init__(self, name, folder, typical, cells, wiring=None):
        """typical is the tt corner, None when this is it."""
        self.name = name
        self.vin = corners.CORNERS[name][4]
        for device in list(gmid.DEVICES) + ["pass"]:
            require_mode(os.path.join(folder, "run", f"{device}_{name}"))
        self.tables = gmid.load_tables(folder, name)
        self.cell_tables = {}
        for device, widths in sweep_groups(cells).items():
            for width in widths:
                table = gmid.DeviceTable(cell_path(folder, device, width, name))
                transcaps = TranscapTable(cell_path(folder, device, width, name, "_cm"), table)
                self.cell_tables[(device, width)] = (table, transcaps)
        self.gate_load = GateLoadTable(gate_load_path(folder, name), cells.gate_load)
        self.amplifier = AmplifierRun(amplifier_path(folder, name), cells.digest())
        self.wiring = wiring
        typical = typical or self
        passive = self.tables["passive"]
        self.resistor_scale = passive.resistance_per_um / typical.tables["passive"].resistance_per_um
        self.capacitance_per_um2 = passive.capacitance_per_um2
        self.cout = (ffloop.COUT * passive.capacitance_per_um2 / typical.tables["passive"].capacitance_per_um2
                     + OUTPUT_WIRE)
        self.units = {role: self.amplifier[f"unit_{role}"] for role in TAIL_NODES}
        self.stage1_scale = self.amplifier["stage1_tail"] / typical.amplifier["stage1_tail"]
        self.cache = {}

    def table(self, kind, length, finger):
        """The sweep of this finger width and length, else a 5 um sweep of the length."""
        for width in (finger, gmid.TABLE_WIDTH):
            entry = self.cell_tables.get((kind, width))
            if entry and any(abs(length - value) < 1e-6 for value in entry[0].lengths):
                return entry
        if kind in gmid.DEVICES and any(abs(length - value) < 1e-6 for value in gmid.DEVICES[kind][1]):
            return self.tables[kind], None
        raise gmid.TableError(f"no {kind} table at W={finger:g} L={length:g} um")

    def device(self, kind, length, vds, current, width, finger):
        key = ("current", kind, length, finger, round(vds, 3), float(f"{current / width:.4g}"))
        table, transcaps = self.table(kind, length, finger)
        if key not in self.cache:
            self.cache[key] = drain_interpolated(table, lambda drain: table.at_current(length, drain, current / width),
                                                 max(vds, 0.05))
        return Device(kind, length, width, current, self.cache[key], transcaps)

    def at_gate(self, kind, length, vds, vgs, width, finger):
        key = ("gate", kind, length, finger, round(vds, 3), round(vgs, 4))
        table, transcaps = self.table(kind, length, finger)
        if key not in self.cache:
            self.cache[key] = drain_interpolated(table, lambda drain: table.at_vgs(length, drain, vgs),
                                                 max(vds, 0.05))
        point = self.cache[key]
        return Device(kind, length, width, float(point["id_w"]) * width, point, transcaps)

    def diode(self, kind, length, current, width, finger):
        """A diode-connected device, VDS taken equal to VGS in two passes."""
        device = self.device(kind, length, 0.6, current, width, finger)
        return self.device(kind, length, device.vgs, current, width, finger)

    def pass_point(self, fingers, iload, vin, divider_current):
        key = ("pass", fingers, iload, vin, divider_current)
        if key not in self.cache:
            self.cache[key] = ffloop.pass_point(self.tables["pass"], fingers, iload, vin, divider_current)
        return self.cache[key]


def transcap(device, vds):
    """Cm of a device. The gmid tables have none, and their lengths put the transit-time zero
    gm / (2 pi Cm) far beyond crossover."""
    if device.transcaps is None:
        return 0.0
    return device.width * device.transcaps.at(device.length, max(vds, 0.05), device.vgs)


def gate_resistance(length, corner):
    """XR3 at the corner, from the 10 um unit of the passive table."""
    unit = corner.tables["passive"].resistance_per_um * gmid.RESISTOR_UNIT[2]
    return unit * (length + RESISTOR_HEAD) / (gmid.RESISTOR_UNIT[2] + RESISTOR_HEAD)


# SMALL-SIGNAL EVALUATION

@dataclasses.dataclass
class Evaluation:
    corner: str
    iload: float
    loop: ffloop.NetworkLoop
    values: dict
    headroom: dict
    pm: float = float("nan")
    min_phase: float = float("nan")
    fc: float = float("nan")
    gain_10k_db: float = float("nan")
    error: str = ""
    freq: np.ndarray = None
    response: np.ndarray = None


class Bias:
    """Devices of ldo_erramp biased one at a time, from the pass device back to stage 1."""

    def __init__(self, cells, design, corner, iload):
        self.cells, self.design, self.corner, self.iload = cells, design, corner, iload
        self.vin = corner.vin
        self.tail1 = design.tail1 * corner.stage1_scale
        self.tail_ff2 = design.units_ff2 * corner.units["ff2"]
        self.tail_ff3 = design.units_ff3 * corner.units["ff3"]
        self.ip = cells.stage2_units * corner.units["stage2"]
        self.leg = cells.divider_leg * corner.resistor_scale
        self.divider_current = ffloop.VOUT / (2 * self.leg)
        unit = BIAS_UNIT[1]
        self.widths = {"xm2": design.width2, "xmp2": cells.stage2_units * unit, "xmtf2": design.units_ff2 * unit,
                       "xmtf3": design.units_ff3 * unit}
        self.devices = {}  # instance: (device, vds)

    def width(self, name):
        return self.widths.get(name, self.cells.width(name))

    def finger(self, name):
        return self.design.width2 if name == "xm2" else self.cells.erramp[name]["w"]

    def size(self, name):
        return self.cells.kind(name), self.cells.length(name)

    def by_current(self, name, vds, current):
        device = self.corner.device(*self.size(name), vds, current, self.width(name), self.finger(name))
        self.devices[name] = (device, vds)
        return device

    def by_gate(self, name, vds, vgs):
        device = self.corner.at_gate(*self.size(name), vds, vgs, self.width(name), self.finger(name))
        self.devices[name] = (device, vds)
        return device

    def diode(self, name, current):
        device = self.corner.diode(*self.size(name), current, self.width(name), self.finger(name))
        self.devices[name] = (device, device.vgs)
        return device

    def source_above(self, name, reference, current):
        """Common source of a PMOS pair whose device name carries current with its gate at reference."""
        return reference + self.corner.device(*self.size(name), 0.3, current, self.width(name),
                                              self.finger(name)).vgs

    def wiring(self, node):
        return self.corner.wiring.total(node) if self.corner.wiring else 0.0


def bias_output(bias):
    bias.point = bias.corner.pass_point(bias.cells.fingers, bias.iload, bias.vin, bias.divider_current)
    bias.gmp_ro, bias.po = ffloop.output_node(bias.point, bias.iload, bias.corner.cout, bias.divider_current)
    bias.gate = bias.point.gate
    bias.below = bias.vin - bias.gate  # VSG and the source line drop


def bias_fold(bias):
    """ff3 pair, the fold and its mirrors."""
    half = bias.tail_ff3 / 2
    bias.fold_in = bias.diode("xmna", half)
    bias.diode("xmnb", half)
    bias.fold_sink = bias.by_gate("xmnao", bias.gate, bias.fold_in.vgs)
    fold_copy = bias.by_gate("xmnbo", 1.0, bias.fold_in.vgs)
    bias.mirror_in = bias.diode("xmpd", fold_copy.current)
    bias.fold_copy = bias.by_gate("xmnbo", bias.vin - bias.mirror_in.vgs, bias.fold_in.vgs)
    bias.fold_source = bias.by_gate("xmpo", bias.below, bias.mirror_in.vgs)
    source = bias.source_above("xmf3a", VREF, half)
    ff3 = bias.by_current("xmf3a", source - bias.fold_in.vgs, half)
    bias.by_current("xmf3b", source - bias.fold_in.vgs, half)
    bias.ff3, bias.ff3_source = ff3, VREF + ff3.vgs
    bias.ff3_tail = bias.by_current("xmtf3", bias.vin - bias.ff3_source, bias.tail_ff3)


def bias_gate(bias):
    """Gate node: XR3, the replica chain from its sweep, the fold, and stage 3 taking the rest."""
    bias.resistance = gate_resistance(bias.design.gate_length, bias.corner)
    bias.load = bias.corner.gate_load.at(bias.gate)
    bias.replica_current = float(bias.load["current"])
    bias.stage3_current = (bias.below / bias.resistance + bias.replica_current + bias.fold_source.current
                           - bias.fold_sink.current)
    if bias.stage3_current <= 0:
        raise gmid.TableError("the ff3 fold alone holds the gate up; stage 3 would carry no current")
    bias.stage3 = bias.by_current("xm3", bias.gate, bias.stage3_current)
    bias.g3 = (1 / bias.resistance + float(bias.load["conductance"]) + bias.stage3.gds + bias.fold_sink.gds
               + bias.fold_source.gds)


def bias_n2(bias):
    """n2, diode-loaded, with ff2."""
    n2 = bias.n2 = bias.stage3.vgs
    bias.diode2 = bias.by_gate("xmd2", n2, n2)
    half = bias.tail_ff2 / 2
    bias.ff2_mirror_in = bias.diode("xmf2la", half)
    bias.ff2_mirror = bias.by_gate("xmf2lb", n2, bias.ff2_mirror_in.vgs)
    source = bias.source_above("xmf2b", VREF, half)
    ff2 = bias.by_current("xmf2b", source - n2, half)
    bias.ff2, bias.ff2_source = ff2, VREF + ff2.vgs
    bias.by_current("xmf2a", bias.ff2_source - bias.ff2_mirror_in.vgs, half)
    bias.ff2_tail = bias.by_current("xmtf2", bias.vin - bias.ff2_source, bias.tail_ff2)
    bias.stage2_current = bias.ip + ff2.current - bias.ff2_mirror.current - bias.diode2.current
    if bias.stage2_current < 0.05 * bias.ip:
        raise gmid.TableError(f"stage 3 needs {bias.stage3_current * 1e6:.0f} uA, past the ceiling of the n2 diode")
    bias.stage2 = bias.by_current("xm2", n2, bias.stage2_current)
    bias.load2 = bias.by_current("xmp2", bias.vin - n2, bias.ip)
    diode2, stage3 = bias.diode2, bias.stage3
    bias.g2 = diode2.gm + diode2.gds + bias.stage2.gds + bias.load2.gds + ff2.gds + bias.ff2_mirror.gds
    bias.c2 = (diode2.cgg + diode2.cdd + stage3.cgg + stage3.cgd * stage3.gm / bias.g3 + bias.stage2.cdd
               + bias.load2.cdd + ff2.cdd + bias.ff2_mirror.cdd + bias.wiring("n2"))


def bias_stage1(bias):
    """Stage 1 into n1."""
    n1 = bias.n1 = bias.stage2.vgs
    half = bias.tail1 / 2
    bias.load1_in = bias.diode("xml1a", half)
    bias.load1 = bias.by_gate("xml1b", n1, bias.load1_in.vgs)
    source = bias.source_above("xmi1b", VREF, half)
    stage1 = bias.by_current("xmi1b", source - n1, half)
    bias.stage1, bias.stage1_source = stage1, VREF + stage1.vgs
    bias.stage1_in = bias.by_current("xmi1a", bias.stage1_source - bias.load1_in.vgs, half)
    bias.stage1_tail = bias.by_current("xmt1", bias.vin - bias.stage1_source, bias.tail1)
    bias.g1 = stage1.gds + bias.load1.gds
    bias.a2 = bias.stage2.gm / bias.g2
    bias.c1 = (bias.stage2.cgg + bias.stage2.cgd * bias.a2 + stage1.cdd + bias.load1.cdd + bias.wiring("n1")
               + off_load(bias, "n1"))


def off_load(bias, node):
    """Capacitance on a node from the devices that the model does not bias (the n1 floor, a ceiling),
    taken as off, which they are in regulation."""
    key = ("off", node)
    if key in bias.corner.cache:
        return bias.corner.cache[key]
    total = 0.0
    for name in bias.cells.loads:
        device = bias.cells.erramp[name]
        terminals = device["nodes"][:3]
        if node not in terminals:
            continue
        kind, length = device["model"], device["l"]
        table, _ = bias.corner.table(kind, length, device["w"])
        point = table.at_vgs(length, 0.6, 0.0)
        width = device["w"] * device["m"]
        total += width * float(point["cgg_w"] if terminals[1] == node else point["cdd_w"])
    bias.corner.cache[key] = total
    return total


def stamp_gate_load(network, bias):
    """The replica and its cascode at their sweep's operating point, the cascode with its body at vin."""
    for name in bias.cells.gate_load:
        drain, gate, source, body = bias.cells.erramp[name]["nodes"]
        figure = {term: float(bias.load[f"{name}_{term}"]) for term in GATE_LOAD_TERMS}
        if body == source:
            network.mos(drain, gate, source, figure["gm"], figure["gds"], figure["cgg"] - figure["cgd"],
                        figure["cgd"], figure["cdb"])
            continue
        network.mos(drain, gate, source, figure["gm"], figure["gds"], figure["cgs"], figure["cgd"], figure["cdb"],
                    body=body, gmb=figure["gmbs"], csb=figure["csb"])
        network.admittance(gate, body, capacitance=figure["cgg"] - figure["cgs"] - figure["cgd"])


def build_network(bias):
    """Small-signal network of the cells as connected, driven at fb."""
    cells, point = bias.cells, bias.point
    network = ffloop.Network(AC_GROUNDS, "fb")
    for name, (device, vds) in bias.devices.items():
        drain, gate_node, source, body = cells.erramp[name]["nodes"]
        if body != source:
            raise CellError(f"{name} has its body on {body}, not on its source")
        network.mos(drain, gate_node, source, device.gm, device.gds, device.cgg - device.cgd, device.cgd,
                    device.cdd - device.cgd, transcap(device, vds))
    resistor = cells.erramp["xr3"]["nodes"]
    network.admittance(resistor[0], resistor[1], 1 / bias.resistance)
    stamp_gate_load(network, bias)
    network.admittance("gate", "vss", capacitance=GATE_WIRE)
    network.admittance("vref", "vss", 1 / REFERENCE_RESISTANCE)
    network.mos("pass_drain", "gate", "pass_source", point.gmp, point.gds, point.cgg - point.cgd, point.cgd,
                point.cdd - point.cgd)
    network.admittance("pass_source", "vin", 1 / ffloop.SOURCE_LINE)
    network.admittance("pass_drain", "vout", 1 / ffloop.DRAIN_LINE)
    network.admittance("vout", "vss", (bias.iload + bias.divider_current) / ffloop.VOUT)
    network.admittance("vout", "voutc", 1 / OUTPUT_WIRE_RESISTANCE)
    network.admittance("voutc", "vss", capacitance=bias.corner.cout)
    for node in [name for name in network.names if name not in ("pass_drain", "pass_source", "vout", "voutc")]:
        network.admittance(node, "vss", capacitance=off_load(bias, node))
    if bias.corner.wiring:
        bias.corner.wiring.stamp(network)
    return network


def input_load(bias, node):
    """Capacitance that the input devices put on fb or vref, whose sources move by half the input."""
    return sum((device.cgg + device.cgd) / 2 for name, (device, _) in bias.devices.items()
               if bias.cells.erramp[name]["nodes"][1] == node) + bias.wiring(node)


def gate_load_capacitance(cells, load):
    """Capacitance of the replica chain at gate: the replica's gate and the cascode's drain."""
    total = load["xmrep_cgg"]
    if cells.cascode:
        total = total + load[f"{cells.cascode}_cgd"] + load[f"{cells.cascode}_cdb"]
    return total


def step_poles(bias):
    """Poles on the way from fb to n1, n2 and gate, for the behavioural step."""
    fold_in, ff3_copy, devices = bias.fold_in, bias.devices["xmf3b"][0], bias.devices
    mirror_in, load1_in, ff2_in = bias.mirror_in, bias.load1_in, bias.ff2_mirror_in
    bias.mirror_pole = mirror_in.gm / (2 * math.pi * (mirror_in.cgg + bias.fold_source.cgg + mirror_in.cdd
                                                      + bias.fold_copy.cdd))
    bias.fold_pole = fold_in.gm / (2 * math.pi * (fold_in.cgg + bias.fold_sink.cgg + fold_in.cdd + bias.ff3.cdd))
    return dict(
        reference_pole=1 / (2 * math.pi * REFERENCE_RESISTANCE * input_load(bias, "vref")),
        input_mirror_pole=load1_in.gm / (2 * math.pi * (load1_in.cgg + bias.load1.cgg + load1_in.cdd
                                                        + bias.stage1_in.cdd)),
        ff2_mirror_pole=ff2_in.gm / (2 * math.pi * (ff2_in.cgg + bias.ff2_mirror.cgg + ff2_in.cdd
                                                    + devices["xmf2a"][0].cdd)),
        fold_pole=bias.fold_pole,
        copy_pole=fold_in.gm / (2 * math.pi * (fold_in.cgg + bias.fold_copy.cgg + fold_in.cdd + ff3_copy.cdd)),
        mirror_pole=bias.mirror_pole)


def headroom(bias):
    vin, gate, n1, n2 = bias.vin, bias.gate, bias.n1, bias.n2
    return {
        "stage 1 tail": vin - bias.stage1_source - bias.stage1_tail.vdsat,
        "stage 1 pair": bias.stage1_source - n1 - bias.stage1.vdsat,
        "stage 1 mirror": n1 - bias.load1.vdsat,
        "stage 2": n2 - bias.stage2.vdsat,
        "stage 2 source": vin - n2 - bias.load2.vdsat,
        "ff2 pair": bias.ff2_source - n2 - bias.ff2.vdsat,
        "ff2 mirror": n2 - bias.ff2_mirror.vdsat,
        "ff2 tail": vin - bias.ff2_source - bias.ff2_tail.vdsat,
        "ff3 pair": bias.ff3_source - bias.fold_in.vgs - bias.ff3.vdsat,
        "ff3 tail": vin - bias.ff3_source - bias.ff3_tail.vdsat,
        "stage 3": gate - bias.stage3.vdsat,
        "ff3 sink": gate - bias.fold_sink.vdsat,
        "ff3 source": bias.below - bias.fold_source.vdsat,
    }


def figures(bias):
    """Reduced figures of the three paths, and what the behavioural step needs."""
    point, stage1, stage2, stage3, ff2 = bias.point, bias.stage1, bias.stage2, bias.stage3, bias.ff2
    poles = step_poles(bias)
    cg = (point.cgg + float(gate_load_capacitance(bias.cells, bias.load)) + stage3.cdd + bias.fold_sink.cdd
          + bias.fold_source.cdd + GATE_WIRE + bias.wiring("gate") + off_load(bias, "gate"))
    g1, g2, g3 = bias.g1, bias.g2, bias.g3
    stage1_transcap = transcap(stage1, bias.stage1_source - bias.n1)
    mirror_ratio = stage3.gm / g2
    gbw1 = stage1.gm / (2 * math.pi * bias.c1)
    tap = input_load(bias, "fb")
    bypass = bias.design.bypass_side ** 2 * bias.corner.capacitance_per_um2
    _, divider_zero, divider_pole = ffloop.divider_feedback(bias.leg, bias.leg, bypass, tap)
    window = bias.corner.amplifier
    return dict(
        vin=bias.vin, vsg=bias.below, gate=bias.gate, gmp=point.gmp, gmp_ro=bias.gmp_ro, po=bias.po, cg=cg,
        r3=1 / g3, gate_resistance=bias.resistance, replica_current=bias.replica_current,
        effective_ratio=point.current / bias.replica_current, stage3_current=bias.stage3_current,
        stage2_current=bias.stage2_current, diode_current=bias.diode2.current, gm1=stage1.gm, gm2=stage2.gm,
        gm3=stage3.gm, gm_diode=bias.diode2.gm, gmf2=ff2.gm, gmf3=bias.ff3.gm, mirror_ratio=mirror_ratio,
        a1=stage1.gm / g1, a2=bias.a2, a3=stage3.gm / g3, af2=ff2.gm / g2, af3=bias.cells.fold_ratio * bias.ff3.gm / g3,
        p1=g1 / (2 * math.pi * bias.c1), p2=g2 / (2 * math.pi * bias.c2), p3=g3 / (2 * math.pi * cg), c1=bias.c1,
        c2=bias.c2, r1=1 / g1, g2=g2, n1=bias.n1, n2=bias.n2, gbw1=gbw1, mirror_pole=bias.mirror_pole,
        fold_pole=bias.fold_pole, n1_floor=window["n1_floor"], n1_ceiling=window["n1_ceiling"],
        clamp_share=window["clamp_share"],
        lag_zero=ffloop.diode_lag_zero(gbw1, stage2.gm, mirror_ratio, bias.cells.fold_ratio, bias.ff3.gm, ff2.gm),
        stage1_zero=stage1.gm / (2 * math.pi * stage1_transcap) if stage1_transcap else math.inf,
        divider_zero=divider_zero, divider_pole=divider_pole, tap=tap, bypass=bypass, leg=bias.leg,
        cout=bias.corner.cout, tail1=bias.tail1, tail_ff2=bias.tail_ff2, tail_ff3=bias.tail_ff3, ip=bias.ip,
        step_poles=poles, transcap1=stage1_transcap,
        n2_conductance=g2 - bias.diode2.gm - bias.diode2.gds - stage2.gds,
        fold_devices={"xmpo": bias.fold_source, "xmnao": bias.fold_sink},
        quiescent=(BIAS_CURRENT + bias.tail1 + bias.tail_ff2 + bias.tail_ff3 + bias.ip + bias.fold_copy.current
                   + bias.below / bias.resistance + bias.replica_current + bias.fold_source.current
                   + bias.divider_current))


def evaluate(cells, design, corner, iload, freq=ffloop.FREQUENCIES):
    bias = Bias(cells, design, corner, iload)
    bias_output(bias)
    bias_fold(bias)
    bias_gate(bias)
    bias_n2(bias)
    bias_stage1(bias)
    values = figures(bias)
    bypass = values["bypass"]
    loop = ffloop.NetworkLoop(build_network(bias), "vout", bias.leg, bias.leg, bypass)
    result = Evaluation(corner.name, iload, loop, values, headroom(bias), freq=freq)
    if freq is None:
        return result
    try:
        result.response = loop.gain(freq)
        result.pm, result.min_phase, result.fc = ffloop.margins(freq, result.response)
        result.gain_10k_db = 20 * math.log10(ffloop.gain_at(loop, 10e3))
    except ffloop.LoopError as error:
        result.error = str(error)
        return result

    # the gate pole with the pass device's Miller gain at crossover
    point = bias.point
    output = point.gmp / bias.gmp_ro + 2j * math.pi * result.fc * corner.cout
    values["cg"] = values["cg"] + point.cgd * point.gmp / abs(output)
    values["p3"] = bias.g3 / (2 * math.pi * values["cg"])
    return result


# TARGETS

def misses(evaluations, quiescent=None):
    """Targets missed by one design, each with a normalised size used to rank near misses."""
    found = {}

    def miss(name, size):
        found[name] = max(found.get(name, 0.0), size)

    for result in evaluations:
        label = f"{result.corner} {result.iload * 1e3:g} mA"
        if result.error:
            miss(f"loop undecided at {label} ({result.error})", 10.0)
            continue
        values = result.values
        if result.pm < PM_MIN:
            miss(f"phase margin {result.pm:.1f} deg at {label}", (PM_MIN - result.pm) / PM_MIN)
        if result.min_phase <= -180:
            miss(f"phase {result.min_phase:.0f} deg below crossover at {label}", (-180 - result.min_phase) / 180 + 0.05)
        if values["p3"] < GATE_POLE_RATIO * result.fc:
            miss(f"gate pole {values['p3'] / result.fc:.2f} fc at {label}",
                 math.log10(GATE_POLE_RATIO * result.fc / values["p3"]))
        if result.iload == LOADS[0] and values["lag_zero"] > result.fc / ZERO_RATIO:
            miss(f"lag zero {values['lag_zero'] / result.fc:.2f} fc at {label}",
                 math.log10(ZERO_RATIO * values["lag_zero"] / result.fc))
        if result.iload == LOADS[-1] and result.gain_10k_db < GAIN_10K_DB:
            miss(f"loop gain {result.gain_10k_db:.1f} dB at 10 kHz at {label}", (GAIN_10K_DB - result.gain_10k_db) / 20)
        worst = min(result.headroom, key=result.headroom.get)
        if result.headroom[worst] < HEADROOM:
            miss(f"{worst} {1e3 * result.headroom[worst]:.0f} mV from saturation at {label}",
                 (HEADROOM - result.headroom[worst]) / 0.2)
    if quiescent is not None and quiescent > QUIESCENT_LIMIT:
        miss(f"quiescent current {quiescent * 1e6:.0f} uA at tt", quiescent / QUIESCENT_LIMIT - 1)
    return found


def goals(evaluations, quiescent):
    """Wishes that rank kept designs without removing them."""
    found = []
    for result in evaluations:
        if result.corner == "tt" and not result.error and result.pm < PM_TYPICAL:
            found.append(f"phase margin {result.pm:.1f} deg under {PM_TYPICAL:g} at tt {result.iload * 1e3:g} mA")
    if quiescent > QUIESCENT_PLAN:
        found.append(f"quiescent current {quiescent * 1e6:.0f} uA over the {QUIESCENT_PLAN * 1e6:.0f} uA plan")
    return found


def output_impedance_peak(result):
    """Peak of the closed-loop output impedance, the small-signal stand-in for the load step."""
    values = result.values
    s = 2j * math.pi * result.freq
    conductance = values["gmp"] / values["gmp_ro"]
    open_loop = 1 / (conductance + s * values["cout"])
    return float(np.max(np.abs(open_loop / (1 + result.response))))


# SEARCH

class Search:
    def __init__(self, folder, cells, freq=ffloop.FREQUENCIES, wiring=None):
        """wiring holds the extracted core's capacitances for each corner that has them."""
        wiring = wiring or {}
        typical = Corner("tt", folder, None, cells, wiring.get("tt"))
        self.corners = {name: typical if name == "tt" else Corner(name, folder, typical, cells, wiring.get(name))
                        for name in gmid.CORNERS}
        self.cells = cells
        self.drawn = cells.drawn(typical.amplifier["stage1_tail"])
        self.freq = freq
        self.count = 0

    def evaluate(self, design):
        self.count += 1
        results = []
        for corner in self.corners.values():
            for iload in LOADS:
                try:
                    results.append(evaluate(self.cells, design, corner, iload, self.freq))
                except gmid.TableError as error:
                    results.append(Evaluation(corner.name, iload, None, {}, {"table": -1.0}, error=f"table: {error}"))
        return results

    def quiescent(self, design):
        try:
            return evaluate(self.cells, design, self.corners["tt"], 0.0, None).values["quiescent"]
        except gmid.TableError:
            return math.inf

    def score(self, design):
        evaluations = self.evaluate(design)
        found = misses(evaluations, self.quiescent(design))
        if found:
            return (sum(found.values()), len(found), 0.0), evaluations
        return (0.0, 0, max(output_impedance_peak(result) for result in evaluations)), evaluations


def grid():
    names = [field.name for field in dataclasses.fields(Design)]
    return [Design(**dict(zip(names, values))) for values in itertools.product(*(OPTIONS[name] for name in names))]




# BEHAVIOURAL STEP

GRID_STEP = 0.002


def step_curves(cells, design, corner):
    """Stage 2 and stage 3 currents on their input voltage, one row for each drain voltage of their
    tables, and the n2 diode's current."""
    axis = np.arange(0.0, gmid.VGS_STOP + GRID_STEP / 2, GRID_STEP)
    stage2_table = corner.table("nfet_01v8", cells.length("xm2"), design.width2)[0]
    stage3_table = corner.table("nfet_01v8", cells.length("xm3"), cells.erramp["xm3"]["w"])[0]
    drains = np.array(stage2_table.drain_voltages)
    stage2 = np.array([design.width2 * stage2_table.at_vgs(cells.length("xm2"), vds, axis)["id_w"]
                       for vds in drains])
    stage3 = np.array([cells.width("xm3") * stage3_table.at_vgs(cells.length("xm3"), vds, axis)["id_w"]
                       for vds in stage3_table.drain_voltages])
    diode_table = corner.table("nfet_01v8", cells.length("xmd2"), cells.erramp["xmd2"]["w"])[0]
    diode = np.array([float(diode_table.at_vgs(cells.length("xmd2"), max(vgs, 0.05), vgs)["id_w"])
                      for vgs in axis]) * cells.width("xmd2")
    return axis, (drains, stage2), (np.array(stage3_table.drain_voltages), stage3), diode


def fold_shares(cells, corner, values, axis):
    """Quiescent output currents of the fold on gate, and the share of each left as gate moves on the
    VSG axis: XMpo sees VSD = VSG, XMnao sees VDS = gate, each at its gate voltage at rest."""
    found = {}
    for name, label, drain in (("xmpo", "source", axis), ("xmnao", "sink", corner.vin - axis)):
        device = values["fold_devices"][name]
        table = corner.table(device.kind, device.length, cells.erramp[name]["w"])[0]
        grid = [0.0] + list(table.drain_voltages)
        currents = [0.0] + [float(table.at_vgs(device.length, vds, device.vgs)["id_w"]) for vds in grid[1:]]
        rest = np.interp(values["vsg"] if name == "xmpo" else values["gate"], grid, currents)
        found[f"fold_{label}"] = device.current
        found[f"{label}_share"] = np.interp(drain, grid, currents) / rest
    return found


def step_circuit(cells, design, corner):
    light = evaluate(cells, design, corner, LOADS[0])
    values = light.values
    vin = corner.vin
    axis, (stage2_drain, stage2_current), (stage3_drain, stage3_current), diode_current = step_curves(
        cells, design, corner)

    # gate node on the VSG axis, the replica chain from its sweep
    passing = corner.tables["pass"]
    pass_cgg = cells.fingers * passing.finger(axis, vin - ffloop.VOUT)["cgg"]
    chain = corner.gate_load.at(np.clip(vin - axis, 0.0, vin))
    light_pass = corner.pass_point(cells.fingers, LOADS[0], vin, ffloop.VOUT / (2 * values["leg"]))
    other = (values["cg"] - light_pass.cgg
             - float(gate_load_capacitance(cells, corner.gate_load.at(values["gate"]))))

    circuit = ffloop.StepCircuit(
        vin=vin, cout=corner.cout, esr=OUTPUT_WIRE_RESISTANCE,
        upper=values["leg"], lower=values["leg"], bypass=values["bypass"], tap=values["tap"],
        tail1=values["tail1"], gm1=values["gm1"], transcap1=values["transcap1"], r1=values["r1"], c1=values["c1"],
        n1_quiescent=values["n1"], n1_floor=values["n1_floor"], n1_ceiling=values["n1_ceiling"],
        clamp_share=values["clamp_share"], clamp_sense=cells.clamp_sense, clamp_gain=cells.clamp_gain,
        stage2_axis=axis, stage2_drain=stage2_drain, stage2_current=stage2_current, n2_quiescent=values["n2"],
        diode_axis=axis, diode_current=diode_current, c2=values["c2"], n2_conductance=values["n2_conductance"],
        tail_ff2=values["tail_ff2"], gmf2=values["gmf2"],
        stage3_axis=axis, stage3_drain=stage3_drain, stage3_current=stage3_current, tail_ff3=values["tail_ff3"],
        ff3_range=values["tail_ff3"] / values["gmf3"], ratio=cells.fold_ratio, **values["step_poles"],
        gate_resistance=values["gate_resistance"], **fold_shares(cells, corner, values, axis),
        gate_axis=axis, replica_current=chain["current"],
        gate_capacitance=pass_cgg + gate_load_capacitance(cells, chain) + other,
        pass_vsd=np.array(gmid.PASS_VSD),
        pass_current=np.array([cells.fingers * passing.finger(axis, vsd)["id"] for vsd in gmid.PASS_VSD]))
    return circuit, values["gate"]


def behavioural_steps(cells, design, search):
    steps = {}
    for name, corner in search.corners.items():
        circuit, gate = step_circuit(cells, design, corner)
        steps[name] = (circuit, ffloop.load_step(circuit, gate))
    return steps


def step_misses(steps):
    found = {}
    for name, (_, step) in steps.items():
        for label, value in (("undershoot", step.undershoot_mv), ("overshoot", step.overshoot_mv)):
            if not value < STEP_LIMIT_MV:
                found[f"behavioural {label} {value:.0f} mV at {name}"] = value / STEP_LIMIT_MV - 1
    return found


# REPORT

def describe(design, cells, unit):
    return (f"stage 1 tail {design.tail1 * 1e6:.3g} uA, XM2 W {design.width2:g} L {cells.length('xm2'):g}, "
            f"ff2 tail {design.units_ff2} units ({design.units_ff2 * unit * 1e6:.0f} uA), "
            f"ff3 tail {design.units_ff3} units ({design.units_ff3 * unit * 1e6:.0f} uA), "
            f"XR3 l {design.gate_length:g} um, bypass {design.bypass_side:g} x {design.bypass_side:g} um")


def condition_table(evaluations):
    lines = [f"{'corner':8} {'load':>6} {'PM':>6} {'min ph':>7} {'fc MHz':>7} {'p3/fc':>6} {'z/fc':>6} "
             f"{'T10k dB':>7} {'po MHz':>7} {'p2 MHz':>7} {'R3 k':>6} {'Cg pF':>6} {'N eff':>6} {'gmp mS':>7} "
             f"{'K eff':>6} {'z kHz':>7}"]
    for result in evaluations:
        values = result.values
        if result.error:
            lines.append(f"{result.corner:8} {result.iload * 1e3:5.1f}m  {result.error}")
            continue
        lines.append(
            f"{result.corner:8} {result.iload * 1e3:5.1f}m {result.pm:6.1f} {result.min_phase:7.1f} "
            f"{result.fc / 1e6:7.2f} {values['p3'] / result.fc:6.2f} {values['lag_zero'] / result.fc:6.3f} "
            f"{result.gain_10k_db:7.1f} {values['po'] / 1e6:7.3f} {values['p2'] / 1e6:7.1f} "
            f"{values['r3'] / 1e3:6.2f} {values['cg'] * 1e12:6.3f} {values['effective_ratio']:6.0f} "
            f"{values['gmp'] * 1e3:7.2f} {values['mirror_ratio']:6.1f} {values['lag_zero'] / 1e3:7.0f}")
    return "\n".join(lines)


def stage_table(evaluations):
    lines = [f"{'corner':8} {'load':>6} {'I3 uA':>6} {'Id2 uA':>6} {'I2 uA':>6} {'Irep uA':>7} {'gm1 uS':>7} "
             f"{'C1 pF':>6} {'gm2 uS':>7} {'gmd2 uS':>7} {'gm3 uS':>7} {'gmf2 uS':>7} {'gmf3 uS':>7} "
             f"{'fold MHz':>8} {'mirr MHz':>8} {'s1 z MHz':>8} {'div z/p MHz':>12}"]
    for result in evaluations:
        if result.error:
            continue
        values = result.values
        lines.append(
            f"{result.corner:8} {result.iload * 1e3:5.1f}m {values['stage3_current'] * 1e6:6.1f} "
            f"{values['diode_current'] * 1e6:6.2f} {values['stage2_current'] * 1e6:6.1f} "
            f"{values['replica_current'] * 1e6:7.2f} {values['gm1'] * 1e6:7.2f} {values['c1'] * 1e12:6.3f} "
            f"{values['gm2'] * 1e6:7.1f} {values['gm_diode'] * 1e6:7.1f} {values['gm3'] * 1e6:7.1f} "
            f"{values['gmf2'] * 1e6:7.1f} {values['gmf3'] * 1e6:7.1f} {values['fold_pole'] / 1e6:8.0f} "
            f"{values['mirror_pole'] / 1e6:8.0f} {values['stage1_zero'] / 1e6:7.2f} "
            f"{values['divider_zero'] / 1e6:5.1f}/{values['divider_pole'] / 1e6:<6.1f}")
    return "\n".join(lines)


def step_table(steps):
    lines = [f"{'corner':8} {'n1 V':>6} {'window V':>12} {'ff3 range mV':>12} {'undershoot mV':>13} "
             f"{'overshoot mV':>12} {'settle us':>9}"]
    for name, (circuit, step) in steps.items():
        lines.append(f"{name:8} {circuit.n1_quiescent:6.3f} {circuit.n1_floor:5.3f}..{circuit.n1_ceiling:5.3f} "
                     f"{circuit.ff3_range * 1e3:12.0f} {step.undershoot_mv:13.1f} {step.overshoot_mv:12.1f} "
                     f"{step.settle_us:9.2f}")
    if not steps:
        lines.append("behavioural step not run")
    return "\n".join(lines)


def report(search, design, evaluations, steps, found):
    cells = search.cells
    quiescent = search.quiescent(design)
    unit = search.corners["tt"].units["ff3"]
    print(describe(design, cells, unit))
    cascode = f", drain through {cells.erramp[cells.cascode]['name']}" if cells.cascode else ", diode-connected"
    print(f"fixed: {cells.fingers} pass fingers, replica {cells.replica_width:g} um{cascode}, "
          f"K {cells.mirror_ratio:g} drawn, B {cells.fold_ratio:g}, XMp2 {cells.stage2_units} units")
    if cells.loads:
        print(f"unbiased, taken as off loads: {', '.join(cells.erramp[name]['name'] for name in cells.loads)}")
    if cells.unmodelled:
        print(f"not modelled, no table of their kind: "
              f"{', '.join(cells.erramp[name]['name'] for name in cells.unmodelled)}")
    print()
    print(condition_table(evaluations))
    print()
    print(stage_table(evaluations))
    print()
    print(step_table(steps))
    print()
    print(f"quiescent current at tt, no load: {quiescent * 1e6:.0f} uA")
    for goal in goals(evaluations, quiescent):
        print(f"  goal not met: {goal}")
    if found:
        print("targets of the plan that the model misses:")
        for name in sorted(found, key=found.get, reverse=True):
            print(f"  miss: {name}")
    else:
        print("meets every target of the plan in the model")


def run_search(folder, cells, samples, seed, finalists, wiring=None):
    search = Search(folder, cells, SEARCH_FREQUENCIES, wiring)
    unit = search.corners["tt"].units["ff3"]
    designs = grid()
    total = len(designs)
    if samples < total:
        designs = random.Random(seed).sample(designs, samples)
    scored = sorted((search.score(design)[0], index, design) for index, design in enumerate(designs))
    clean = sum(1 for score, _, _ in scored if score[1] == 0)
    print(f"evaluated {search.count} of the {total} grid designs (seed {seed}) at {len(search.corners)} corners "
          f"and {len(LOADS)} loads; {clean} meet every small-signal target; behavioural step on the best {finalists}")

    entries = []
    for _, _, design in scored[:finalists]:
        evaluations = search.evaluate(design)
        found = misses(evaluations, search.quiescent(design))
        try:
            steps = behavioural_steps(cells, design, search)
        except (gmid.TableError, ffloop.LoopError) as error:
            steps = {}
            found[f"behavioural step not run ({error})"] = 10.0
        found.update(step_misses(steps))
        worst = max((max(step.undershoot_mv, step.overshoot_mv) for _, step in steps.values()), default=math.inf)
        entries.append(((sum(found.values()), len(found), worst), design, evaluations, steps, found))
        print(f"  worst step {worst:4.0f} mV, {len(found)} misses: {describe(design, cells, unit)}")
    entries.sort(key=lambda entry: entry[0])
    _, design, evaluations, steps, found = entries[0]
    print()
    print("KEPT CANDIDATE: meets every target of the model" if not found
          else "NO CANDIDATE MEETS EVERY TARGET OF THE MODEL. The best found:")
    report(search, design, evaluations, steps, found)
    if design != search.drawn:
        print()
        print(f"the cells as drawn: {describe(search.drawn, cells, unit)}")
    return not found


# TRANSISTOR BENCHES
# signoff runs the Tian-method stability bench and the loadstep bench on the extracted core at each
# corner's own supply and temperature. Their figures are read from values.csv, by the rows that take
# them in the sign-off configuration.

CONFIG = "signoff/ldo.toml"
BENCH_LOADS = ["100u", "1m", "5m"]
MARGIN_AGREEMENT = 3.0  # deg
STEP_AGREEMENT = 0.10  # of the bench's figure
EXTRACTED_CORE = "* ldo_core, extracted by"
FIGURES = {"pm": "stability.pm_deg", "undershoot": "loadstep.undershoot_mv", "overshoot": "loadstep.overshoot_mv"}


class BenchError(Exception):
    pass


def load_key(iload):
    """A load in uA, rounded so that the model's loads and the benches' meet."""
    return None if iload is None else round(iload * 1e6, 3)


def si_value(text):
    try:
        return spice_number(text)
    except ValueError:
        raise BenchError(f"unparsed value {text!r}") from None


def row_name(figure, root=ROOT):
    """The row of the sign-off configuration that takes a figure, stretch rows left aside."""
    names = []
    for path in (os.path.join(root, CONFIG), os.path.join(root, "signoff", "ldo.limits.toml")):
        if not os.path.isfile(path):
            raise BenchError(f"missing {path}")
        with open(path, "rb") as handle:
            try:
                rows = tomllib.load(handle).get("spec", [])
            except tomllib.TOMLDecodeError as error:
                raise BenchError(f"{path}: {error}") from None
        names += [row["name"] for row in rows if row.get("figure") == figure and not row.get("stretch")]
    if len(names) != 1:
        raise BenchError(f"{len(names)} rows take {figure}, not one")
    return names[0]


def read_values(path):
    """Rows of a values.csv as (row, corner, settings, value)."""
    if not os.path.isfile(path):
        raise BenchError(f"missing {path}")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise BenchError(f"{path}: header {lines[0] if lines else 'missing'}")
    found = []
    for number, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        words = line[1].split() if len(line) == len(lines[0]) else []
        settings = dict(word.partition("=")[::2] for word in words[1:])
        if not words or any(not key or not value for key, value in settings.items()) or len(settings) != len(words) - 1:
            raise BenchError(f"{path}, line {number}: unparsed {','.join(line)}")
        try:
            value = float(line[2])
        except ValueError:
            raise BenchError(f"{path}, line {number}: unparsed value {line[2]!r}") from None
        found.append((line[0], words[0], settings, value))
    return found


def bench_figure(values, row, corner_name, vdd, temp, iload=None):
    """The one figure of a row at a corner, supply, temperature and load."""
    matches = []
    for name, where, settings, value in values:
        if name != row or where != corner_name or set(settings) - {"vdd", "temp", "iload"}:
            continue
        point = [si_value(settings.get(key, "nan")) for key in ("vdd", "temp")]
        if abs(point[0] - vdd) > 1e-6 or abs(point[1] - temp) > 1e-6:
            continue
        if iload is not None and abs(si_value(settings.get("iload", "nan")) - iload) > 1e-9:
            continue
        matches.append(value)
    label = f"{row} at {corner_name}, {vdd:g} V, {temp:g} C" + (f", {iload * 1e3:g} mA" if iload is not None else "")
    if len(matches) != 1:
        raise BenchError(f"{len(matches)} figures of {label}")
    if not math.isfinite(matches[0]):
        raise BenchError(f"{label} is {matches[0]}")
    return matches[0]


def bench_folder(root, bench, corner_name):
    return os.path.join(root, f"{bench}_{corner_name}")


def extracted_netlist(folder, bench):
    """The cells.spice of a bench's runs, each of which must hold the extracted core."""
    paths = sorted(glob.glob(os.path.join(folder, "spec", bench, "*", "cells.spice")))
    if not paths:
        raise BenchError(f"no run of {bench} under {folder}")
    for path in paths:
        with open(path) as handle:
            if EXTRACTED_CORE not in handle.read():
                raise BenchError(f"{path} does not hold the extracted ldo_core")
    return paths[0]


def run_benches(root, signoff, jobs):
    """Runs both benches at each corner, and returns what could not run."""
    failures = []
    for corner_name in gmid.CORNERS:
        vdd, temp = corners.CORNERS[corner_name][4:6]
        for bench in ("stability", "loadstep"):
            folder = bench_folder(root, bench, corner_name)
            command = [signoff, "sim", CONFIG, bench, "--corner", corner_name, "--at", f"vdd={vdd:g}",
                       "--at", f"temp={temp:g}", "--out", folder, "-j", str(jobs)]
            if bench == "stability":
                command += ["--at", "iload=" + ",".join(BENCH_LOADS)]
            print("running " + " ".join(command), flush=True)
            try:
                result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            except OSError as error:
                failures.append(f"{bench} at {corner_name} did not start ({error})")
                continue
            with open(folder + ".log", "w") as handle:
                handle.write(result.stdout + result.stderr)
            # signoff sim ends with 1 when any row of the bench is missed (the release dip is pending),
            # so only a worse end fails here; a run that gave no figure fails when its figures are read.
            if result.returncode not in (0, 1):
                failures.append(f"{bench} at {corner_name}: signoff sim ended with {result.returncode} "
                                f"(see {folder}.log)")
    return failures


def read_benches(root):
    """Bench figures by corner, each figure or the reason it is missing, and each corner's netlist."""
    rows = {key: row_name(figure) for key, figure in FIGURES.items()}
    figures, netlists = {}, {}
    for corner_name in gmid.CORNERS:
        vdd, temp = corners.CORNERS[corner_name][4:6]
        for bench, keys in (("stability", ["pm"]), ("loadstep", ["undershoot", "overshoot"])):
            folder = bench_folder(root, bench, corner_name)
            try:
                netlist = extracted_netlist(folder, bench)
                if bench == "stability":
                    netlists[corner_name] = netlist
                values = read_values(os.path.join(folder, "spec", "values.csv"))
            except BenchError as error:
                values, failure = None, str(error)
            loads = [si_value(load) for load in BENCH_LOADS] if bench == "stability" else [None]
            for key in keys:
                for iload in loads:
                    try:
                        if values is None:
                            raise BenchError(failure)
                        figure = bench_figure(values, rows[key], corner_name, vdd, temp, iload)
                    except BenchError as error:
                        figure = error
                    figures[(key, corner_name, load_key(iload))] = figure
    return figures, netlists


def compare(model, figures):
    """Lines of the comparison, and the disagreements. model and figures share their keys; a value
    that is an exception is a figure that could not be had."""
    lines, failures = [], []
    for key, bench in figures.items():
        kind, corner_name, load = key
        label = f"{kind} at {corner_name}" + (f", {load / 1e3:g} mA" if load is not None else "")
        found = model.get(key, BenchError("model not run"))
        problems = [f"{side}: {value}" for side, value in (("model", found), ("bench", bench))
                    if isinstance(value, Exception)]
        if problems:
            failures.append(f"{label} not compared ({'; '.join(problems)})")
            lines.append(f"{label:26} {'-':>8} {'-':>8}  not compared")
            continue
        if kind == "pm":
            gap, bound, unit = found - bench, MARGIN_AGREEMENT, "deg"
            agrees = abs(gap) <= bound
        else:
            gap, bound, unit = 100 * (found - bench) / bench, 100 * STEP_AGREEMENT, "%"
            agrees = abs(gap) <= bound
        lines.append(f"{label:26} {found:8.1f} {bench:8.1f} {gap:+7.1f} {unit}{'' if agrees else '  DISAGREES'}")
        if not agrees:
            failures.append(f"{label}: model {found:.1f}, bench {bench:.1f}, {gap:+.1f} {unit} "
                            f"beyond {bound:g} {unit}")
    return lines, failures


def model_figures(cells, folder, netlists):
    """Model margins and behavioural step of the cells as drawn, each corner with the wiring of the
    netlist its bench ran; a figure that could not be had is its exception."""
    wiring = {name: Wiring(path, cells) for name, path in netlists.items()}
    search = Search(folder, cells, wiring=wiring)
    design = search.drawn
    evaluations = search.evaluate(design)
    found = {}
    for result in evaluations:
        found[("pm", result.corner, load_key(result.iload))] = BenchError(result.error) if result.error else result.pm
    steps = {}
    for name in search.corners:
        try:
            circuit, gate = step_circuit(cells, design, search.corners[name])
            steps[name] = (circuit, ffloop.load_step(circuit, gate))
            found[("undershoot", name, None)] = steps[name][1].undershoot_mv
            found[("overshoot", name, None)] = steps[name][1].overshoot_mv
        except (gmid.TableError, ffloop.LoopError) as error:
            found[("undershoot", name, None)] = found[("overshoot", name, None)] = error
    return search, design, evaluations, steps, found


def run_check(folder, cells, benches, signoff=None, jobs=2):
    """The model of the cells as drawn against the transistor benches. It fails when a figure differs
    by more than the agreement bounds, or cannot be had from either side."""
    failures = run_benches(benches, signoff, jobs) if signoff else []
    figures, netlists = read_benches(benches)
    missing = sorted(set(gmid.CORNERS) - set(netlists))
    if missing:
        failures.append(f"no extracted netlist from the stability bench at {', '.join(missing)}; "
                        "the model runs there without wiring")
    search, design, evaluations, steps, found = model_figures(cells, folder, netlists)
    print("model of the cells as drawn")
    report(search, design, evaluations, steps, {**misses(evaluations, search.quiescent(design)),
                                                **step_misses(steps)})
    print()
    print(f"model against the transistor benches under {benches}")
    print(f"{'figure':26} {'model':>8} {'bench':>8} {'gap':>7}")
    lines, disagreements = compare(found, figures)
    print("\n".join(lines))
    failures += disagreements
    print()
    for failure in failures:
        print(f"FAIL: {failure}")
    verdict = f"FAILED, {len(failures)} items" if failures else "model agrees with the benches"
    print(f"candidate-check: {verdict}")
    return not failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="build/gmid")
    parser.add_argument("--check", action="store_true", help="evaluate the cells as drawn against the benches")
    parser.add_argument("--benches", default="build/candidate-check", help="signoff output folders of the check")
    parser.add_argument("--signoff", help="run the benches with this signoff command first")
    parser.add_argument("--wiring", help="extracted ldo_core whose wiring the search adds")
    parser.add_argument("--cell-tables", action="store_true", help="sweep the cell's own device geometries")
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2])
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--finalists", type=int, default=FINALISTS)
    args = parser.parse_args()
    try:
        cells = Cells()
        if args.cell_tables:
            build_all_cell_tables(args.tables, cells, args.jobs)
            return
        if args.check:
            met = run_check(args.tables, cells, args.benches, args.signoff, args.jobs)
        else:
            wiring = Wiring(args.wiring, cells) if args.wiring else None
            met = run_search(args.tables, cells, args.samples, args.seed, args.finalists,
                             {name: wiring for name in gmid.CORNERS} if wiring else None)
    except (gmid.TableError, ffloop.LoopError, CellError, BenchError) as error:
        sys.exit(f"candidate: {error}")
    sys.exit(0 if met else 1)


if __name__ == "__main__":
    main()
