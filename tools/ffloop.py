import bisect
import dataclasses
import math

import numpy as np

BETA = 0.5
VOUT = 1.2
COUT = 300e-12
DIVIDER_CURRENT = 10e-6
SOURCE_LINE = 0.6  # ohm, supply and source line between the supply and the pass array
DRAIN_LINE = 0.1  # ohm, pass drain to VOUT
SUPPLY_LINE = SOURCE_LINE + DRAIN_LINE
FREQUENCIES = np.logspace(-1, 10, 2201)


class LoopError(Exception):
    pass


# AMPLIFIER

def mirror_section(freq, pole, share=1.0):
    """A current path of which share passes a mirror pole and the rest goes straight through."""
    s = 1j * np.asarray(freq, dtype=float)
    if not pole:
        return np.ones_like(s)
    if pole < 0 or not 0 <= share <= 1:
        raise LoopError(f"mirror pole {pole} or share {share} out of range")
    return (1 - share) + share / (1 + s / pole)


def amplifier(freq, main_gains, feed_gains, poles, feed_poles=None, feed_shapes=None):
    """Main path of n single-pole stages plus feed-forward stages 2..n, each sharing the pole of the
    node it drives (gm/ID search paper, Section II). feed_poles adds one extra pole to a feed-forward
    path alone, for example a current mirror on its way to the output node, and feed_shapes any
    further response of its own."""
    stages = len(main_gains)
    if len(poles) != stages or len(feed_gains) != stages - 1:
        raise LoopError(f"{stages} main gains need {stages} poles and {stages - 1} feed-forward gains")
    if min(poles) <= 0:
        raise LoopError("poles must be positive frequencies")
    s = 1j * np.asarray(freq, dtype=float)
    sections = [1 / (1 + s / pole) for pole in poles]
    total = np.prod(main_gains) * np.prod(sections, axis=0)
    for index, gain in enumerate(feed_gains):
        entry = index + 1
        path = gain * np.prod(main_gains[entry + 1:]) * np.prod(sections[entry:], axis=0)
        if feed_poles and feed_poles[index]:
            path = path / (1 + s / feed_poles[index])
        if feed_shapes and feed_shapes[index] is not None:
            path = path * feed_shapes[index]
        total = total + path
    return total


def dc_gain(main_gains, feed_gains):
    total = float(np.prod(main_gains))
    for index, gain in enumerate(feed_gains):
        total += gain * float(np.prod(main_gains[index + 2:]))
    return total


def numerator_zeros(main_gains, feed_gains, poles):
    """Zeros of the multipath amplifier in Hz; a left-half-plane zero has a negative real part."""
    polynomial = np.polynomial.polynomial
    factors = [np.array([1.0, 1.0 / pole]) for pole in poles]
    numerator = np.array([float(np.prod(main_gains))])
    for index, gain in enumerate(feed_gains):
        entry = index + 1
        term = np.array([gain * float(np.prod(main_gains[entry + 1:]))])
        for factor in factors[:entry]:
            term = polynomial.polymul(term, factor)
        numerator = polynomial.polyadd(numerator, term)
    return np.sort_complex(polynomial.polyroots(numerator))


def lag_zero(p1, a0, af3):
    return p1 * a0 / af3


def handover_zero(p1, main_gains, feed_gains):
    """Where the main path hands its gain to both feed-forward paths, with p2 and p3 taken far above."""
    a1, a2, a3 = main_gains
    af2, af3 = feed_gains
    return p1 * a1 * a2 * a3 / (af2 * a3 + af3)


def diode_lag_zero(gbw1, gm2, mirror_ratio, fold_ratio, gmf3, gmf2):
    """Lag zero with n2 diode-loaded and mirrored K times into the gate: GBW1 gm2 K / (B gmf3 + K gmf2)."""
    return gbw1 * gm2 * mirror_ratio / (fold_ratio * gmf3 + mirror_ratio * gmf2)


def gate_pole_bound(beta, ratio, gmf3, gmp, cout, cg):
    """Highest crossover that keeps the gate pole at twice crossover, with the loop near crossover
    taken as beta Af3 gmp / (s Cout) and Af3 = B gmf3 R3."""
    return math.sqrt(beta * ratio * gmf3 * gmp / (8 * math.pi ** 2 * cout * cg))


# FEEDBACK FACTOR

def divider_feedback(upper, lower, bypass, tap):
    """DC feedback factor, zero and pole in Hz of a resistive divider with a capacitor across the
    upper leg and the tap capacitance to ground."""
    beta = lower / (upper + lower)
    zero = 1 / (2 * math.pi * upper * bypass) if bypass > 0 else 0.0
    pole = 1 / (2 * math.pi * upper * lower / (upper + lower) * (bypass + tap)) if bypass + tap > 0 else 0.0
    return beta, zero, pole


def divider_section(freq, zero, pole):
    s = 1j * np.asarray(freq, dtype=float)
    section = np.ones_like(s)
    if zero:
        section = section * (1 + s / zero)
    if pole:
        section = section / (1 + s / pole)
    return section


@dataclasses.dataclass
class Loop:
    main_gains: tuple  # A1, A2, A3
    feed_gains: tuple  # Af2, Af3
    poles: tuple  # p1, p2, p3 in Hz
    gmp_ro: float
    po: float
    beta: float = BETA
    mirror_pole: float = 0.0  # extra pole on the ff3 path, 0 for none
    mirror_share: float = 1.0  # share of the ff3 current that passes the mirror pole
    divider_zero: float = 0.0
    divider_pole: float = 0.0

    def gain(self, freq=FREQUENCIES):
        s = 1j * np.asarray(freq, dtype=float)
        ff3_shape = mirror_section(freq, self.mirror_pole, self.mirror_share)
        core = amplifier(freq, self.main_gains, self.feed_gains, self.poles, feed_shapes=[None, ff3_shape])
        feedback = self.beta * divider_section(freq, self.divider_zero, self.divider_pole)
        return feedback * core * self.gmp_ro / (1 + s / self.po)

    @property
    def a0(self):
        return float(np.prod(self.main_gains))

    @property
    def lag_zero(self):
        return handover_zero(self.poles[0], self.main_gains, self.feed_gains)


# SMALL-SIGNAL NETWORK

class Network:
    """Nodal small-signal network, Y = G + sC. Nodes are named; AC grounds map to None. One node is
    the driven input, held at 1 V."""

    def __init__(self, grounds, source):
        self.grounds = set(grounds)
        self.source = source
        self.names = [source]
        self.entries = []  # (row, column, conductance, capacitance)

    def index(self, name):
        if name in self.grounds:
            return None
        if name not in self.names:
            self.names.append(name)
        return self.names.index(name)

    def _stamp(self, row, column, conductance, capacitance):
        if row is not None and column is not None:
            self.entries.append((row, column, conductance, capacitance))

    def admittance(self, a, b, conductance=0.0, capacitance=0.0):
        a, b = self.index(a), self.index(b)
        self._stamp(a, a, conductance, capacitance)
        self._stamp(b, b, conductance, capacitance)
        self._stamp(a, b, -conductance, -capacitance)
        self._stamp(b, a, -conductance, -capacitance)

    def transconductance(self, out_from, out_to, control_plus, control_minus, gm, transcap=0.0):
        """(gm - s transcap) (v+ - v-) flows from out_from to out_to."""
        rows = (self.index(out_from), self.index(out_to))
        columns = (self.index(control_plus), self.index(control_minus))
        for row, row_sign in zip(rows, (1, -1)):
            for column, column_sign in zip(columns, (1, -1)):
                self._stamp(row, column, row_sign * column_sign * gm, -row_sign * column_sign * transcap)

    def mos(self, drain, gate, source, gm, gds, cgs, cgd, cdb, cm=0.0, body=None, gmb=0.0, csb=0.0):
        """A MOS device of either polarity, with its body on its source unless a body node is given."""
        self.transconductance(drain, source, gate, source, gm, cm)
        self.admittance(drain, source, gds)
        self.admittance(gate, source, capacitance=cgs)
        self.admittance(gate, drain, capacitance=cgd)
        if body is None or body == source:
            self.admittance(drain, source, capacitance=cdb)
            return
        self.transconductance(drain, source, body, source, gmb)
        self.admittance(drain, body, capacitance=cdb)
        self.admittance(source, body, capacitance=csb)

    def matrices(self):
        size = len(self.names)
        conductance = np.zeros((size, size))
        capacitance = np.zeros((size, size))
        for row, column, g, c in self.entries:
            conductance[row, column] += g
            capacitance[row, column] += c
        return conductance, capacitance

    def response(self, freq):
        """Every node voltage for 1 V at the source, one row a frequency with the source first, and
        the admittance the source drives."""
        freq = np.asarray(freq, dtype=float)
        conductance, capacitance = self.matrices()
        matrix = conductance + 2j * math.pi * freq[:, None, None] * capacitance
        unknown = matrix[:, 1:, 1:]
        if np.any(np.all(unknown == 0, axis=2)):
            raise LoopError("a node of the network has no admittance")
        solved = np.linalg.solve(unknown, -matrix[:, 1:, :1])[..., 0]
        voltages = np.concatenate([np.ones((len(freq), 1)), solved], axis=1)
        return voltages, np.einsum("fj,fj->f", matrix[:, 0, :], voltages)

    def voltage(self, freq, node):
        if node not in self.names:
            raise LoopError(f"no node {node} in the network")
        return self.response(freq)[0][:, self.names.index(node)]


def divider_loaded(freq, upper, lower, bypass, load):
    """Feedback factor of the divider with its bypass, its tap loaded by an admittance."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    top = 1 / upper + s * bypass
    return top / (top + 1 / lower + load)


@dataclasses.dataclass
class NetworkLoop:
    """Loop gain of an amplifier network from fb to VOUT, closed through the divider, whose tap
    carries the amplifier's own input admittance."""
    network: Network
    output: str
    upper: float
    lower: float
    bypass: float

    def gain(self, freq=FREQUENCIES):
        voltages, load = self.network.response(freq)
        output = voltages[:, self.network.names.index(self.output)]
        return -divider_loaded(freq, self.upper, self.lower, self.bypass, load) * output


# MARGINS

def phase_degrees(freq, response):
    """Unwrapped loop phase, 0 degrees at DC for a loop with positive DC gain."""
    response = np.asarray(response)
    if len(freq) != len(response) or len(freq) < 3:
        raise LoopError("frequency and response arrays differ in length or are too short")
    if not np.all(np.isfinite(response)) or not np.all(np.diff(freq) > 0):
        raise LoopError("response not finite or frequencies not increasing")
    phase = np.degrees(np.unwrap(np.angle(response)))
    phase -= 360 * round(phase[0] / 360)
    if abs(phase[0]) > 30:
        raise LoopError(f"phase {phase[0]:.1f} deg at the lowest frequency: negative DC gain, or a sweep that "
                        "starts above the dominant pole")
    return phase


def crossings(freq, response):
    level = np.log(np.abs(np.asarray(response)))
    if level[0] <= 0:
        raise LoopError("loop gain below unity at the lowest frequency")
    if level[-1] >= 0:
        raise LoopError("loop gain still above unity at the highest frequency")
    phase = phase_degrees(freq, response)
    logf = np.log(freq)
    found = []
    above = level > 0
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        weight = level[index] / (level[index] - level[index + 1])
        frequency = math.exp(logf[index] + weight * (logf[index + 1] - logf[index]))
        found.append((frequency, phase[index] + weight * (phase[index + 1] - phase[index])))
    return found


def margins(freq, response):
    """Worst phase margin over every unity crossing, lowest phase below the first crossing, and the
    first crossing frequency."""
    found = crossings(freq, response)
    first, phase_at_first = found[0]
    phase = phase_degrees(freq, response)
    below = phase[np.asarray(freq) < first]
    lowest = float(min(below.min(), phase_at_first)) if len(below) else phase_at_first
    return min(180 + phase for _, phase in found), lowest, first


def phase_margin(freq, response):
    return margins(freq, response)[0]


def min_phase_below_crossover(freq, response):
    return margins(freq, response)[1]


def crossover(freq, response):
    return margins(freq, response)[2]


def gain_at(loop, frequency):
    return float(np.abs(loop.gain(np.array([frequency])))[0])


# PASS DEVICE AND OUTPUT NODE

@dataclasses.dataclass
class PassPoint:
    current: float
    vsg: float
    vsd: float
    gmp: float
    gds: float
    cgg: float
    cgd: float
    cdd: float
    gate: float  # gate voltage, below vin by VSG and the source line drop


def pass_point(table, fingers, current, vin, divider_current=DIVIDER_CURRENT):
    total = current + divider_current
    vsd = vin - VOUT - SUPPLY_LINE * total
    vsg = table.gate_for_current(total / fingers, vsd)
    finger = table.finger(vsg, vsd)
    return PassPoint(total, vsg, vsd, fingers * finger["gm"], fingers * finger["gds"], fingers * finger["cgg"],
                     fingers * finger["cgd"], fingers * finger["cdd"], vin - SOURCE_LINE * total - vsg)


def output_node(point, iload, cout, divider_current=DIVIDER_CURRENT):
    """gmp Ro and the output pole with the load as a resistor of VOUT / iload."""
    conductance = point.gds + iload / VOUT + divider_current / VOUT
    return point.gmp / conductance, conductance / (2 * math.pi * cout)


# BEHAVIOURAL LOAD STEP

STEP_LOW = 0.1e-3
STEP_HIGH = 5e-3
STEP_EDGE = 100e-9
# Edges 5 us apart and 5 us to the end, as in the loadstep bench, so that the level before each
# edge is read after the same recovery time.
STEP_UP_AT = 0.2e-6
STEP_DOWN_AT = 5.2e-6
STEP_END = 10.2e-6
SETTLE_BAND = 12e-3
SETTLE_WINDOW = 0.5e-6
STEP_DT = 0.1e-9


@dataclasses.dataclass
class StepCircuit:
    """Large-signal regulator at one corner, in SI units. Each curve lies on the uniform axis named
    beside it."""
    vin: float
    cout: float
    esr: float  # in series with cout, where VOUT is read
    # divider with its bypass
    upper: float
    lower: float
    bypass: float
    tap: float
    # stage 1 into n1
    tail1: float
    gm1: float
    transcap1: float  # Cm of each stage 1 input device
    r1: float
    c1: float
    n1_quiescent: float
    n1_floor: float  # n1 window, as held by the floor and the clamp
    n1_ceiling: float
    # integrator clamp: the n2 diode's copy against a share, the shortfall mirrored out of n1
    clamp_share: float
    clamp_sense: float  # copy over the n2 diode
    clamp_gain: float  # n1 steal over the shortfall
    # n2, loaded by the diode, fed by stage 2 and ff2
    stage2_axis: np.ndarray  # n1 voltage
    stage2_drain: np.ndarray  # n2 voltage
    stage2_current: np.ndarray  # one row per stage2_drain
    n2_quiescent: float
    diode_axis: np.ndarray  # n2 voltage
    diode_current: np.ndarray
    c2: float
    n2_conductance: float  # output conductances on n2 beside the diode
    tail_ff2: float
    gmf2: float
    # stage 3, ff3 and the gate load
    stage3_axis: np.ndarray  # n2 voltage
    stage3_drain: np.ndarray  # gate voltage
    stage3_current: np.ndarray  # one row per stage3_drain
    tail_ff3: float
    ff3_range: float  # linear range of the ff3 pair at fb, tail over gmf3
    ratio: float  # folded mirror ratio B
    # poles in Hz on the way from fb to n1, n2 and gate, 0 for none
    reference_pole: float  # vref behind its source resistance, on every input pair
    input_mirror_pole: float  # half of stage 1
    ff2_mirror_pole: float  # half of ff2
    fold_pole: float  # the half of ff3 sunk from gate
    copy_pole: float  # the half of ff3 sourced into gate, NMOS copy
    mirror_pole: float  # and PMOS mirror
    gate_resistance: float
    fold_source: float  # quiescent currents of the fold's two output devices on gate
    fold_sink: float
    gate_axis: np.ndarray  # VSG
    source_share: np.ndarray  # output current of each fold device over its value at rest
    sink_share: np.ndarray
    replica_current: np.ndarray
    gate_capacitance: np.ndarray
    # pass array
    pass_vsd: np.ndarray
    pass_current: np.ndarray  # one row per pass_vsd, on gate_axis


@dataclasses.dataclass
class StepResult:
    undershoot_mv: float
    overshoot_mv: float
    settle_us: float  # the longer of the two, from edge start to the last exit from the band
    time: np.ndarray
    vout: np.ndarray


def settling_time(time, vout, start, stop):
    """Time from start to the last exit from the band around the mean of the last window before stop."""
    window = (time >= stop - SETTLE_WINDOW) & (time < stop)
    inside = (time >= start) & (time < stop)
    if not window.any() or not inside.any():
        raise LoopError("settling window is empty")
    final = vout[window].mean()
    outside = np.nonzero(inside & (np.abs(vout - final) > SETTLE_BAND))[0]
    if len(outside) == 0:
        return 0.0
    return float(time[outside[-1]] - start)


def load_current(time):
    rise = min(max((time - STEP_UP_AT) / STEP_EDGE, 0.0), 1.0)
    fall = min(max((time - STEP_DOWN_AT) / STEP_EDGE, 0.0), 1.0)
    return STEP_LOW + (STEP_HIGH - STEP_LOW) * (rise - fall)


class _Curve:
    """One curve on a uniform axis, interpolated linearly and held flat outside."""

    def __init__(self, axis, values):
        axis = np.asarray(axis, dtype=float)
        steps = np.diff(axis)
        if len(axis) < 2 or not np.allclose(steps, steps[0]) or len(values) != len(axis):
            raise LoopError("a behavioural curve needs a uniform axis of its own length")
        self.start, self.step, self.last = float(axis[0]), float(steps[0]), len(axis) - 1.000001
        self.values = [float(value) for value in values]

    def position(self, x):
        position = min(max((x - self.start) / self.step, 0.0), self.last)
        index = int(position)
        return index, position - index

    def at(self, where):
        index, fraction = where
        return self.values[index] + (self.values[index + 1] - self.values[index]) * fraction

    def __call__(self, x):
        return self.at(self.position(x))


class _Surface:
    """One curve per drain voltage on a shared uniform axis, interpolated linearly in both and held
    flat outside."""

    def __init__(self, axis, drains, rows):
        self.drains = [float(value) for value in drains]
        rows = np.asarray(rows, dtype=float)
        if (len(self.drains) < 2 or any(high <= low for low, high in zip(self.drains, self.drains[1:]))
                or rows.shape != (len(self.drains), len(axis))):
            raise LoopError("a behavioural surface needs rising drain voltages and one curve for each")
        self.curves = [_Curve(axis, row) for row in rows]

    def __call__(self, x, drain):
        drains = self.drains
        drain = min(max(drain, drains[0]), drains[-1])
        upper = min(max(bisect.bisect_left(drains, drain), 1), len(drains) - 1)
        weight = (drain - drains[upper - 1]) / (drains[upper] - drains[upper - 1])
        where = self.curves[0].position(x)
        low = self.curves[upper - 1].at(where)
        return low + (self.curves[upper].at(where) - low) * weight


class _Model:

    def __init__(self, circuit, initial_gate):
        self.circuit = circuit
        for field in dataclasses.fields(StepCircuit):
            value = getattr(circuit, field.name)
            if not isinstance(value, np.ndarray):
                setattr(self, field.name, float(value))
        self.stage2 = _Surface(circuit.stage2_axis, circuit.stage2_drain, circuit.stage2_current)
        self.diode = _Curve(circuit.diode_axis, circuit.diode_current)
        self.stage3 = _Surface(circuit.stage3_axis, circuit.stage3_drain, circuit.stage3_current)
        self.replica = _Curve(circuit.gate_axis, circuit.replica_current)
        self.source_share = _Curve(circuit.gate_axis, circuit.source_share)
        self.sink_share = _Curve(circuit.gate_axis, circuit.sink_share)
        self.gate_capacitance = _Curve(circuit.gate_axis, circuit.gate_capacitance)
        self.pass_device = _Surface(circuit.gate_axis, circuit.pass_vsd, circuit.pass_current)
        self.rates = [2 * math.pi * pole if pole else 0.0 for pole in
                      (self.reference_pole, self.input_mirror_pole, self.ff2_mirror_pole, self.fold_pole,
                       self.copy_pole, self.mirror_pole)]
        self.fb_quiescent = VOUT * self.lower / (self.upper + self.lower)
        if not 0 <= self.n1_floor < self.n1_quiescent < self.n1_ceiling <= self.vin:
            raise LoopError(f"n1 at {self.n1_quiescent:.3f} V lies outside its window "
                            f"{self.n1_floor:.3f} to {self.n1_ceiling:.3f} V")
        self.gate_quiescent = float(initial_gate)

        # The sources into n2 and gate are set so that the starting point is an equilibrium, which
        # folds the small offsets of the ff2 and ff3 mirrors into them.
        self.n2_source = self.stage2(self.n1_quiescent, self.n2_quiescent) + self.diode(self.n2_quiescent)
        vsg = self.vin - initial_gate
        self.gate_offset = (self.stage3(self.n2_quiescent, self.gate_quiescent) - vsg / self.gate_resistance
                            - self.replica(vsg) - self.fold(vsg, 0.0, 0.0))

    def fold(self, vsg, sunk, mirrored):
        """Net current of the fold into gate, each output device losing current as it leaves saturation."""
        return (self.source_share(vsg) * (self.fold_source + mirrored)
                - self.sink_share(vsg) * (self.fold_sink - sunk))

    @staticmethod
    def lag(target, value, rate):
        return (target - value) * rate if rate else 0.0

    def derivatives(self, state, load):
        n1, n2, gate, vout, fb, sensed, stage1_mirrored, ff2_mirrored, sunk, copied, mirrored = state
        reference, input_rate, ff2_rate, fold_rate, copy_rate, mirror_rate = self.rates
        vsg = self.vin - gate

        # output, with vout the capacitor voltage, and divider tap
        divider = (vout - fb) / self.upper
        # the source line drop takes the pass current off the device's VSG, solved by two substitutions
        supply = load + divider
        for _ in range(2):
            supply = self.pass_device(vsg - SOURCE_LINE * supply, self.vin - vout - SUPPLY_LINE * supply)
        d_vout = (supply - load - divider) / self.cout
        d_fb = (self.bypass * d_vout + divider - fb / self.lower) / (self.bypass + self.tap)

        # input pairs, behind the reference pole
        error = fb - self.fb_quiescent
        d_sensed = self.lag(error, sensed, reference)
        sensed, d_error = (sensed, d_sensed) if reference else (error, d_fb)

        # stage 1 and n1, half through the input mirror. The input devices' transcapacitance takes
        # Cm d(error)/dt off the output, a right-half-plane zero near 10 MHz for their long channels.
        stage1 = 0.5 * self.tail1 * math.tanh(self.gm1 * sensed / self.tail1)
        d_stage1 = self.lag(stage1, stage1_mirrored, input_rate)
        stage1_mirrored = stage1_mirrored if input_rate else stage1
        shortfall = max(self.clamp_share - self.clamp_sense * self.diode(n2), 0.0)
        d_n1 = (stage1 + stage1_mirrored - self.transcap1 * d_error - (n1 - self.n1_quiescent) / self.r1
                - self.clamp_gain * shortfall) / self.c1

        # n2, with half of ff2 through its mirror
        ff2 = 0.5 * self.tail_ff2 * math.tanh(self.gmf2 * sensed / self.tail_ff2)
        d_ff2 = self.lag(ff2, ff2_mirrored, ff2_rate)
        ff2_mirrored = ff2_mirrored if ff2_rate else ff2
        d_n2 = (self.n2_source - self.stage2(n1, n2) - self.diode(n2) - ff2 - ff2_mirrored
                - self.n2_conductance * (n2 - self.n2_quiescent)) / self.c2

        # gate, with half of ff3 through the sink mirror and half through the copy and the PMOS mirror
        half = 0.5 * self.ratio * self.tail_ff3 * math.tanh(sensed / self.ff3_range)
        d_sunk = self.lag(half, sunk, fold_rate)
        d_copied = self.lag(half, copied, copy_rate)
        sunk = sunk if fold_rate else half
        copied = copied if copy_rate else half
        d_mirrored = self.lag(copied, mirrored, mirror_rate)
        mirrored = mirrored if mirror_rate else copied
        where = self.replica.position(vsg)
        pull_up = vsg / self.gate_resistance + self.replica.at(where) + self.gate_offset
        d_gate = ((pull_up + self.fold(vsg, sunk, mirrored) - self.stage3(n2, gate))
                  / self.gate_capacitance.at(where))
        return (d_n1, d_n2, d_gate, d_vout, d_fb, d_sensed, d_stage1, d_ff2, d_sunk, d_copied, d_mirrored)

    def terminal(self, state, load):
        """VOUT at the load, ahead of the capacitor's series resistance."""
        return state[3] + self.esr * self.cout * self.derivatives(state, load)[3]

    def clamp(self, state):
        n1 = min(max(state[0], self.n1_floor), self.n1_ceiling)
        n2, gate = (min(max(value, 0.0), self.vin) for value in state[1:3])
        return (n1, n2, gate) + tuple(state[3:])


def load_step(circuit, initial_gate):
    """RK4 at a fixed 0.1 ns step through a 0.1 to 5 mA load step and back, 100 ns edges, from the
    operating point at 0.1 mA with the gate at initial_gate. n1 is held inside its window."""
    model = _Model(circuit, initial_gate)
    count = int(round(STEP_END / STEP_DT))
    state = (model.n1_quiescent, model.n2_quiescent, float(initial_gate), VOUT, model.fb_quiescent) + (0.0,) * 6
    stride = 10
    times, samples = [0.0], [VOUT]
    half = 0.5 * STEP_DT
    for step in range(count):
        time = step * STEP_DT
        load_now, load_half, load_next = (float(load_current(value)) for value in (time, time + half, time + STEP_DT))
        k1 = model.derivatives(state, load_now)
        k2 = model.derivatives(model.clamp([x + half * d for x, d in zip(state, k1)]), load_half)
        k3 = model.derivatives(model.clamp([x + half * d for x, d in zip(state, k2)]), load_half)
        k4 = model.derivatives(model.clamp([x + STEP_DT * d for x, d in zip(state, k3)]), load_next)
        state = model.clamp([x + STEP_DT / 6 * (a + 2 * b + 2 * c + d)
                             for x, a, b, c, d in zip(state, k1, k2, k3, k4)])
        if not all(math.isfinite(value) for value in state):
            raise LoopError(f"behavioural step diverged at {time * 1e9:.1f} ns")
        if (step + 1) % stride == 0:
            times.append(time + STEP_DT)
            samples.append(model.terminal(state, load_next))

    times, vout = np.array(times), np.array(samples)
    before_up = np.interp(STEP_UP_AT, times, vout)
    before_down = np.interp(STEP_DOWN_AT, times, vout)
    high = (times >= STEP_UP_AT) & (times < STEP_DOWN_AT)
    low = times >= STEP_DOWN_AT
    if not high.any() or not low.any():
        raise LoopError("behavioural step too short to see both edges")
    settle = max(settling_time(times, vout, STEP_UP_AT, STEP_DOWN_AT),
                 settling_time(times, vout, STEP_DOWN_AT, times[-1] + STEP_DT))
    return StepResult(1e3 * (before_up - vout[high].min()), 1e3 * (vout[low].max() - before_down), 1e6 * settle,
                      times, vout)
