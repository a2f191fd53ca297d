"""Tests of the stage model and the cancellation conditions"""

import math

import numpy as np
import pytest
import scipy.optimize

from seitia import stage_model
from seitia.stage_model import Capacitor, ModelError, Mos, Network, Resistor, SpiralLimitError, add_element, add_spiral

GHZ = 2 * math.pi * 1e9
STAGE = ("in", "out", ["fb", "l#branch"])


def thesis_transimpedance(s, r, l, ci, co, cf, gm, go):
    """Equation 5.1 with the coefficients of the inductive-feedback stage."""
    cross = ci * co + cf * co + ci * cf
    loss = ci * go + cf * go + cf * gm
    numerator = l * cf * s**2 + (r * cf - l * gm) * s + (1 - gm * r)
    denominator = l * cross * s**3 + (r * cross + l * loss) * s**2 + (ci + co + r * loss) * s + go + gm
    return numerator / denominator


def single_stage(gm, gds, cgs, cgd, cdb, cpd, r, rl, cl, inductance):
    """The stage of Ghasemi, figure 5.2, with an ideal inductor, from the model's own stamps."""
    network = Network()
    add_element(network, Capacitor("cpd", "in", "0", cpd))
    add_element(network, Capacitor("cl", "out", "0", cl))
    add_element(network, Mos("m1", "out", "in", gm, gds, cgs + cgd, cgd, cgd, cdb + cgd))
    add_element(network, Resistor("rl", "out", "0", rl))
    add_element(network, Resistor("r", "out", "fb", r))
    network.inductor("l", "fb", "in", inductance)
    return network


def test_equation_5_4_on_hand_numbers():
    # R(Ci + Co) = 200 * 500f = 100 ps, R^2 (Ci go + Cf Gm) = 40000 * (2.4 + 1.5) aF S = 156 ps,
    # over go + Gm = 38 mS gives 6.7368 nH
    value = stage_model.cancellation_inductance(r=200, ci=300e-15, co=200e-15, cf=50e-15, gm=30e-3, go=8e-3)
    assert value == pytest.approx(6.7368e-9, rel=1e-4)

    # Swap Ci and Co, which leaves R^2 (Ci go + Cf Gm) = 124 ps and 5.8947 nH
    swapped = stage_model.cancellation_inductance(r=200, ci=200e-15, co=300e-15, cf=50e-15, gm=30e-3, go=8e-3)
    assert swapped == pytest.approx(5.8947e-9, rel=1e-4)


def test_nodal_model_matches_equation_5_1():
    r, l, cpd, cf, cdb, gm, go, cgs = 180.0, 1.5e-9, 150e-15, 50e-15, 60e-15, 30e-3, 8e-3, 100e-15
    network = single_stage(gm, go, cgs, cf, cdb, cpd, r, math.inf, 0.0, l)
    freq = np.geomspace(1e7, 5e10, 60)
    model = network.transfer(freq, "in", "out")
    expected = thesis_transimpedance(2j * np.pi * freq, r, l, cgs + cpd, cdb, cf, gm, go)
    assert model == pytest.approx(expected, rel=1e-9)
    assert model[0].real == pytest.approx((1 - gm * r) / (go + gm), rel=1e-3)

    # The zeros of the forward admittance are those of the numerator, one on each side
    zeros = np.sort_complex(network.zeros(*STAGE))
    expected_zeros = np.sort_complex(np.roots([l * cf, r * cf - l * gm, 1 - gm * r]))
    assert zeros == pytest.approx(expected_zeros, rel=1e-9)


def test_mos_stamp_folds_in_the_gate_resistance():
    # Series rg makes the forward term gm (1 - j w rg Cgg) to first order
    network = Network()
    add_element(network, Mos("m1", "d", "g", gm=30e-3, gds=2e-3, cgg=150e-15, cgd=50e-15, cdg=60e-15, cdd=80e-15, rg=1.0))
    omega = 2 * math.pi * 1e8
    y = network.port_admittance(["g", "d"], 1e8)
    assert y[1, 0].real == pytest.approx(30e-3, rel=1e-4)
    assert -y[1, 0].imag / omega == pytest.approx(60e-15 + 30e-3 * 1.0 * 150e-15, rel=1e-3)
    assert y[0, 0].imag / omega == pytest.approx(150e-15, rel=1e-4)


def test_resistor_stamp_puts_each_end_capacitance_to_ground():
    network = Network()
    add_element(network, Resistor("r1", "a", "b", r=400.0, ca=12e-15, cb=3e-15))
    y = network.port_admittance(["a", "b"], 1e9)
    omega = 2 * math.pi * 1e9
    assert y[0, 1] == pytest.approx(-1 / 400.0)
    assert (y[0, 0] - 1 / 400.0).imag / omega == pytest.approx(12e-15, rel=1e-9)
    assert (y[1, 1] - 1 / 400.0).imag / omega == pytest.approx(3e-15, rel=1e-9)


def pole_line(network, source, node, conductance, capacitance, gain, forward=0.0):
    """Drive `node` from `source` through a one-way transconductance, with a pole of its own at G/C."""
    network.add("g", node, source, gain)
    network.add("c", node, source, forward)
    network.conductance(node, "0", conductance)
    network.capacitance(node, "0", capacitance)


def known_chain(inductance, doublet=False):
    """A one-way pole at 20 GHz and one at 5 GHz ahead of a stage whose own poles lie far off.

    The stage's zero is (R - 1/Gm)/L, so it meets the 20 GHz pole at L = 180 ohm / (2 pi 20 GHz)
    and the 5 GHz pole at four times that. With `doublet` a feedforward term puts a zero 0.5 %
    from the 20 GHz pole, which is then already cancelled.
    """
    network = Network()
    network.conductance("w", "0", 2 * math.pi * 5e9 * 100e-15)
    network.capacitance("w", "0", 100e-15)
    forward = 1e-3 / (2 * math.pi * 20e9 * 1.005) if doublet else 0.0
    pole_line(network, "w", "a", 2 * math.pi * 20e9 * 100e-15, 100e-15, 1e-3, forward)
    pole_line(network, "a", "in", 20e-3, 1e-15, 1e-3)
    network.add("g", "out", "in", 50e-3)
    network.conductance("out", "0", 20e-3)
    network.capacitance("out", "0", 1e-15)
    add_element(network, Resistor("r", "out", "fb", 200.0))
    network.inductor("l", "fb", "in", inductance)
    return network


@pytest.mark.parametrize("doublet, ceiling, pole_hz", [(False, 20e-9, 5e9), (True, 20e-9, 5e9), (False, 3e-9, 20e9)])
def test_exact_condition_on_a_known_chain(doublet, ceiling, pole_hz):
    # The zero passes the 20 GHz pole first and the 5 GHz pole at four times that l. It is meant
    # for the lowest pole it reaches, so a ceiling between the two leaves it the 20 GHz pole.
    meeting = stage_model.exact_inductance(lambda l: known_chain(l, doublet), STAGE, ("w", "out"), 200.0, 50e-3, ceiling)
    expected = (200.0 - 1 / 50e-3) / (2 * math.pi * pole_hz)
    print(f"met {abs(meeting.pole) / GHZ:.3f} GHz at {meeting.inductance * 1e9:.4f} nH, expected {expected * 1e9:.4f} nH")
    assert meeting.inductance == pytest.approx(expected, rel=1e-6)
    assert meeting.pole == pytest.approx(-2 * math.pi * pole_hz, rel=1e-9)
    assert meeting.zero == pytest.approx(2 * math.pi * pole_hz, rel=1e-6)


def spiral_chain(inductance):
    """A one-way 5 GHz pole ahead of a stage with the spiral pi model in its feedback."""
    network = Network()
    network.conductance("w", "0", 2 * math.pi * 5e9 * 100e-15)
    network.capacitance("w", "0", 100e-15)
    pole_line(network, "w", "in", 1 / 60.0, 200e-15, 1e-3)
    network.add("g", "out", "in", 35e-3)
    network.conductance("out", "0", 1 / 300.0)
    network.capacitance("out", "0", 60e-15)
    add_element(network, Resistor("r", "out", "fb", 172.0))
    network.capacitance("fb", "0", 2e-15)
    add_spiral(network, "l", "fb", "in", inductance)
    return network


SPIRAL_STAGE = ("in", "out", ["fb", "l.mid", "l.na", "l.nb", "l.ls#branch"])


@pytest.mark.parametrize("ceiling, pole_hz", [(3e-9, None), (5e-9, 5e9)])
def test_exact_condition_passes_the_spirals_own_pole(ceiling, pole_hz):
    # The spiral's branch brings a pole beside the zero, which the zero overtakes near 0.78 nH and
    # 39 GHz. That pole falls with the zero and is passed over, so below 3 nH nothing is met.
    meeting = stage_model.exact_inductance(spiral_chain, SPIRAL_STAGE, ("w", "out"), 172.0, 35e-3, ceiling)
    if pole_hz is None:
        assert meeting is None
    else:
        print(f"met {abs(meeting.pole) / GHZ:.3f} GHz at {meeting.inductance * 1e9:.4f} nH")
        assert abs(meeting.pole) / GHZ == pytest.approx(pole_hz / 1e9, rel=1e-3)


def test_real_zero_bound():
    # (R - 1/Gm) L Cs s^2 + L s + (R - 1/Gm) has real roots up to sqrt(L / Cs) / 2 = 193.6 ohm
    gm = 40e-3
    bound = stage_model.largest_real_zero_resistance(gm)
    assert bound == pytest.approx(25.0 + 193.65, rel=1e-3)
    inductance = 2e-9
    cs = stage_model.spiral_values(inductance)["cs"]
    for r, real in ((bound - 5, True), (bound + 5, False)):
        roots = np.roots([(r - 1 / gm) * inductance * cs, inductance, r - 1 / gm])
        assert bool(np.all(abs(roots.imag) < 1e-9 * abs(roots))) == real


def test_step_response_of_one_pole():
    # 1 A into 1 kOhm parallel 1 pF rises as 1 - exp(-t / 1 ns) to 1 kV, with no overshoot
    network = Network()
    network.conductance("a", "0", 1e-3)
    network.capacitance("a", "0", 1e-12)
    values, settled = network.step_response("a", "a", interval=1e-12, count=3000)
    assert settled == pytest.approx(1e3)
    assert values[999] / settled == pytest.approx(1 - math.exp(-1), abs=2e-3)
    assert values.max() <= settled


def test_exact_condition_below_the_meeting_finds_none():
    assert stage_model.exact_inductance(lambda l: known_chain(l), STAGE, ("w", "out"), 200.0, 50e-3, 1e-9) is None


def test_exact_condition_without_a_left_half_plane_zero_finds_none():
    # Gm R of 0.9 puts the feedback zero on the right
    assert stage_model.exact_inductance(lambda l: known_chain(l), STAGE, ("w", "out"), 200.0, 4.5e-3, 20e-9) is None


def garbled_chain(inductance):
    network = known_chain(inductance)
    network.conductance("a", "0", math.nan)
    return network


@pytest.mark.parametrize(
    "network_at, stage, r, ceiling",
    [
        (known_chain, ("in", "out", ["fb", "nowhere"]), 200.0, 20e-9),
        (garbled_chain, STAGE, 200.0, 20e-9),
        (known_chain, STAGE, math.nan, 20e-9),
        (known_chain, STAGE, 200.0, -1e-9),
        (known_chain, STAGE, 200.0, None),
    ],
    ids=["missing node", "nan element", "nan resistance", "negative ceiling", "no ceiling"],
)
def test_exact_condition_rejects_garbled_input(network_at, stage, r, ceiling):
    with pytest.raises(ModelError):
        stage_model.exact_inductance(network_at, stage, ("w", "out"), r, 50e-3, ceiling)


# Ghasemi, chapter 5: R = RL = 400 ohm (table 5.5), CL = 5 fF (section 5.2) and the L = 0 poles
# of tables 5.1 to 5.3 (GHz, all real and in the left half plane)
THESIS_R = 400.0
THESIS_CL = 5e-15
THESIS_POLES = {50e-15: (15.5, 60.9), 100e-15: (8.3, 63.6), 150e-15: (5.6, 64.1)}
THESIS_CANCELLATION = {50e-15: 1.8e-9, 100e-15: 3.25e-9, 150e-15: 4.5e-9}
THESIS_EQUATION_5_4 = {50e-15: 5.0e-9, 100e-15: 8.6e-9, 150e-15: 12.1e-9}
# Zero of table 5.1 at L = 1 nH (GHz)
THESIS_ZERO_1NH = 50.5


def thesis_stage(values, cpd, inductance):
    return single_stage(*values, cpd, THESIS_R, THESIS_R, THESIS_CL, inductance)


def fit_thesis_stage():
    """Gm, gds, Cgs, Cgd and Cdb fitted to the thesis's L = 0 poles.

    The pole sums and products are linear in the photodiode capacitance, so the six poles fix only
    four combinations of the five values, and every gds from 0 to 2 mS fits them equally well. The
    zero at 1 nH, which depends on Gm and Cgd alone, fixes the fifth.
    """

    def misfit(logs):
        values = np.exp(logs)
        errors = []
        for cpd, poles in THESIS_POLES.items():
            model = np.sort(abs(thesis_stage(values, cpd, 0.0).poles())) / GHZ
            errors += list(np.log(model / np.array(poles)))
        zeros = thesis_stage(values, 50e-15, 1e-9).zeros(*STAGE)
        errors.append(math.log(abs(zeros[zeros.real < 0][0]) / GHZ / THESIS_ZERO_1NH))
        return errors

    start = np.log([10e-3, 1e-3, 10e-15, 4e-15, 5e-15])
    return np.exp(scipy.optimize.least_squares(misfit, start).x)


def test_exact_condition_on_the_thesis_stage():
    values = fit_thesis_stage()
    gm, gds, cgs, cgd, cdb = values
    print(f"fit: Gm {gm * 1e3:.2f} mS, gds {gds * 1e3:.2f} mS, Cgs {cgs * 1e15:.2f} fF, Cgd {cgd * 1e15:.2f} fF, Cdb {cdb * 1e15:.2f} fF")

    for cpd, poles in THESIS_POLES.items():
        # The fit reproduces the six poles, real and in the left half plane
        model = thesis_stage(values, cpd, 0.0).poles()
        assert np.all(model.real < 0) and np.all(abs(model.imag) <= 1e-9 * abs(model))
        assert np.sort(abs(model)) / GHZ == pytest.approx(poles, rel=0.01)

        # The exact condition lands on the tables, equation 5.4 about 2.7 times above
        meeting = stage_model.exact_inductance(lambda l: thesis_stage(values, cpd, l), STAGE, ("in", "out"), THESIS_R, gm, 20e-9)
        estimate = stage_model.cancellation_inductance(THESIS_R, cgs + cpd, cdb + THESIS_CL, cgd, gm, gds + 1 / THESIS_R)
        print(f"{cpd * 1e15:.0f} fF: exact {meeting.inductance * 1e9:.2f} nH at {meeting.zero / GHZ:.1f} GHz, equation 5.4 {estimate * 1e9:.2f} nH")
        assert meeting.inductance == pytest.approx(THESIS_CANCELLATION[cpd], rel=0.10)
        assert estimate == pytest.approx(THESIS_EQUATION_5_4[cpd], rel=0.02)


def test_spiral_check_fails_on_6nh():
    with pytest.raises(SpiralLimitError, match="6.00 nH"):
        stage_model.check_spirals({"L1": 6e-9})
    stage_model.check_spirals({"L1": 5e-9})


def test_spiral_model_scales_with_l():
    values = stage_model.spiral_values(6e-9)
    assert values["coxa"] == pytest.approx(200e-15)
    assert values["rsia"] == pytest.approx(500.0)
    assert values["coxa"] * values["rsia"] == pytest.approx(100e-12)
