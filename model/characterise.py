#!/usr/bin/env python3
"""Parameters of the real-number model from block simulations at one corner, and the model's load step
and power-up against the transistors' own."""

import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

VREF = 0.6
LIGHT_LOAD = 100e-6
ERROR_SPAN = 0.3  # fb either side of its working point
ERROR_STEP = 2e-3
FIT_ROUNDS = 20
TANH_MISFIT = 0.1  # rms misfit of a pair's tanh, as a share of its tail
NODE_STEP = 10e-3
GATE_STEP = 0.2
PASS_VSG_STEP = 10e-3
PASS_VSD_STEP = 50e-3
CAP_FREQUENCY = 1e6
LAG_BAND = (1e6, 300e6)  # feed-forward pairs
STAGE1_LAG_BAND = (1e5, 10e6)  # above it the input devices' drain-gate charge takes over
SOFT_START_STOP = 40e-6
SOFT_START_STEP = 10e-9
RELEASE_LEVEL = 0.05  # ramp node off ground, V
UNDERVOLTAGE_FLOOR = 0.8
UNDERVOLTAGE_SLOPE = 1e3  # V/s, slow against the detector's own delay
UNDERVOLTAGE_STEP = 100e-9
FORMAT = 1


class CharacteriseError(Exception):
    pass


def sweep_end(stop, step):
    """Last point of a sweep from 0 by step that stays within stop, as ngspice takes it."""
    return step * math.floor(stop / step + 1e-6)


def axis_to(stop, step):
    return np.arange(0.0, sweep_end(stop, step) + step / 2, step)


# RUNNING NGSPICE

class Corner:

    def __init__(self, environment):
        try:
            self.header = environment["SIGNOFF_HEADER"]
            self.netlist = environment["SIGNOFF_NETLIST"]
            self.directory = environment["SIGNOFF_DIR"]
            self.name = environment["SIGNOFF_CORNER"]
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temp = float(environment["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise CharacteriseError(f"{missing.args[0]} is not set") from None
        except ValueError:
            raise CharacteriseError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
        with open(self.netlist) as handle:
            text = handle.read()
        core = re.search(r"^\.subckt\s+ldo_core\b.*?^\.ends", text, re.M | re.S | re.I)
        if not core:
            raise CharacteriseError(f"{self.netlist} holds no ldo_core")
        # An extracted core is flat, with each block's nets named BLOCK_NET (xamp_n1, xsoft_r).
        self.flat = "xamp_n1" in core.group(0)

    def inner(self, instance, net, block="xamp"):
        return f"{instance}.{block}_{net}" if self.flat else f"{instance}.{block}.{net}"

    def run(self, name, body):
        deck = os.path.join(self.directory, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(f"* {name}\n.include {self.header}\n.include {self.netlist}\n{body}\n.end\n")
        log = os.path.join(self.directory, f"{name}.log")
        with open(log, "w") as handle:
            status = subprocess.run(["ngspice", "-b", deck], cwd=self.directory, stdout=handle,
                                    stderr=subprocess.STDOUT).returncode
        with open(log) as handle:
            text = handle.read()
        if status or re.search(r"^\s*error|fatal|singular matrix|no convergence|timestep too small", text,
                               re.I | re.M):
            raise CharacteriseError(f"ngspice failed on {deck}, see {log}")
        return text

    def table(self, filename):
        try:
            table = measure.read_table(os.path.join(self.directory, filename))
        except measure.MeasureError as error:
            raise CharacteriseError(str(error)) from None
        return {name.lower(): values for name, values in table.items()}

    def echoed(self, text, name):
        found = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(found) != 1:
            raise CharacteriseError(f"{name} printed {len(found)} times")
        return float(found[0])


CONTROL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{}
.endc"""


def operating_point(corner):
    """The whole regulator at its light load, as the load-step bench starts."""
    core = "x1.xcore"
    nets = {"n1": corner.inner(core, "n1"), "n2": corner.inner(core, "n2"),
            "gate": "x1.gate", "fb": "x1.fb", "vout": "vout"}
    lines = [f"let {name}_op = v({net})\necho \"{name}_op = $&{name}_op\"" for name, net in nets.items()]
    text = corner.run("model_op", f"""
.include {ROOT}/cells/ldo.spice
Vsup src 0 {{vdd}}
Rsup src vin 0.1
Vref refsrc 0 {VREF}
Rref refsrc vref 10k
Vsel21 sel21 0 0
Vsel22 sel22 0 0
Vsel23 sel23 0 0
Vsel24 sel24 0 0
X1 vin 0 vref vout sel21 sel22 sel23 sel24 ldo
Iload vout 0 {LIGHT_LOAD}
{CONTROL.format("op" + chr(10) + chr(10).join(lines))}""")
    return {name: corner.echoed(text, f"{name}_op") for name in nets}


# CORE WITH ITS NODES HELD

def core_deck(corner, op, control, n2_held=True):
    n1, n2 = corner.inner("x1", "n1"), corner.inner("x1", "n2")
    n2_line = f"Vn2 {n2} 0 {op['n2']:.6f}" if n2_held else ""
    return f"""
Vin vin 0 {{vdd}}
Vref vref 0 {VREF}
Vfb fb 0 {op['fb']:.6f}
Vn1 {n1} 0 {op['n1']:.6f}
{n2_line}
Vg gate 0 {op['gate']:.6f}
X1 vin 0 vref fb gate dropout ldo_core
{CONTROL.format(control)}"""


def core_curves(corner, op):
    """DC curves of the core with n1, n2 and gate held: each source's current is what the core
    pushes into that node."""
    low, high = op["fb"] - ERROR_SPAN, op["fb"] + ERROR_SPAN
    top = sweep_end(corner.vdd, NODE_STEP)
    control = f"""
dc Vfb {low:.6f} {high:.6f} {ERROR_STEP}
wrdata core_error.txt i(Vn1) i(Vn2) i(Vg)
dc Vn1 0 {top} {NODE_STEP}
wrdata core_n1.txt i(Vn1) i(Vn2)
dc Vn2 0 {top} {NODE_STEP}
wrdata core_n2.txt i(Vn2) i(Vg) i(Vn1)
dc Vn2 0 {top} {NODE_STEP} Vg 0 {sweep_end(corner.vdd, GATE_STEP)} {GATE_STEP}
wrdata core_stage3.txt i(Vg)
alter Vn2 dc = 0
dc Vg 0 {top} {NODE_STEP}
wrdata core_gate.txt i(Vg)"""
    corner.run("model_core_dc", core_deck(corner, op, control))
    return {name: corner.table(f"core_{name}.txt") for name in ("error", "n1", "n2", "stage3", "gate")}


def stage3_ceiling(corner, op):
    """Current that stage 3 sinks from gate with stage 2 off and ff2 steered wholly into n2."""
    held = dict(op, n1=0.0, fb=op["fb"] - ERROR_SPAN)
    control = "op\nlet sunk = -i(Vg)\necho \"sunk = $&sunk\""
    free = corner.echoed(corner.run("model_ceiling", core_deck(corner, held, control, n2_held=False)), "sunk")
    off = corner.echoed(corner.run("model_ceiling_off", core_deck(corner, dict(held, n2=0.0), control)), "sunk")
    return free - off


def core_ac(corner, op):
    """Small-signal currents into the held nodes, driving fb and then each node alone."""
    runs = []
    for source in ("Vfb", "Vn1", "Vn2", "Vg", "Vref"):
        runs.append(f"alter @{source}[acmag] = 1\nac dec 20 1e4 1e9\n"
                    f"wrdata core_ac_{source[1:].lower()}.txt i(Vfb) i(Vn1) i(Vn2) i(Vg) i(Vref)\n"
                    f"alter @{source}[acmag] = 0")
    corner.run("model_core_ac", core_deck(corner, op, "op\n" + "\n".join(runs)))
    return {source: corner.table(f"core_ac_{source}.txt") for source in ("fb", "n1", "n2", "g", "ref")}


# PASS DEVICE, DIVIDER AND CAPACITOR

def pass_device(corner, op):
    """Pass current over (VSG, VSD), one row a VSD, and gate capacitance over VSG, with both axes."""
    vdd = corner.vdd
    vsd_op = vdd - op["vout"]
    gates, drains = axis_to(vdd, PASS_VSG_STEP), axis_to(vdd, PASS_VSD_STEP)
    ac_runs = "\n".join(f"alter Vsg dc = {vsg:.4f}\nac lin 1 {CAP_FREQUENCY} {CAP_FREQUENCY}\n"
                        f"let cg = -imag(i(Vsg))/(2*pi*{CAP_FREQUENCY})\necho \"cg_{index} = $&cg\""
                        for index, vsg in enumerate(gates[::10]))
    text = corner.run("model_pass", f"""
Vs vs 0 {{vdd}}
Vsg vs g 0 ac 1
Vsd vs d {vsd_op:.6f}
Xp vs g d ldo_pass
{CONTROL.format(f"dc Vsg 0 {gates[-1]:.6f} {PASS_VSG_STEP} Vsd 0 {drains[-1]:.6f} "
                f"{PASS_VSD_STEP}" + chr(10)
                + "wrdata pass_dc.txt i(Vsd)" + chr(10) + ac_runs)}""")
    current = -corner.table("pass_dc.txt")["i(vsd)"]
    if len(current) != len(gates) * len(drains):
        raise CharacteriseError(f"pass-device sweep has {len(current)} points, not {len(drains)} by {len(gates)}")
    coarse = gates[::10]
    cg = np.array([corner.echoed(text, f"cg_{index}") for index in range(len(coarse))])
    return gates, drains, current.reshape(len(drains), len(gates)), np.interp(gates, coarse, cg)


def divider(corner):
    text = corner.run("model_divider", f"""
Vo vo 0 1.2
Vin vin 0 {{vdd}}
Xd vo fb 0 vin 0 0 0 0 ldo_divider
{CONTROL.format('''op
let ratio = v(fb)/1.2
let total = -1.2/i(Vo)
echo "ratio = $&ratio"
echo "total = $&total"''')}""")
    ratio, total = corner.echoed(text, "ratio"), corner.echoed(text, "total")

    # tap held, each end driven in turn
    text = corner.run("model_divider_ac", f"""
Vo vo 0 1.2
Vf fb 0 {1.2 * ratio:.6f}
Vin vin 0 {{vdd}}
Xd vo fb 0 vin 0 0 0 0 ldo_divider
{CONTROL.format(f'''op
alter @Vo[acmag] = 1
ac lin 1 {CAP_FREQUENCY} {CAP_FREQUENCY}
let cb = imag(i(Vf))/(2*pi*{CAP_FREQUENCY})
echo "cb = $&cb"
alter @Vo[acmag] = 0
alter @Vf[acmag] = 1
ac lin 1 {CAP_FREQUENCY} {CAP_FREQUENCY}
let cf = -imag(i(Vf))/(2*pi*{CAP_FREQUENCY})
echo "cf = $&cf"''')}""")
    bypass = corner.echoed(text, "cb")
    return {"r_upper": total * (1 - ratio), "r_lower": total * ratio, "c_bypass": bypass,
            "c_tap": corner.echoed(text, "cf") - bypass}


def output_capacitor(corner):
    text = corner.run("model_cout", f"""
Vc c 0 1.2 ac 1
Xc c 0 ldo_cout
{CONTROL.format(f'''op
ac lin 1 {CAP_FREQUENCY} {CAP_FREQUENCY}
let cout = -imag(i(Vc))/(2*pi*{CAP_FREQUENCY})
echo "cout = $&cout"''')}""")
    return corner.echoed(text, "cout")


# WIRING BETWEEN THE BLOCKS
# Every block is drawn and its extraction carries its own wiring, so the leaves meet with none
# between them here. A chip's top-level simulation can set its own.
WIRING = {"r_source": 0.0, "r_drain": 0.0, "r_cap": 0.0, "c_wire": 0.0, "c_gate_wire": 0.0}


# SOFT-START

def passing(time, signal, k, level):
    """Instant at which the signal passes level between samples k and k + 1."""
    return float(time[k] + (level - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k]))


def rise_edges(time, signal, final):
    """Instants at which a signal rising from 0 to final passes 10% and 90% of final. The 10% instant
    is its last rise through 10% before it first reaches 90%, so that a bump ahead of the ramp does
    not count."""
    try:
        measure.rising("rise time", time)
    except measure.MeasureError as error:
        raise CharacteriseError(str(error)) from None
    if not final > 0:
        raise CharacteriseError(f"a rise to a final value of {final:.4g} V has no 10 and 90% points")
    low, high = 0.1 * final, 0.9 * final
    above = np.nonzero(signal >= high)[0]
    if len(above) == 0:
        raise CharacteriseError(f"the signal never reaches 90% of {final:.4g} V")
    top = above[0]
    below = np.nonzero(signal[:top] < low)[0]
    if top == 0 or len(below) == 0:
        raise CharacteriseError(f"the signal starts above 10% of {final:.4g} V")
    return passing(time, signal, below[-1], low), passing(time, signal, top - 1, high)


def rise_time(time, signal, final):
    first, second = rise_edges(time, signal, final)
    return second - first


def last_rise(time, signal, level, before):
    """Last instant before the given one at which the signal rises through level."""
    rises = np.nonzero((signal[:-1] < level) & (signal[1:] >= level) & (time[1:] <= before))[0]
    if len(rises) == 0:
        raise CharacteriseError(f"the signal never rises through {level:.4g} V before {before * 1e6:.4g} us")
    return passing(time, signal, rises[-1], level)


def last_fall(time, signal, level):
    falls = np.nonzero((signal[:-1] >= level) & (signal[1:] < level))[0]
    if len(falls) == 0:
        raise CharacteriseError(f"the signal never falls through {level:.4g} V")
    return passing(time, signal, falls[-1], level)


def soft_start_deck(supply, control):
    # fb follows vrs, as in a regulating loop, and the gate sits where light load puts it
    return f"""
Vsup src 0 PWL({supply})
Rsup src vin 0.1
Vref refsrc 0 {VREF}
Rref refsrc vref 10k
X1 vin 0 vref fb gate dropout ldo_core
Efb fb 0 x1.vrs 0 1
Vgate vin gate 0.6
{CONTROL.format(control)}"""


def release(time, vin, vrs, ramp):
    """VIN at which the ramp capacitor is let go, the hold-off from there to the start of the vrs
    ramp (its 10 to 90% line taken back to zero), and the ramp's rate."""
    final = measure.final_value(time, vrs, time[-1])
    if final < 0.9 * VREF:
        raise CharacteriseError(f"vrs ends at {final:.4g} V, short of the {VREF} V reference")
    first, second = rise_edges(time, vrs, final)
    rate = 0.8 * final / (second - first)
    released = last_rise(time, ramp, RELEASE_LEVEL, first)
    holdoff = first - 0.1 * final / rate - released
    if holdoff < 0:
        raise CharacteriseError(f"vrs starts {-holdoff * 1e6:.3g} us before the ramp capacitor is let go")
    return {"release_vin": float(np.interp(released, time, vin)), "holdoff": holdoff, "ramp_rate": rate}


def undervoltage(time, vin, vrs, fall_start):
    """VIN at which vrs drops through half its value as the supply falls."""
    before = measure.final_value(time, vrs, fall_start)
    if before < 0.9 * VREF:
        raise CharacteriseError(f"vrs is {before:.4g} V before the supply falls, short of the {VREF} V reference")
    return float(np.interp(last_fall(time, vrs, before / 2), time, vin))


def soft_start(corner):
    """The core alone on the power-up bench's supply ramp, then on a slow fall of the supply."""
    ramp = corner.inner("x1", "r", "xsoft")
    corner.run("model_soft_start", soft_start_deck(
        f"0 0 {measure.RAMP_TIME} {{vdd}}",
        f"tran {SOFT_START_STEP} {SOFT_START_STOP}\nlet vrs = v(x1.vrs)\nlet ramp = v({ramp})\n"
        "wrdata soft_start.txt v(vin) vrs ramp"))
    table = corner.table("soft_start.txt")
    figures = release(table["time"], table["v(vin)"], table["vrs"], table["ramp"])

    fall_end = SOFT_START_STOP + (corner.vdd - UNDERVOLTAGE_FLOOR) / UNDERVOLTAGE_SLOPE
    corner.run("model_undervoltage", soft_start_deck(
        f"0 0 {measure.RAMP_TIME} {{vdd}} {SOFT_START_STOP} {{vdd}} {fall_end:.6g} {UNDERVOLTAGE_FLOOR}",
        f"tran {UNDERVOLTAGE_STEP} {fall_end:.6g}\nlet vrs = v(x1.vrs)\nwrdata undervoltage.txt v(vin) vrs"))
    table = corner.table("undervoltage.txt")
    figures["undervoltage_vin"] = undervoltage(table["time"], table["v(vin)"], table["vrs"], SOFT_START_STOP)
    return figures


# FITS

def crossing(error, rising):
    above = np.nonzero(rising >= 0)[0]
    if len(above) == 0 or above[0] == 0:
        raise CharacteriseError("a transconductor's current never crosses mid-swing inside the sweep")
    k = above[0]
    return float(error[k - 1] + (error[k] - error[k - 1]) * (0 - rising[k - 1]) / (rising[k] - rising[k - 1]))


def transconductor(error, current):
    """Tail, transconductance and input offset of a pair's output current against fb - vref, read as
    middle + tail tanh(gm (error - offset) / tail). gm is the slope where the current crosses its
    mid-swing. The middle, tail and offset are then fitted to the whole curve by least squares."""
    top, bottom = float(np.max(current)), float(np.min(current))
    if top <= bottom:
        raise CharacteriseError("a transconductor's current does not move with fb")
    sign = 1.0 if current[-1] > current[0] else -1.0
    middle, tail = (top + bottom) / 2, (top - bottom) / 2
    offset = crossing(error, sign * (current - middle))
    near = np.abs(error - offset) <= 4 * ERROR_STEP
    gm = abs(float(np.polyfit(error[near], current[near], 1)[0]))

    # Gauss-Newton on middle, tail and offset, a fixed number of steps
    for _ in range(FIT_ROUNDS):
        u = gm * (error - offset) / tail
        t = np.tanh(u)
        slope = 1 - t ** 2
        residual = current - middle - sign * tail * t
        jacobian = np.column_stack([np.ones_like(error), sign * (t - u * slope), -sign * gm * slope])
        step = np.linalg.lstsq(jacobian, residual, rcond=None)[0]
        middle, tail, offset = middle + step[0], max(tail + step[1], 0.5 * tail), offset + step[2]

    span = (error[-1] - error[0]) / 2
    if abs(offset - (error[-1] + error[0]) / 2) > span - 4 * ERROR_STEP:
        raise CharacteriseError(f"a transconductor's offset of {offset * 1e3:.1f} mV lies at the edge of the sweep")
    misfit = float(np.sqrt(np.mean((current - middle - sign * tail * np.tanh(gm * (error - offset) / tail)) ** 2)))
    if misfit > TANH_MISFIT * tail:
        raise CharacteriseError(f"a transconductor's current is not a tanh ({misfit / tail:.0%} of its tail off)")
    return {"tail": tail, "gm": sign * gm, "offset": offset, "middle": middle, "misfit": misfit / tail}


def halves_lags(frequency, response, limits=LAG_BAND):
    """Poles of two equal halves, each behind one pole, fitted to a transadmittance over a band."""
    band = (frequency >= limits[0]) & (frequency <= limits[1])
    if band.sum() < 5:
        raise CharacteriseError("too few points in the lag fit band")
    low = response[np.argmin(frequency)]
    shape = response[band] / low
    s = 1j * frequency[band]
    grid = np.logspace(math.log10(limits[0]), 10, 161)
    best = None
    for fa in grid:
        first = 0.5 / (1 + s / fa)
        for fb in grid[grid >= fa]:
            misfit = float(np.sum(np.abs(first + 0.5 / (1 + s / fb) - shape) ** 2))
            if best is None or misfit < best[0]:
                best = (misfit, fa, fb)
    return best[1], best[2]


def capacitance(frequency, current):
    index = int(np.argmin(np.abs(frequency - CAP_FREQUENCY)))
    return float(np.imag(current[index]) / (2 * math.pi * frequency[index]))


# PARAMETER FILE

def curve(axis, values):
    axis = np.asarray(axis, dtype=float)
    steps = np.diff(axis)
    if len(axis) < 2 or not np.allclose(steps, steps[0], rtol=1e-6, atol=1e-12):
        raise CharacteriseError("a curve needs a uniform rising axis")
    return float(axis[0]), float(steps[0]), np.asarray(values, dtype=float)


def parameters(corner):
    op = operating_point(corner)
    curves = core_curves(corner, op)
    ac = core_ac(corner, op)
    vdd = corner.vdd
    error_op = op["fb"] - VREF

    # transconductors
    sweep = curves["error"]
    error = sweep["v-sweep"] - VREF
    stage1 = transconductor(error, sweep["i(vn1)"])
    ff2 = transconductor(error, sweep["i(vn2)"])
    ff3 = transconductor(error, sweep["i(vg)"])

    def tanh_part(fit, sign, at):
        return sign * fit["tail"] * math.tanh(abs(fit["gm"]) * (at - fit["offset"]) / fit["tail"])

    # node loads, with each pair's share at the working point taken out
    n1_sweep, n2_sweep, gate_sweep = curves["n1"], curves["n2"], curves["gate"]
    n1_load = curve(n1_sweep["v-sweep"], n1_sweep["i(vn1)"] - tanh_part(stage1, 1, error_op))
    stage2_current = n1_sweep["i(vn2)"] - np.interp(op["n1"], n1_sweep["v-sweep"], n1_sweep["i(vn2)"])
    stage2 = curve(n1_sweep["v-sweep"], stage2_current)
    n2_load = curve(n2_sweep["v-sweep"], n2_sweep["i(vn2)"] - tanh_part(ff2, -1, error_op))
    # integrator clamp: what it takes from n1 as n2 falls, against the working point
    clamp = curve(n2_sweep["v-sweep"], n2_sweep["i(vn1)"] - np.interp(op["n2"], n2_sweep["v-sweep"],
                                                                      n2_sweep["i(vn1)"]))
    # stage 3 sink over n2 and gate, against n2 = 0 at each gate voltage
    n2_axis, gate_axis = n2_sweep["v-sweep"], axis_to(vdd, GATE_STEP)
    sink = curves["stage3"]["i(vg)"]
    if len(sink) != len(n2_axis) * len(gate_axis):
        raise CharacteriseError(f"stage 3 sweep has {len(sink)} points, not {len(gate_axis)} by {len(n2_axis)}")
    sink = sink.reshape(len(gate_axis), len(n2_axis))
    vsg = vdd - gate_sweep["v-sweep"][::-1]
    pull_up = curve(vsg, gate_sweep["i(vg)"][::-1] - tanh_part(ff3, 1, error_op))

    # capacitances and lags
    frequency = np.real(ac["fb"]["frequency"])
    c_n1 = -capacitance(frequency, ac["n1"]["i(vn1)"])
    c_n2 = -capacitance(frequency, ac["n2"]["i(vn2)"])
    c_gate_core = -capacitance(frequency, ac["g"]["i(vg)"])
    c_fb_core = -capacitance(frequency, ac["fb"]["i(vfb)"])
    stage1_lags = halves_lags(frequency, ac["fb"]["i(vn1)"], STAGE1_LAG_BAND)
    ff2_lags = halves_lags(frequency, ac["fb"]["i(vn2)"])
    ff3_lags = halves_lags(frequency, ac["fb"]["i(vg)"])

    gates, drains, pass_table, pass_cg = pass_device(corner, op)

    scalars = {
        "format": FORMAT,
        "it1": stage1["tail"], "gm1": stage1["gm"], "vos1": stage1["offset"], "c1": c_n1,
        "p1a": stage1_lags[0], "p1b": stage1_lags[1],
        "it2": ff2["tail"], "gmf2": -ff2["gm"], "vos2": ff2["offset"], "c2": c_n2,
        "pf2a": ff2_lags[0], "pf2b": ff2_lags[1],
        "it3": ff3["tail"], "gmf3": ff3["gm"], "vos3": ff3["offset"],
        "pf3a": ff3_lags[0], "pf3b": ff3_lags[1],
        "i3max": stage3_ceiling(corner, op),
        "cg_core": c_gate_core, "c_fb_core": c_fb_core,
        "c_ref": -capacitance(frequency, ac["ref"]["i(vref)"]), "c_fb_ref": capacitance(frequency, ac["fb"]["i(vref)"]),
        "cout": output_capacitor(corner),
        "n1_op": op["n1"], "n2_op": op["n2"], "gate_op": op["gate"], "fb_op": op["fb"], "vout_op": op["vout"],
    }
    scalars.update(divider(corner))
    scalars.update(WIRING)
    scalars.update(soft_start(corner))
    tables = {"n1_load": n1_load, "stage2": stage2, "n2_load": n2_load, "pull_up": pull_up,
              "pass_cg": curve(gates, pass_cg), "clamp": clamp}
    grids = {"pass": (("vsg", gates), ("vsd", drains), pass_table),
             "stage3": (("n2", n2_axis), ("gate", gate_axis), sink[:, :1] - sink)}
    return scalars, tables, grids


def write_parameters(path, corner, scalars, tables, grids):
    with open(path, "w") as handle:
        handle.write(f"# gatefeed_ldo model parameters at {corner.name}, {corner.vdd} V, {corner.temp} C\n")
        handle.write("# written by model/characterise.py from block simulations (the model bench, or make model-params)\n")
        handle.write("# SI units; curves on uniform axes, two-way tables with their first axis fastest\n")
        for key, value in scalars.items():
            handle.write(f"{key} {value:.9g}\n")
        for name, (start, step, values) in tables.items():
            handle.write(f"{name}_start {start:.9g}\n{name}_step {step:.9g}\n{name}_count {len(values)}\n")
            handle.writelines(f"{name} {value:.9g}\n" for value in values)
        for name, (first, second, table) in grids.items():
            for axis_name, axis in (first, second):
                start, step, _ = curve(axis, axis)
                handle.write(f"{name}_{axis_name}_start {start:.9g}\n{name}_{axis_name}_step {step:.9g}\n"
                             f"{name}_{axis_name}_count {len(axis)}\n")
            if table.shape != (len(second[1]), len(first[1])):
                raise CharacteriseError(f"table {name} is {table.shape}, not {len(second[1])} by {len(first[1])}")
            handle.writelines(f"{name} {value:.9g}\n" for value in table.ravel())


# MODEL AGAINST TRANSISTORS

def run_model(corner, testbench, name, params):
    """The model in one of its testbenches under Icarus, and the table that the testbench writes."""
    binary = os.path.join(corner.directory, f"{name}.vvp")
    sources = [os.path.join(ROOT, "model", source) for source in ("ldo.sv", testbench)]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", binary] + sources, capture_output=True, text=True)
    if compiled.returncode:
        raise CharacteriseError(f"iverilog failed: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", binary, f"+ldo_params={params}", f"+vdd={corner.vdd}", f"+out={name}.txt"],
                         cwd=corner.directory, capture_output=True, text=True)
    with open(os.path.join(corner.directory, f"{name}.log"), "w") as handle:
        handle.write(ran.stdout + ran.stderr)
    if ran.returncode or "FATAL" in ran.stdout + ran.stderr:
        raise CharacteriseError(f"the model's run {name} failed: {(ran.stdout + ran.stderr).strip()[-300:]}")
    return corner.table(f"{name}.txt")


def run_bench(corner, bench, name):
    """A bench's own deck, on the netlist of this corner."""
    with open(os.path.join(ROOT, "benches", f"{bench}.sp")) as handle:
        lines = handle.read().splitlines()
    body = []
    for line in lines[1:]:
        if line.lower().startswith((".include", ".end")) and not line.lower().startswith(".endc"):
            continue
        body.append(line)
        if line.lower().startswith(".control"):
            body.append("set num_threads=1")
    corner.run(name, f".include {ROOT}/cells/ldo.spice\n" + "\n".join(body))
    return corner.table(f"{bench}.txt")


# LOAD STEPS

def model_step(corner, params):
    table = run_model(corner, "ldo_step_tb.sv", "model_step", params)
    return table["time"], table["vout"]


def transistor_step(corner):
    table = run_bench(corner, "loadstep", "model_transistor_step")
    return table["time"], table["v(vout)"]


def undershoot(time, vout):
    try:
        measure.rising("load step", time)
        return measure.peak_figures(time, vout)[0]
    except measure.MeasureError as error:
        raise CharacteriseError(str(error)) from None


# POWER-UP

def model_powerup(corner, params):
    table = run_model(corner, "ldo_powerup_tb.sv", "model_powerup", params)
    return table["time"], table["vin"], table["vout"]


def transistor_powerup(corner):
    table = run_bench(corner, "powerup", "model_transistor_powerup")
    return table["time"], table["v(src)"], table["v(vout)"]


def powerup(time, supply, vout, vdd):
    """Highest VOUT and the 10 to 90% rise time of VOUT from 0 to its final value, after a check that
    the supply is the power-up bench's ramp."""
    try:
        measure.rising("power-up", time)
        for instant, level in ((measure.RAMP_TIME / 2, vdd / 2), (time[-1], vdd)):
            if abs(measure.value_at(time, supply, instant) - level) > 1e-3:
                raise CharacteriseError(f"the supply is not the 0 to {vdd} V ramp in {measure.RAMP_TIME * 1e6:.3g} us")
        final = measure.final_value(time, vout, time[-1])
        return measure.highest(time, vout, time[0], time[-1]), rise_time(time, vout, final)
    except measure.MeasureError as error:
        raise CharacteriseError(str(error)) from None


def error_pct(model, transistors):
    return 100 * abs(model - transistors) / transistors


def step_figures(corner, params):
    model = undershoot(*model_step(corner, params))
    transistors = undershoot(*transistor_step(corner))
    return [("undershoot_mv", model), ("transistor_undershoot_mv", transistors),
            ("undershoot_error_pct", error_pct(model, transistors))]


def powerup_figures(corner, params):
    model_peak, model_ramp = powerup(*model_powerup(corner, params), corner.vdd)
    transistor_peak, transistor_ramp = powerup(*transistor_powerup(corner), corner.vdd)
    return [("powerup_peak_v", model_peak), ("transistor_powerup_peak_v", transistor_peak),
            ("powerup_peak_error_pct", error_pct(model_peak, transistor_peak)),
            ("ramp_us", model_ramp * 1e6), ("transistor_ramp_us", transistor_ramp * 1e6),
            ("ramp_error_pct", error_pct(model_ramp, transistor_ramp))]


# The load step and the power-up are separate benches, because the power-up rows hold at typical
# only and the model's power-up run takes about as long as all the block simulations.
COMPARISONS = {"step": step_figures, "powerup": powerup_figures}


def main(argv):
    if len(argv) != 2 or argv[1] not in COMPARISONS:
        print(f"usage: characterise.py {{{'|'.join(COMPARISONS)}}}", file=sys.stderr)
        return 2
    try:
        corner = Corner(os.environ)
        scalars, tables, grids = parameters(corner)
        params = os.path.join(corner.directory, "ldo_params.txt")
        write_parameters(params, corner, scalars, tables, grids)
        figures = COMPARISONS[argv[1]](corner, params)
    except (CharacteriseError, measure.MeasureError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
