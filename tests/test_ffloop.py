import dataclasses
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import ffloop  # noqa: E402

FREQUENCIES = np.logspace(-5, 4, 3601)


# CLOSED-FORM MULTIPATH AMPLIFIERS
# Stage gains and poles from Table V of "Systematic Design for Multistage Feed-forward Op-amp for
# High-Speed Continuous-Time Sigma-Delta ADCs", which takes each feed-forward gain equal to the main
# gain of its stage. Poles are normalised frequencies.

def test_two_stage_dc_gain_and_zero():
    # equation 2 with two stages: A1 A2 / ((1 + s/w1)(1 + s/w2)) + Af2 / (1 + s/w2)
    main, feed, poles = (10.0, 7.0), (7.0,), (0.03, 0.14)
    assert ffloop.dc_gain(main, feed) == pytest.approx(77.0)
    gain = ffloop.amplifier(np.array([1e-9]), main, feed, poles)[0]
    assert 20 * math.log10(abs(gain)) == pytest.approx(37.73, abs=0.01)

    # the single zero sits at w1 (A1 A2 + Af2) / Af2 in the left half plane
    zeros = ffloop.numerator_zeros(main, feed, poles)
    assert len(zeros) == 1
    assert zeros[0].real == pytest.approx(-0.03 * 77 / 7, rel=1e-9)
    assert zeros[0].imag == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("main, gain_db", [((7.0, 3.0, 3.0), 37.5), ((10.0, 3.0, 7.0), 47.5)])
def test_three_stage_dc_gain(main, gain_db):
    # equation 4: Am1 Am2 Am3 + Af2 Am3 + Af3
    feed = main[1:]
    expected = main[0] * main[1] * main[2] + main[1] * main[2] + main[2]
    assert ffloop.dc_gain(main, feed) == pytest.approx(expected)
    assert 20 * math.log10(ffloop.dc_gain(main, feed)) == pytest.approx(gain_db, abs=0.05)


def test_three_stage_surviving_zero():
    # with Af2 A3 (p2/p1 - 1) = A1 A2 A3 one zero cancels p2 and the other lands at p1 times the
    # DC gain over Af3
    a1, a2, a3, af3 = 40.0, 20.0, 3.0, 8.0
    p1, p2, p3 = 1e2, 1e5, 4e6
    af2 = a1 * a2 / (p2 / p1 - 1)
    main, feed, poles = (a1, a2, a3), (af2, af3), (p1, p2, p3)
    total = ffloop.dc_gain(main, feed)
    surviving = p1 * total / af3

    zeros = sorted(ffloop.numerator_zeros(main, feed, poles), key=lambda zero: abs(zero))
    assert zeros[0].real == pytest.approx(-surviving, rel=1e-6)
    assert zeros[1].real == pytest.approx(-p2, rel=1e-6)

    freq = np.logspace(0, 8, 400)
    s = 1j * freq
    reduced = total * (1 + s / surviving) / ((1 + s / p1) * (1 + s / p3))
    assert np.allclose(ffloop.amplifier(freq, main, feed, poles), reduced, rtol=1e-9)

    # the lag zero of the plan, p1 A0 / Af3, leaves out the feed-forward share of the DC gain
    plan = ffloop.lag_zero(p1, a1 * a2 * a3, af3)
    assert plan == pytest.approx(p1 * a1 * a2 * a3 / af3)
    assert plan < surviving < plan * total / (a1 * a2 * a3) * 1.000001


# DIODE-LOADED N2
# Stage 1 into n1, XM2 and ff2 into n2 held by the diode XMd2, XM3 at K times the diode's gm, ff3
# through the fold at ratio B, all into the gate resistance. Figures near the drawn circuit at tt.

GM1, G1, C1 = 2e-6, 2e-8, 1.2e-12
GM2, GMF2, GM_DIODE, K = 290e-6, 35e-6, 35e-6, 20.0
GMF3, B, G3 = 135e-6, 2.0, 1 / 14e3
TINY = 1e-21  # F, puts p2 and p3 far above the sweep


def diode_loaded_network():
    network = ffloop.Network(("vss",), "fb")
    network.transconductance("vss", "n1", "fb", "vss", GM1)
    network.admittance("n1", "vss", G1, C1)
    network.transconductance("n2", "vss", "n1", "vss", GM2)
    network.transconductance("n2", "vss", "fb", "vss", GMF2)
    network.admittance("n2", "vss", GM_DIODE, TINY)
    network.transconductance("gate", "vss", "n2", "vss", K * GM_DIODE)
    network.transconductance("vss", "gate", "fb", "vss", B * GMF3)
    network.admittance("gate", "vss", G3, TINY)
    return network


def test_diode_loaded_lag_zero_in_closed_form():
    gbw1 = GM1 / (2 * math.pi * C1)
    p1 = G1 / (2 * math.pi * C1)
    zero = ffloop.diode_lag_zero(gbw1, GM2, K, B, GMF3, GMF2)
    assert zero == pytest.approx(gbw1 * GM2 * K / (B * GMF3 + K * GMF2))

    # gate over fb falls from the whole DC gain at p1 to the feed-forward gain at the zero, which
    # sits at p1 above the closed form because the feed-forward paths also carry DC gain
    freq = np.logspace(0, 7, 200)
    s = 2j * math.pi * freq
    feed = (K * GMF2 + B * GMF3) / G3
    total = feed + K * GM2 * GM1 / G1 / G3
    expected = total * (1 + s / (2 * math.pi * (zero + p1))) / (1 + s / (2 * math.pi * p1))
    assert np.allclose(diode_loaded_network().voltage(freq, "gate"), expected, rtol=1e-6)

    # the same loop as single-pole stages: A2 = gm2 / gm(XMd2), A3 = K gm(XMd2) R3
    main = (GM1 / G1, GM2 / GM_DIODE, K * GM_DIODE / G3)
    feed_gains = (GMF2 / GM_DIODE, B * GMF3 / G3)
    poles = (p1, 1e12, 1e12)
    loop = ffloop.Loop(main, feed_gains, poles, gmp_ro=5.0, po=1e5)
    assert loop.lag_zero == pytest.approx(zero)
    slowest = sorted(ffloop.numerator_zeros(main, feed_gains, poles), key=abs)[0]
    assert slowest.real == pytest.approx(-(zero + p1), rel=1e-6)


# DIVIDER

def test_divider_lead_zero_and_pole():
    upper = lower = 62.4e3
    bypass, tap = 0.34e-12, 0.09e-12
    beta, zero, pole = ffloop.divider_feedback(upper, lower, bypass, tap)
    assert beta == 0.5
    assert zero == pytest.approx(1 / (2 * math.pi * upper * bypass))
    assert pole == pytest.approx(1 / (2 * math.pi * upper / 2 * (bypass + tap)))

    freq = np.logspace(3, 10, 300)
    s = 2j * math.pi * freq
    top = 1 / (1 / upper + s * bypass)
    bottom = 1 / (1 / lower + s * tap)
    exact = bottom / (top + bottom)
    assert np.allclose(beta * ffloop.divider_section(freq, zero, pole), exact, rtol=1e-9)
    assert np.allclose(ffloop.divider_loaded(freq, upper, lower, bypass, s * tap), exact, rtol=1e-9)
    assert abs(exact[-1]) == pytest.approx(bypass / (bypass + tap), rel=1e-3)

    # the lead it adds to a loop, largest between zero and pole
    loop = ffloop.Loop((1.0, 1.0, 1.0), (1.0, 1e3), (1.0, 1e9, 1e9), 5.0, 1e5)
    lead = dataclasses.replace(loop, divider_zero=zero, divider_pole=pole)
    added = np.degrees(np.angle(lead.gain(freq) / loop.gain(freq)))
    middle = math.sqrt(zero * pole)
    assert np.interp(middle, freq, added) == pytest.approx(
        math.degrees(math.atan(middle / zero) - math.atan(middle / pole)), abs=0.01)

    # a bypass that only cancels the tap pole leaves the factor flat
    _, zero, pole = ffloop.divider_feedback(upper, lower, tap * lower / upper, tap)
    assert zero == pytest.approx(pole)


# SMALL-SIGNAL NETWORK

def test_network_rc_and_input_admittance():
    network = ffloop.Network(("vss",), "in")
    network.admittance("in", "out", 1 / 1e3)
    network.admittance("out", "vss", capacitance=1e-9)
    freq = np.logspace(3, 8, 50)
    s = 2j * math.pi * freq
    voltages, load = network.response(freq)
    assert np.allclose(voltages[:, 1], 1 / (1 + s * 1e-6), rtol=1e-12)
    assert np.allclose(load, (1 - voltages[:, 1]) / 1e3, rtol=1e-12)


def test_network_mos_with_transcapacitance():
    # common source into a resistor: -(gm - s Cm) / (gds + G), a right-half-plane zero at gm / Cm
    gm, gds, load, cm = 1e-3, 1e-5, 1e-4, 1e-13
    network = ffloop.Network(("vss", "vdd"), "in")
    network.mos("out", "in", "vss", gm, gds, 0.0, 0.0, 0.0, cm)
    network.admittance("out", "vdd", load)
    freq = np.logspace(6, 10, 40)
    gain = network.voltage(freq, "out")
    assert np.allclose(gain, -(gm - 2j * math.pi * freq * cm) / (gds + load), rtol=1e-12)
    assert np.degrees(np.angle(-gain[np.argmin(abs(freq - gm / (2 * math.pi * cm)))])) == pytest.approx(-45, abs=2)


def test_network_floating_node_fails():
    network = ffloop.Network(("vss",), "in")
    network.transconductance("vss", "out", "in", "vss", 1e-3)
    with pytest.raises(ffloop.LoopError, match="no admittance"):
        network.response(np.array([1e3]))
    with pytest.raises(ffloop.LoopError, match="no node"):
        network.voltage(np.array([1e3]), "missing")


def test_amplifier_rejects_mismatched_stages():
    with pytest.raises(ffloop.LoopError):
        ffloop.amplifier(FREQUENCIES, (1.0, 2.0, 3.0), (1.0,), (1.0, 2.0, 3.0))
    with pytest.raises(ffloop.LoopError):
        ffloop.amplifier(FREQUENCIES, (1.0, 2.0), (1.0,), (1.0, 0.0))


# PHASE MARGIN

def two_pole(freq, a0, first, second):
    s = 1j * freq
    return a0 / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_a_known_loop():
    # crossing placed at exactly 1 on the second pole: margin 180 - atan(1000) - 45 degrees
    a0 = math.sqrt(2) * math.sqrt(1 + 1e6)
    response = two_pole(FREQUENCIES, a0, 1e-3, 1.0)
    pm, lowest, crossing = ffloop.margins(FREQUENCIES, response)
    assert crossing == pytest.approx(1.0, rel=2e-3)
    assert pm == pytest.approx(180 - math.degrees(math.atan(1000)) - 45, abs=0.05)
    assert lowest == pytest.approx(-(180 - pm), abs=0.05)


def shaped(freq, phases):
    """A response whose magnitude crosses 1 downward at 10 kHz, upward at 100 kHz and downward at
    1 MHz, with a phase linear in log frequency through the given values at those crossings."""
    logf = np.log10(freq)
    knots = [2.0, 4.0, 4.5, 5.0, 5.5, 6.0, 8.0]
    magnitude = np.interp(logf, knots, [1.0, 0.0, -0.5, 0.0, 0.5, 0.0, -1.0])
    phase = np.interp(logf, [2.0, 4.0, 5.0, 6.0, 8.0], [0.0, *phases, phases[-1] - 20])
    return 10 ** magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("phases, worst", [((-150.0, -140.0, -120.0), 30.0), ((-120.0, -140.0, -150.0), 30.0),
                                           ((-110.0, -100.0, -160.0), 20.0)])
def test_worst_of_unequal_crossings(phases, worst):
    freq = np.logspace(2, 8, 6001)
    response = shaped(freq, phases)
    found = ffloop.crossings(freq, response)
    assert [round(math.log10(frequency), 3) for frequency, _ in found] == [4.0, 5.0, 6.0]
    for (_, phase), expected in zip(found, phases):
        assert phase == pytest.approx(expected, abs=0.2)
    pm, lowest, first = ffloop.margins(freq, response)
    assert pm == pytest.approx(worst, abs=0.2)
    assert first == pytest.approx(1e4, rel=1e-3)
    assert lowest == pytest.approx(phases[0], abs=0.2)


def test_lowest_phase_below_crossover_sees_a_dip():
    # a pole pair at 1 kHz and a zero pair at 100 kHz: the phase dips well below its value at crossover
    freq = np.logspace(0, 8, 4001)
    s = 1j * freq
    response = 1e5 * (1 + s / 1e5) ** 2 / ((1 + s / 1e3) ** 2 * (1 + s / 1e6) * (1 + s / 1e7))
    pm, lowest, crossing = ffloop.margins(freq, response)
    dense = np.logspace(0, math.log10(crossing), 20001)
    phase = 2 * np.arctan(dense / 1e5) - 2 * np.arctan(dense / 1e3) - np.arctan(dense / 1e6) - np.arctan(dense / 1e7)
    assert lowest == pytest.approx(np.degrees(phase.min()), abs=0.05)
    assert lowest < pm - 180 - 30


def test_undecided_loops_fail():
    response = two_pole(FREQUENCIES, 0.5, 1.0, 10.0)
    with pytest.raises(ffloop.LoopError, match="below unity"):
        ffloop.phase_margin(FREQUENCIES, response)
    response = two_pole(FREQUENCIES, 1e12, 1e-6, 1e-5)
    with pytest.raises(ffloop.LoopError, match="above unity"):
        ffloop.phase_margin(FREQUENCIES[:100], response[:100])
    with pytest.raises(ffloop.LoopError, match="negative DC gain"):
        ffloop.phase_margin(FREQUENCIES, -two_pole(FREQUENCIES, 1e3, 1.0, 100.0))
    garbled = two_pole(FREQUENCIES, 1e3, 1.0, 100.0)
    garbled[10] = np.nan
    with pytest.raises(ffloop.LoopError):
        ffloop.phase_margin(FREQUENCIES, garbled)
    with pytest.raises(ffloop.LoopError):
        ffloop.phase_margin(FREQUENCIES[:-1], two_pole(FREQUENCIES, 1e3, 1.0, 100.0))


# GATE-POLE BOUND

def test_gate_pole_bound_against_brute_force():
    beta, ratio, gmf3, gmp, ro, cout, cg = 0.5, 2.0, 300e-6, 1.8e-3, 3e3, 300e-12, 0.6e-12
    freq = np.logspace(3, 10, 2801)
    po = 1 / (2 * math.pi * ro * cout)
    best = 0.0
    for r3 in np.logspace(3, 6, 601):
        p3 = 1 / (2 * math.pi * r3 * cg)
        loop = ffloop.Loop((0.0, 0.0, 0.0), (0.0, ratio * gmf3 * r3), (1.0, 1.0, p3), gmp * ro, po, beta=beta)
        pm, _, fc = ffloop.margins(freq, loop.gain(freq))
        if p3 >= 2 * fc:
            best = max(best, fc)
            assert pm > 60
    bound = ffloop.gate_pole_bound(beta, ratio, gmf3, gmp, cout, cg)
    assert best <= bound
    assert best > 0.85 * bound


# BEHAVIOURAL STEP

def frozen_gate_circuit(cout, pass_current):
    """Every current into the gate is zero, so the pass current stays at its given value."""
    axis = np.linspace(0.0, 1.8, 181)
    zeros = np.zeros_like(axis)
    drains = np.array([0.0, 1.8])
    pass_row = pass_current * np.ones_like(axis)
    return ffloop.StepCircuit(
        vin=1.8, cout=cout, esr=0.0, upper=1e30, lower=1e30, bypass=0.0, tap=1e-12,
        tail1=1e-6, gm1=0.0, transcap1=0.0, r1=1e6, c1=1e-12, n1_quiescent=0.7, n1_floor=0.0, n1_ceiling=1.8,
        clamp_share=0.0, clamp_sense=1.0, clamp_gain=0.0,
        stage2_axis=axis, stage2_drain=drains, stage2_current=np.array([zeros, zeros]), n2_quiescent=0.6,
        diode_axis=axis, diode_current=zeros, c2=1e-12, n2_conductance=0.0, tail_ff2=1e-5, gmf2=0.0,
        stage3_axis=axis, stage3_drain=drains, stage3_current=np.array([zeros, zeros]), tail_ff3=4e-5,
        ff3_range=1e30, ratio=1.0, reference_pole=0.0, input_mirror_pole=0.0, ff2_mirror_pole=0.0, fold_pole=0.0,
        copy_pole=0.0, mirror_pole=1e8, gate_resistance=1e30, fold_source=0.0, fold_sink=0.0, gate_axis=axis,
        source_share=np.ones_like(axis), sink_share=np.ones_like(axis), replica_current=zeros,
        gate_capacitance=np.ones_like(axis), pass_vsd=np.array([0.2, 0.6, 0.8]),
        pass_current=np.array([pass_row, pass_row, pass_row]))


def test_step_charge_balance_with_a_frozen_gate():
    # With the pass current held, the capacitor alone carries the load change. Held at the light
    # load it falls through the edge and on until the return edge; held at the heavy load it rises
    # through the return edge and on to the end.
    cout = 1e-6
    swing = ffloop.STEP_HIGH - ffloop.STEP_LOW
    light = ffloop.load_step(frozen_gate_circuit(cout, ffloop.STEP_LOW), 1.1)
    held = ffloop.STEP_DOWN_AT - ffloop.STEP_UP_AT - ffloop.STEP_EDGE / 2
    assert light.undershoot_mv == pytest.approx(1e3 * swing * held / cout, rel=2e-3)
    assert light.overshoot_mv == pytest.approx(0.0, abs=1e-6)

    heavy = ffloop.load_step(frozen_gate_circuit(cout, ffloop.STEP_HIGH), 1.1)
    held = ffloop.STEP_END - ffloop.STEP_DOWN_AT - ffloop.STEP_EDGE / 2
    assert heavy.undershoot_mv == pytest.approx(0.0, abs=1e-6)
    assert heavy.overshoot_mv == pytest.approx(1e3 * swing * held / cout, rel=2e-3)


def test_clamp_steals_only_the_shortfall_from_n1():
    # The n2 diode carries 0.1 uA at any n2. Its copy of twice that against a share of 0.5 uA
    # falls 0.3 uA short, and four times the shortfall leaves n1. A share under the copy steals nothing.
    circuit = frozen_gate_circuit(1e-9, ffloop.STEP_LOW)
    circuit.diode_current = np.full_like(circuit.diode_axis, 1e-7)
    circuit.clamp_sense, circuit.clamp_gain = 2.0, 4.0
    state = [0.7, 0.6, 1.1, ffloop.VOUT, ffloop.VOUT / 2] + [0.0] * 6
    for share, steal in ((5e-7, 1.2e-6), (1e-7, 0.0)):
        circuit.clamp_share = share
        model = ffloop._Model(circuit, 1.1)
        assert model.derivatives(state, ffloop.STEP_LOW)[0] * circuit.c1 == pytest.approx(-steal, abs=1e-12)
