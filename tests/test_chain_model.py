"""Tests of the chain model"""

import math
import pathlib
import shutil
import tempfile

import numpy as np
import pytest

from seitia import chain_model, corners, measure, opread
from seitia.chain_model import Derivation, Network, StageOp, SpiralLimitError
from seitia.opread import SimulationError

GHZ = 2 * math.pi * 1e9


def thesis_transimpedance(s, r, l, ci, co, cf, gm, go):
    """Equation 5.1 with the coefficients of the inductive-feedback stage."""
    cross = ci * co + cf * co + ci * cf
    loss = ci * go + cf * go + cf * gm
    numerator = l * cf * s**2 + (r * cf - l * gm) * s + (1 - gm * r)
    denominator = l * cross * s**3 + (r * cross + l * loss) * s**2 + (ci + co + r * loss) * s + go + gm
    return numerator / denominator


def test_equation_5_4_on_hand_numbers():
    # R(Ci + Co) = 200 * 500f = 100 ps, R^2 (Ci go + Cf Gm) = 40000 * (2.4 + 1.5) aF S = 156 ps,
    # over go + Gm = 38 mS gives 6.7368 nH
    value = chain_model.cancellation_inductance(r=200, ci=300e-15, co=200e-15, cf=50e-15, gm=30e-3, go=8e-3)
    assert value == pytest.approx(6.7368e-9, rel=1e-4)

    # Swap Ci and Co, which leaves R^2 (Ci go + Cf Gm) = 124 ps and 5.8947 nH
    swapped = chain_model.cancellation_inductance(r=200, ci=200e-15, co=300e-15, cf=50e-15, gm=30e-3, go=8e-3)
    assert swapped == pytest.approx(5.8947e-9, rel=1e-4)


def test_fit_recovers_known_poles_and_zeros():
    poles = np.array([-3 + 4j, -3 - 4j, -9 + 12j, -9 - 12j, -20]) * GHZ
    zeros = np.array([-5, 40]) * GHZ
    freq = np.geomspace(1e7, 5e10, 300)
    s = 2j * np.pi * freq
    response = 1e14 * np.prod([s - z for z in zeros], axis=0) / np.prod([s - p for p in poles], axis=0)

    fit = chain_model.vector_fit(freq, response, order=5)
    assert fit.error < 1e-8
    assert np.sort_complex(fit.all_poles()) == pytest.approx(np.sort_complex(poles), rel=1e-6)

    # The zero in the right half plane must keep its sign
    assert np.sort_complex(fit.zeros()) == pytest.approx(np.sort_complex(zeros), rel=1e-6)


def test_fit_order_grows_until_the_error_is_met():
    poles = np.array([-1 + 6j, -1 - 6j, -4 + 2j, -4 - 2j, -2 + 15j, -2 - 15j]) * GHZ
    freq = np.geomspace(1e7, 5e10, 300)
    s = 2j * np.pi * freq
    response = 1e30 / np.prod([s - p for p in poles], axis=0)
    fit = chain_model.fit_response(freq, response)
    assert len(fit.all_poles()) == 6
    assert fit.error <= chain_model.FIT_TARGET


def test_nodal_model_matches_equation_5_1():
    r, l, cpd, cf, cdb, gm, go = 180.0, 1.5e-9, 150e-15, 50e-15, 60e-15, 30e-3, 8e-3
    cgs = 100e-15
    device = StageOp(
        ids=0, vgs=0, vds=0, gm=gm, gds=go, cgg=cgs + cf, cgd=cf, cdg=cf, cdd=cdb + cf, rg=0, rl=math.inf, rf=r
    )

    # Build the stage of figure 5.2 from the model's own stamps
    network = Network()
    network.capacitance("in", "0", cpd)
    chain_model.add_device(network, "in", "out", device)
    network.conductance("out", "mid", 1 / r)
    network.inductor("l", "mid", "in", l)

    freq = np.geomspace(1e7, 5e10, 60)
    model = network.transfer(freq, "in", "out")
    expected = thesis_transimpedance(2j * np.pi * freq, r, l, cgs + cpd, cdb, cf, gm, go)
    assert model == pytest.approx(expected, rel=1e-9)
    assert model[0].real == pytest.approx((1 - gm * r) / (go + gm), rel=1e-3)


def test_device_admittance_folds_in_the_gate_resistance():
    # Series rg makes the forward term gm (1 - j w rg Cgg) to first order
    device = StageOp(ids=0, vgs=0, vds=0, gm=30e-3, gds=2e-3, cgg=150e-15, cgd=50e-15, cdg=60e-15, cdd=80e-15, rg=1.0, rl=200, rf=150)
    omega = 2 * math.pi * 1e8
    y = chain_model.device_admittance(device, omega)
    assert y[1, 0].real == pytest.approx(30e-3, rel=1e-4)
    assert -y[1, 0].imag / omega == pytest.approx(60e-15 + 30e-3 * 1.0 * 150e-15, rel=1e-3)
    assert y[0, 0].imag / omega == pytest.approx(150e-15, rel=1e-4)


@pytest.mark.parametrize("text", ["nan", "inf", "1.2.3", "0x12", "--"])
def test_garbled_figure_raises(text):
    log = f"gm = {text}\ngds = 1e-3\n"
    with pytest.raises(SimulationError):
        opread.read_figures(log, ["gm", "gds"])


def test_missing_figure_raises():
    with pytest.raises(SimulationError, match="did not print gds"):
        opread.read_figures("gm = 0.03\n", ["gm", "gds"])


@pytest.mark.parametrize(
    "log, code",
    [
        ("Note: Transient op started\nTransient op finished successfully\n", 0),
        ("Error: no such vector d9\n", 0),
        ("all fine\n", 1),
    ],
)
def test_failed_run_raises(log, code):
    with pytest.raises(SimulationError):
        opread.check_log(log, code)


def test_missing_wrdata_raises(tmp_path):
    topology = chain_model.read_topology()
    names = [name for name, _ in chain_model.chain_figures(topology) + chain_model.probe_figures(topology)]
    log = "".join(f"{name} = 1e-3\n" for name in names)
    with pytest.raises(measure.MeasureError):
        chain_model.read_corner(topology, corners.read_corners()["tt"], log, tmp_path)


def test_broken_deck_raises(tmp_path):
    deck = "* broken deck\n.include no_such_file.sp\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    with pytest.raises(SimulationError):
        opread.run_deck(deck, tmp_path)


def test_spiral_check_fails_on_6nh():
    with pytest.raises(SpiralLimitError, match="6.00 nH"):
        chain_model.check_spirals({"L1": 6e-9})
    chain_model.check_spirals({"L1": 5e-9})


def test_spiral_failures_name_used_and_derived_spirals():
    topology = chain_model.read_topology()
    spirals = tuple((name, 6e-9 if k == 1 else inductance, a, b) for k, (name, inductance, a, b) in enumerate(topology.spirals))
    topology = chain_model.replace(topology, spirals=spirals)
    derivations = [Derivation(9e-9, 0.7, 6.3e-9, 0.7), Derivation(2e-9, 1.0, 2e-9, 0.8), Derivation(None, None, None, None)]
    failures = chain_model.spiral_failures(topology, derivations)
    assert any("derived L1 6.30 nH" in failure for failure in failures)
    assert any(f"{spirals[1][0]} in seitia.sp 6.00 nH" in failure for failure in failures)
    # a stage that equation 5.4 cannot serve is reported beside the check, not failed by it
    assert not any("stage 3" in failure for failure in failures)


def test_topology_reads_the_main_chain():
    topology = chain_model.read_topology()
    assert [stage.input for stage in topology.stages] == ["in", "d1", "d2"]
    for stage, (_, inductance, a, b) in zip(topology.stages, topology.spirals):
        assert {a, b} == {stage.feedback, stage.input}
        assert 0 < inductance <= chain_model.SPIRAL_LIMIT_H


@pytest.mark.ngspice
def test_ngspice_model_matches_at_tt():
    # The model tracks ngspice within 0.1 dB at every corner. A 5 % gm error, or a 10 fF
    # capacitor left out at in or d3, moves it by 0.3 to 0.5 dB, so MODEL_TOLERANCE_DB (0.2 dB)
    # catches such a fault and leaves twice the present error as margin.
    chain_model.BUILD.mkdir(exist_ok=True)
    with tempfile.TemporaryDirectory(dir=chain_model.BUILD, prefix="test_chain_model_") as folder:
        circuits = pathlib.Path(folder) / "circuits"
        shutil.copytree(chain_model.CIRCUITS, circuits)
        topology = chain_model.read_topology(circuits)
        run = chain_model.simulate_corner(topology, corners.read_corners()["tt"], pathlib.Path(folder) / "tt", circuits)

    for k, error in enumerate(run.probe_errors, 1):
        print(f"stage {k}: model within {error.max() * 100:.3f} % of its probe")
        assert error.max() < chain_model.PROBE_TOLERANCE

    model = chain_model.transimpedance(topology, run, chain_model.used_inductances(topology), run.freq)
    difference = chain_model.largest_difference_db(run.freq, model, run.zt)
    print(f"largest difference up to 10 GHz: {difference:.3f} dB")
    assert difference < chain_model.MODEL_TOLERANCE_DB
