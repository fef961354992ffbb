#!/usr/bin/env python3
"""Loop model of the feed-forward error amplifier as drawn in ldo_erramp: a search over its currents,
sizes, gate resistor and divider bypass, and a check of the cell as it stands."""

import argparse
import concurrent.futures
import dataclasses
import itertools
import math
import os
import random
import sys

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

# Bias unit current at each corner, from the operating point of the regulator (XMp2 over its 25
# units). The beta multiplier runs on res_high_po, so it moves with the resistor corner.
UNIT_CURRENT = {"tt": 1.006e-6, "ss_cold": 0.845e-6, "ff_hot": 1.185e-6}

# Stage 1 tail at tt for the tail device in use, from the same operating point, because it is no
# whole number of units.
STAGE1_TAIL = {(1.0, 6.0): 0.31e-6, (1.0, 4.0): 0.48e-6}

# res_high_po_0p35 as drawn: its heads add about 0.96 um of body to the drawn length (l = 10 and
# l = 20 at tt give 10.91 and 20.86 kOhm)
RESISTOR_HEAD = 0.96
DIVIDER_UNIT = 15.6e3  # res_high_po w 0.69 l 32 at tt, 124.8 kOhm for the eight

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

def read_cell(path):
    """Kit devices of a cell file as {instance: {model, nodes, w, l, m, nf}}, lengths and widths in um."""
    if not os.path.isfile(path):
        raise CellError(f"missing cell {path}")
    devices = {}
    for line in open(path):
        line = line.split("$")[0].strip()
        if not line.lower().startswith("x"):
            continue
        words = line.split()
        models = [word for word in words if word.lower().startswith("sky130_fd_pr__")]
        if len(models) != 1:
            continue
        values = {"model": models[0].lower().replace("sky130_fd_pr__", ""), "m": 1.0, "nf": 1.0,
                  "nodes": [word.lower() for word in words[1:words.index(models[0])]]}
        for word in words:
            if "=" in word:
                key, value = word.split("=", 1)
                try:
                    values[key.lower()] = float(value)
                except ValueError:
                    raise CellError(f"{path}: unparsed {word} on {words[0]}") from None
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
                  "xmnbo", "xmpd", "xmpo"]


class Cells:
    """Sizes of ldo_erramp, ldo_pass and ldo_divider as drawn."""

    def __init__(self, root=ROOT):
        folder = os.path.join(root, "cells")
        self.erramp = read_cell(os.path.join(folder, "ldo_erramp.spice"))
        self.passing = read_cell(os.path.join(folder, "ldo_pass.spice"))
        self.divider = read_cell(os.path.join(folder, "ldo_divider.spice"))
        missing = [name for name in ERRAMP_DEVICES if name not in self.erramp]
        if missing:
            raise CellError(f"ldo_erramp lacks {', '.join(missing)}")
        for name in ("xmp2", "xmtf2", "xmtf3"):
            if self.size(name) != BIAS_UNIT:
                raise CellError(f"{name} is {self.size(name)}, not the pbias unit {BIAS_UNIT}")

        # pass array in whole table fingers
        if len(self.passing) != 1:
            raise CellError("ldo_pass holds more than the pass array")
        array = next(iter(self.passing.values()))
        finger = array["w"] / array["nf"]
        if abs(finger - gmid.PASS_FINGER_WIDTH) > 1e-6 or abs(array["l"] - gmid.PASS_LENGTH) > 1e-6:
            raise CellError(f"pass finger {finger:g} x {array['l']:g} um is not the table's")
        self.fingers = int(round(array["nf"] * array["m"]))
        # The loop model knows only a diode replica; a cascoded one (XMrc) can still have its tables swept.
        self.cascoded = "xmrc" in self.erramp
        replica = self.erramp["xmrep"]
        if abs(replica["l"] - gmid.PASS_LENGTH) > 1e-6:
            raise CellError("the replica is not at the pass device's length")
        self.replica_fingers = replica["w"] * replica["m"] / gmid.PASS_FINGER_WIDTH
        if not self.cascoded and abs(self.replica_fingers - round(self.replica_fingers)) > 1e-6:
            raise CellError("the replica is no whole number of pass fingers")

        # divider
        resistors = [device for device in self.divider.values() if device["model"].startswith("res_high_po")]
        shapes = {(device["w"], device["l"]) for device in resistors}
        if shapes != {(0.69, 32.0)} or len(resistors) % 2:
            raise CellError(f"divider units {sorted(shapes)} are not the typed-in w 0.69 l 32")
        self.divider_leg = len(resistors) // 2 * DIVIDER_UNIT
        caps = [device for device in self.divider.values() if device["model"] == "cap_mim_m3_1"]
        if len(caps) != 1 or caps[0]["w"] != caps[0]["l"]:
            raise CellError("the divider bypass is not one square MIM capacitor")

        stage1_tail = self.size("xmt1")[1:]
        if stage1_tail not in STAGE1_TAIL:
            raise CellError(f"no stage 1 tail current known for XMt1 of W, L = {stage1_tail}")
        self.design = Design(tail1=STAGE1_TAIL[stage1_tail], width2=self.erramp["xm2"]["w"] * self.erramp["xm2"]["m"],
                             units_ff2=int(self.erramp["xmtf2"]["m"]), units_ff3=int(self.erramp["xmtf3"]["m"]),
                             gate_length=self.erramp["xr3"]["l"], bypass_side=caps[0]["w"])
        self.stage2_units = int(self.erramp["xmp2"]["m"])
        self.fold_ratio = self.width("xmnao") / self.width("xmna")
        if self.width("xmnbo") / self.width("xmnb") != self.fold_ratio or self.width("xmpo") != self.width("xmpd"):
            raise CellError("the two halves of the ff3 fold have different ratios")
        self.mirror_ratio = ((self.width("xm3") / self.erramp["xm3"]["l"])
                             / (self.width("xmd2") / self.erramp["xmd2"]["l"]))

    def size(self, name):
        device = self.erramp[name]
        return device["model"], device["w"], device["l"]

    def width(self, name):
        device = self.erramp[name]
        return device["w"] * device["m"]

    def length(self, name):
        return self.erramp[name]["l"]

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


def build_all_cell_tables(folder, cells, jobs):
    os.makedirs(os.path.join(folder, "cell"), exist_ok=True)
    groups = sweep_groups(cells)
    work = [(corner_name, device) for corner_name in gmid.CORNERS for device in groups]
    # two ngspice processes at most, each on one thread
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for line in pool.map(lambda item: build_cell_tables(folder, item[0], item[1], groups[item[1]]), work):
            print(line)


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

    def __init__(self, name, folder, typical_passive, cells):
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
        passive = self.tables["passive"]
        self.resistor_scale = passive.resistance_per_um / typical_passive.resistance_per_um
        self.capacitance_per_um2 = passive.capacitance_per_um2
        self.cout = ffloop.COUT * passive.capacitance_per_um2 / typical_passive.capacitance_per_um2 + OUTPUT_WIRE
        self.unit = UNIT_CURRENT[name]
        self.unit_scale = self.unit / UNIT_CURRENT["tt"]
        self.cache = {}

    def table(self, kind, length, finger):
        """The sweep of this finger width and length, else a 5 um sweep of the length."""
        for width in (finger, gmid.TABLE_WIDTH):
            entry = self.cell_tables.get((kind, width))
            if entry and any(abs(length - value) < 1e-6 for value in entry[0].lengths):
                return entry
        if any(abs(length - value) < 1e-6 for value in gmid.DEVICES[kind][1]):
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


def evaluate(cells, design, corner, iload, freq=ffloop.FREQUENCIES):
    if cells.cascoded:
        raise CellError("the loop model has a diode replica at gate, and ldo_erramp now holds the replica's drain "
                        "with XMrc; its figures would not describe the cell")
    vin = corner.vin
    ratio = cells.fold_ratio
    ip = cells.stage2_units * corner.unit
    tail1 = design.tail1 * corner.unit_scale
    tail_ff2 = design.units_ff2 * corner.unit
    tail_ff3 = design.units_ff3 * corner.unit
    leg = cells.divider_leg * corner.resistor_scale
    divider_current = ffloop.VOUT / (2 * leg)
    devices = {}  # instance: (device, vds)

    def size(name):
        return cells.kind(name), cells.length(name)

    def width(name):
        return design.width2 if name == "xm2" else cells.width(name)

    def finger(name):
        return design.width2 if name == "xm2" else cells.erramp[name]["w"]

    def by_current(name, vds, current):
        device = corner.device(*size(name), vds, current, width(name), finger(name))
        devices[name] = (device, vds)
        return device

    def by_gate(name, vds, vgs):
        device = corner.at_gate(*size(name), vds, vgs, width(name), finger(name))
        devices[name] = (device, vds)
        return device

    def diode(name, current):
        device = corner.diode(*size(name), current, width(name), finger(name))
        devices[name] = (device, device.vgs)
        return device

    # pass array and output node
    point = corner.pass_point(cells.fingers, iload, vin, divider_current)
    gmp_ro, po = ffloop.output_node(point, iload, corner.cout, divider_current)
    gate = point.gate
    below = vin - gate  # VSG and the source line drop

    # ff3 pair, fold and its mirrors
    fold_in = diode("xmna", tail_ff3 / 2)
    diode("xmnb", tail_ff3 / 2)
    fold_sink = by_gate("xmnao", gate, fold_in.vgs)
    fold_copy = by_gate("xmnbo", 1.0, fold_in.vgs)
    mirror_in = diode("xmpd", fold_copy.current)
    fold_copy = by_gate("xmnbo", vin - mirror_in.vgs, fold_in.vgs)
    fold_source = by_gate("xmpo", below, mirror_in.vgs)
    ff3_source = VREF + corner.device(*size("xmf3a"), 0.3, tail_ff3 / 2, width("xmf3a"), finger("xmf3a")).vgs
    ff3 = by_current("xmf3a", ff3_source - fold_in.vgs, tail_ff3 / 2)
    by_current("xmf3b", ff3_source - fold_in.vgs, tail_ff3 / 2)
    ff3_source = VREF + ff3.vgs
    ff3_tail = by_current("xmtf3", vin - ff3_source, tail_ff3)
    gmf3 = ff3.gm

    # gate node and stage 3
    resistance = gate_resistance(design.gate_length, corner)
    replica = corner.tables["pass"].replica(below)
    replica_current = cells.replica_fingers * replica["id"]
    replica_conductance = cells.replica_fingers * (replica["gm"] + replica["gds"])
    stage3_current = below / resistance + replica_current + fold_source.current - fold_sink.current
    if stage3_current <= 0:
        raise gmid.TableError("the ff3 fold alone holds the gate up; stage 3 would carry no current")
    stage3 = by_current("xm3", gate, stage3_current)
    g3 = 1 / resistance + replica_conductance + stage3.gds + fold_sink.gds + fold_source.gds

    # n2, diode-loaded, with ff2
    n2 = stage3.vgs
    diode2 = by_gate("xmd2", n2, n2)
    ff2_mirror_in = diode("xmf2la", tail_ff2 / 2)
    ff2_mirror = by_gate("xmf2lb", n2, ff2_mirror_in.vgs)
    ff2_source = VREF + corner.device(*size("xmf2b"), 0.3, tail_ff2 / 2, width("xmf2b"), finger("xmf2b")).vgs
    ff2 = by_current("xmf2b", ff2_source - n2, tail_ff2 / 2)
    ff2_source = VREF + ff2.vgs
    by_current("xmf2a", ff2_source - ff2_mirror_in.vgs, tail_ff2 / 2)
    ff2_tail = by_current("xmtf2", vin - ff2_source, tail_ff2)
    stage2_current = ip + ff2.current - ff2_mirror.current - diode2.current
    if stage2_current < 0.05 * ip:
        raise gmid.TableError(f"stage 3 needs {stage3_current * 1e6:.0f} uA, past the ceiling of the n2 diode")
    stage2 = by_current("xm2", n2, stage2_current)
    load2 = by_current("xmp2", vin - n2, ip)
    g2 = diode2.gm + diode2.gds + stage2.gds + load2.gds + ff2.gds + ff2_mirror.gds
    c2 = (diode2.cgg + diode2.cdd + stage3.cgg + stage3.cgd * stage3.gm / g3 + stage2.cdd + load2.cdd + ff2.cdd
          + ff2_mirror.cdd)

    # stage 1 into n1
    n1 = stage2.vgs
    load1_in = diode("xml1a", tail1 / 2)
    load1 = by_gate("xml1b", n1, load1_in.vgs)
    stage1_source = VREF + corner.device(*size("xmi1b"), 0.3, tail1 / 2, width("xmi1b"), finger("xmi1b")).vgs
    stage1 = by_current("xmi1b", stage1_source - n1, tail1 / 2)
    stage1_source = VREF + stage1.vgs
    stage1_in = by_current("xmi1a", stage1_source - load1_in.vgs, tail1 / 2)
    stage1_tail = by_current("xmt1", vin - stage1_source, tail1)
    g1 = stage1.gds + load1.gds
    a2 = stage2.gm / g2
    c1 = stage2.cgg + stage2.cgd * a2 + stage1.cdd + load1.cdd

    # small-signal network of the cells as connected
    network = ffloop.Network(AC_GROUNDS, "fb")
    for name, (device, vds) in devices.items():
        drain, gate_node, source, body = cells.erramp[name]["nodes"]
        if body != source:
            raise CellError(f"{name} has its body on {body}, not on its source")
        network.mos(drain, gate_node, source, device.gm, device.gds, device.cgg - device.cgd, device.cgd,
                    device.cdd - device.cgd, transcap(device, vds))
    resistor = cells.erramp["xr3"]["nodes"]
    network.admittance(resistor[0], resistor[1], 1 / resistance)
    drain, gate_node, source, _ = cells.erramp["xmrep"]["nodes"]
    network.mos(drain, gate_node, source, cells.replica_fingers * replica["gm"],
                cells.replica_fingers * replica["gds"], cells.replica_fingers * replica["cgg"], 0.0, 0.0)
    network.admittance("gate", "vss", capacitance=GATE_WIRE)
    network.admittance("vref", "vss", 1 / REFERENCE_RESISTANCE)
    network.mos("pass_drain", "gate", "pass_source", point.gmp, point.gds, point.cgg - point.cgd, point.cgd,
                point.cdd - point.cgd)
    network.admittance("pass_source", "vin", 1 / ffloop.SOURCE_LINE)
    network.admittance("pass_drain", "vout", 1 / ffloop.DRAIN_LINE)
    network.admittance("vout", "vss", (iload + divider_current) / ffloop.VOUT)
    network.admittance("vout", "voutc", 1 / OUTPUT_WIRE_RESISTANCE)
    network.admittance("voutc", "vss", capacitance=corner.cout)

    # divider, loaded by the input devices on fb, whose sources move by half the input
    tap = sum((device.cgg + device.cgd) / 2 for name, (device, _) in devices.items()
              if cells.erramp[name]["nodes"][1] == "fb")
    bypass = design.bypass_side ** 2 * corner.capacitance_per_um2
    beta, divider_zero, divider_pole = ffloop.divider_feedback(leg, leg, bypass, tap)
    loop = ffloop.NetworkLoop(network, "vout", leg, leg, bypass)

    # reduced figures of the three paths
    cg = (point.cgg + cells.replica_fingers * replica["cgg"] + stage3.cdd + fold_sink.cdd + fold_source.cdd
          + GATE_WIRE)
    a1 = stage1.gm / g1
    a3 = stage3.gm / g3
    stage1_transcap = transcap(stage1, stage1_source - n1)
    mirror_ratio = stage3.gm / g2
    gbw1 = stage1.gm / (2 * math.pi * c1)
    mirror_pole = mirror_in.gm / (2 * math.pi * (mirror_in.cgg + fold_source.cgg + mirror_in.cdd + fold_copy.cdd))
    fold_pole = fold_in.gm / (2 * math.pi * (fold_in.cgg + fold_sink.cgg + fold_in.cdd + ff3.cdd))
    reference_load = sum((device.cgg + device.cgd) / 2 for name, (device, _) in devices.items()
                         if cells.erramp[name]["nodes"][1] == "vref")
    ff3_copy = devices["xmf3b"][0]
    step_poles = dict(
        reference_pole=1 / (2 * math.pi * REFERENCE_RESISTANCE * reference_load),
        input_mirror_pole=load1_in.gm / (2 * math.pi * (load1_in.cgg + load1.cgg + load1_in.cdd + stage1_in.cdd)),
        ff2_mirror_pole=ff2_mirror_in.gm / (2 * math.pi * (ff2_mirror_in.cgg + ff2_mirror.cgg + ff2_mirror_in.cdd
                                                           + devices["xmf2a"][0].cdd)),
        fold_pole=fold_pole,
        copy_pole=fold_in.gm / (2 * math.pi * (fold_in.cgg + fold_copy.cgg + fold_in.cdd + ff3_copy.cdd)),
        mirror_pole=mirror_pole)

    headroom = {
        "stage 1 tail": vin - stage1_source - stage1_tail.vdsat,
        "stage 1 pair": stage1_source - n1 - stage1.vdsat,
        "stage 1 mirror": n1 - load1.vdsat,
        "stage 2": n2 - stage2.vdsat,
        "stage 2 source": vin - n2 - load2.vdsat,
        "ff2 pair": ff2_source - n2 - ff2.vdsat,
        "ff2 mirror": n2 - ff2_mirror.vdsat,
        "ff2 tail": vin - ff2_source - ff2_tail.vdsat,
        "ff3 pair": ff3_source - fold_in.vgs - ff3.vdsat,
        "ff3 tail": vin - ff3_source - ff3_tail.vdsat,
        "stage 3": gate - stage3.vdsat,
        "ff3 sink": gate - fold_sink.vdsat,
        "ff3 source": below - fold_source.vdsat,
    }

    values = dict(vin=vin, vsg=below, gate=gate, gmp=point.gmp, gmp_ro=gmp_ro, po=po, cg=cg, r3=1 / g3,
                  gate_resistance=resistance, replica_current=replica_current,
                  effective_ratio=point.current / replica_current, stage3_current=stage3_current,
                  stage2_current=stage2_current, diode_current=diode2.current, gm1=stage1.gm, gm2=stage2.gm,
                  gm3=stage3.gm, gm_diode=diode2.gm, gmf2=ff2.gm, gmf3=gmf3, mirror_ratio=mirror_ratio,
                  a1=a1, a2=a2, a3=a3, af2=ff2.gm / g2, af3=ratio * gmf3 / g3, p1=g1 / (2 * math.pi * c1),
                  p2=g2 / (2 * math.pi * c2), p3=g3 / (2 * math.pi * cg), c1=c1, c2=c2, r1=1 / g1, g2=g2,
                  n1=n1, n2=n2, gbw1=gbw1, mirror_pole=mirror_pole, fold_pole=fold_pole,
                  lag_zero=ffloop.diode_lag_zero(gbw1, stage2.gm, mirror_ratio, ratio, gmf3, ff2.gm),
                  stage1_zero=stage1.gm / (2 * math.pi * stage1_transcap) if stage1_transcap else math.inf,
                  divider_zero=divider_zero, divider_pole=divider_pole, tap=tap, bypass=bypass, leg=leg,
                  cout=corner.cout, tail1=tail1, tail_ff2=tail_ff2, tail_ff3=tail_ff3, ip=ip,
                  step_poles=step_poles, transcap1=stage1_transcap, n2_conductance=g2 - diode2.gm - diode2.gds,
                  gate_conductance=stage3.gds + fold_sink.gds + fold_source.gds,
                  quiescent=(BIAS_CURRENT + tail1 + tail_ff2 + tail_ff3 + ip + fold_copy.current
                             + below / resistance + replica_current + fold_source.current + divider_current))
    result = Evaluation(corner.name, iload, loop, values, headroom, freq=freq)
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
    output = point.gmp / gmp_ro + 2j * math.pi * result.fc * corner.cout
    values["cg"] = cg + point.cgd * point.gmp / abs(output)
    values["p3"] = g3 / (2 * math.pi * values["cg"])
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
    def __init__(self, folder, cells, freq=ffloop.FREQUENCIES):
        typical = gmid.load_tables(folder, "tt")["passive"]
        self.corners = {name: Corner(name, folder, typical, cells) for name in gmid.CORNERS}
        self.cells = cells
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


def step_circuit(cells, design, corner):
    light = evaluate(cells, design, corner, LOADS[0])
    values = light.values
    tables = corner.tables
    vin = corner.vin
    axis = np.arange(0.0, gmid.VGS_STOP + GRID_STEP / 2, GRID_STEP)
    gate = values["gate"]
    nfet = corner.table("nfet_01v8", cells.length("xm2"), design.width2)[0]
    stage2_current = design.width2 * nfet.at_vgs(cells.length("xm2"), values["n2"], axis)["id_w"]
    stage3_table = corner.table("nfet_01v8", cells.length("xm3"), cells.erramp["xm3"]["w"])[0]
    stage3_current = cells.width("xm3") * stage3_table.at_vgs(cells.length("xm3"), gate, axis)["id_w"]
    diode_table = corner.table("nfet_01v8", cells.length("xmd2"), cells.erramp["xmd2"]["w"])[0]
    diode_current = np.array([float(diode_table.at_vgs(cells.length("xmd2"), max(vgs, 0.05), vgs)["id_w"])
                              for vgs in axis]) * cells.width("xmd2")
    passing = tables["pass"]
    vsd_quiescent = vin - ffloop.VOUT
    pass_cgg = cells.fingers * passing.finger(axis, vsd_quiescent)["cgg"]
    replica = passing.replica(axis)
    light_pass = corner.pass_point(cells.fingers, LOADS[0], vin, ffloop.VOUT / (2 * values["leg"]))
    other = values["cg"] - light_pass.cgg - cells.replica_fingers * passing.replica(values["vsg"])["cgg"]
    circuit = ffloop.StepCircuit(
        vin=vin, cout=corner.cout, esr=OUTPUT_WIRE_RESISTANCE,
        upper=values["leg"], lower=values["leg"], bypass=values["bypass"], tap=values["tap"],
        tail1=values["tail1"], gm1=values["gm1"], transcap1=values["transcap1"], r1=values["r1"], c1=values["c1"],
        n1_quiescent=values["n1"],
        stage2_axis=axis, stage2_current=stage2_current, n2_quiescent=values["n2"],
        diode_axis=axis, diode_current=diode_current, c2=values["c2"], n2_conductance=values["n2_conductance"],
        tail_ff2=values["tail_ff2"], gmf2=values["gmf2"],
        stage3_axis=axis, stage3_current=stage3_current, tail_ff3=values["tail_ff3"],
        ff3_range=values["tail_ff3"] / values["gmf3"], ratio=cells.fold_ratio, **values["step_poles"],
        gate_resistance=values["gate_resistance"], gate_conductance=values["gate_conductance"],
        gate_axis=axis, replica_current=cells.replica_fingers * replica["id"],
        gate_capacitance=pass_cgg + cells.replica_fingers * replica["cgg"] + other,
        pass_vsd=np.array(gmid.PASS_VSD),
        pass_current=np.array([cells.fingers * passing.finger(axis, vsd)["id"] for vsd in gmid.PASS_VSD]))
    return circuit, gate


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

def describe(design, cells):
    tt_unit = UNIT_CURRENT["tt"]
    return (f"stage 1 tail {design.tail1 * 1e6:.3g} uA, XM2 W {design.width2:g} L {cells.length('xm2'):g}, "
            f"ff2 tail {design.units_ff2} units ({design.units_ff2 * tt_unit * 1e6:.0f} uA), "
            f"ff3 tail {design.units_ff3} units ({design.units_ff3 * tt_unit * 1e6:.0f} uA), "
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
    lines = [f"{'corner':8} {'load':>6} {'I3 uA':>6} {'Id2 uA':>6} {'I2 uA':>6} {'gm1 uS':>7} {'C1 pF':>6} "
             f"{'gm2 uS':>7} {'gmd2 uS':>7} {'gm3 uS':>7} {'gmf2 uS':>7} {'gmf3 uS':>7} {'fold MHz':>8} "
             f"{'mirr MHz':>8} {'s1 z MHz':>8} {'div z/p MHz':>12}"]
    for result in evaluations:
        if result.error:
            continue
        values = result.values
        lines.append(
            f"{result.corner:8} {result.iload * 1e3:5.1f}m {values['stage3_current'] * 1e6:6.1f} "
            f"{values['diode_current'] * 1e6:6.2f} {values['stage2_current'] * 1e6:6.1f} "
            f"{values['gm1'] * 1e6:7.2f} {values['c1'] * 1e12:6.3f} {values['gm2'] * 1e6:7.1f} "
            f"{values['gm_diode'] * 1e6:7.1f} {values['gm3'] * 1e6:7.1f} {values['gmf2'] * 1e6:7.1f} "
            f"{values['gmf3'] * 1e6:7.1f} {values['fold_pole'] / 1e6:8.0f} {values['mirror_pole'] / 1e6:8.0f} "
            f"{values['stage1_zero'] / 1e6:7.2f} "
            f"{values['divider_zero'] / 1e6:5.1f}/{values['divider_pole'] / 1e6:<6.1f}")
    return "\n".join(lines)


def step_table(steps):
    lines = [f"{'corner':8} {'ff3 range mV':>12} {'undershoot mV':>13} {'overshoot mV':>12} {'settle us':>9}"]
    for name, (circuit, step) in steps.items():
        lines.append(f"{name:8} {circuit.ff3_range * 1e3:12.0f} {step.undershoot_mv:13.0f} "
                     f"{step.overshoot_mv:12.0f} {step.settle_us:9.2f}")
    if not steps:
        lines.append("behavioural step not run")
    return "\n".join(lines)


def report(search, design, evaluations, steps, found):
    cells = search.cells
    quiescent = search.quiescent(design)
    print(describe(design, cells))
    print(f"fixed: {cells.fingers} pass fingers, replica {cells.replica_fingers} finger, "
          f"K {cells.mirror_ratio:g} drawn, B {cells.fold_ratio:g}, XMp2 {cells.stage2_units} units")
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


def run_search(folder, cells, samples, seed, finalists):
    search = Search(folder, cells, SEARCH_FREQUENCIES)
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
        print(f"  worst step {worst:4.0f} mV, {len(found)} misses: {describe(design, cells)}")
    entries.sort(key=lambda entry: entry[0])
    _, design, evaluations, steps, found = entries[0]
    print()
    print("KEPT CANDIDATE: meets every target of the model" if not found
          else "NO CANDIDATE MEETS EVERY TARGET OF THE MODEL. The best found:")
    report(search, design, evaluations, steps, found)
    if design != cells.design:
        print()
        print(f"the cells as drawn: {describe(cells.design, cells)}")
    return not found


def run_check(folder, cells):
    """The model of the cells as drawn. It reports the plan's targets that the model misses, and
    fails only when it cannot run."""
    search = Search(folder, cells)
    design = cells.design
    evaluations = search.evaluate(design)
    found = misses(evaluations, search.quiescent(design))
    steps = behavioural_steps(cells, design, search)
    found.update(step_misses(steps))
    print("model of the cells as drawn")
    report(search, design, evaluations, steps, found)
    return not any(result.error for result in evaluations)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="build/gmid")
    parser.add_argument("--check", action="store_true", help="evaluate the cells as drawn")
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
            met = run_check(args.tables, cells)
        else:
            met = run_search(args.tables, cells, args.samples, args.seed, args.finalists)
    except (gmid.TableError, ffloop.LoopError, CellError) as error:
        sys.exit(f"candidate: {error}")
    sys.exit(0 if met else 1)


if __name__ == "__main__":
    main()
