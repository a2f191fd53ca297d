"""Tests of the chain model"""

import pathlib
import shutil
import tempfile
from dataclasses import replace

import pytest

from seitia import chain_deck, chain_model, corners, opread
from seitia.chain_model import Derivation
from seitia.chain_netlist import CIRCUITS, read_topology
from seitia.inductors import BUILD
from seitia.inductor_report import MODEL_TOLERANCE_DB
from seitia.stage_model import Meeting


def test_spiral_failures_name_used_and_derived_spirals():
    topology = read_topology()
    spirals = tuple(replace(s, inductance=6e-9) if k == 1 else s for k, s in enumerate(topology.spirals))
    topology = replace(topology, spirals=spirals)
    met = Meeting(9e-9, 1e11, -1e11 + 0j)
    derivations = [
        Derivation(20e-9, met, 0.7, 6.3e-9, 0.7),
        Derivation(None, Meeting(2e-9, 1e11, -1e11 + 0j), 1.0, None, 0.5),
        Derivation(None, None, None, None, None),
    ]
    failures = chain_model.spiral_failures(topology, derivations)
    assert any("derived L1 6.30 nH" in failure for failure in failures)
    assert any(f"{spirals[1].name} in seitia.sp 6.00 nH" in failure for failure in failures)
    assert any("stage 2 has no derived spiral" in failure for failure in failures)
    # a stage without an exact value is reported beside the check, not failed by it
    assert not any("stage 3" in failure for failure in failures)


@pytest.fixture(scope="module")
def tt_run():
    BUILD.mkdir(exist_ok=True)
    with tempfile.TemporaryDirectory(dir=BUILD, prefix="test_chain_model_") as folder:
        circuits = pathlib.Path(folder) / "circuits"
        shutil.copytree(CIRCUITS, circuits)
        topology = read_topology(circuits)
        run = chain_deck.simulate_corner(topology, corners.read_corners()["tt"], pathlib.Path(folder) / "tt", circuits)
    return topology, run


@pytest.mark.ngspice
def test_ngspice_model_matches_at_tt(tt_run):
    # A 5 % gm error, or a 10 fF capacitor left out at in or d3, moves the model by 0.3 to 0.5 dB,
    # so the 0.2 dB limit catches such a fault.
    topology, run = tt_run
    for k, stage in enumerate(run.stages, 1):
        print(f"stage {k}: model within {stage.probe_error * 100:.3f} % of its probe")
        assert stage.probe_error < chain_deck.PROBE_TOLERANCE

    model = chain_model.transimpedance(topology, run, chain_model.used_inductances(topology), run.freq)
    difference = chain_model.largest_difference_db(run.freq, model, run.zt)
    print(f"largest difference up to 10 GHz: {difference:.3f} dB")
    assert difference < MODEL_TOLERANCE_DB


@pytest.mark.ngspice
def test_both_orders_keep_the_transimpedance(tt_run):
    topology, run = tt_run
    derivations = chain_model.derive_inductances(topology, run, estimates=False)
    for k, (trials, chosen) in enumerate(chain_model.compare_facings(topology, run, derivations), 1):
        print(f"stage {k}: " + ", ".join(f"{t.facing} {t.zt_dbohm:.3f} dBOhm {t.bandwidth_hz / 1e9:.2f} GHz" for t in trials))
        assert [t.facing for t in trials] == list(chain_model.FACINGS)
        assert abs(trials[0].zt_dbohm - trials[1].zt_dbohm) < 0.05
        counted = [t for t in trials if t.exact is not None and t.exact.inductance <= chain_model.SPIRAL_LIMIT_H] or trials
        assert chosen in counted and chosen.bandwidth_hz == max(t.bandwidth_hz for t in counted)


@pytest.mark.ngspice
def test_damping_factor_follows_the_given_overshoot(tt_run):
    # A step that overshoots by 10 % until stage 1's spiral is at most 0.95 of its exact value
    topology, run = tt_run
    exact = chain_model.derive_inductances(topology, run, estimates=False, overshoot=lambda spirals: 0.0)[0].final
    seen = []

    def overshoot(spirals):
        seen.append(spirals[0])
        return 10.0 if spirals[0] > 0.952 * exact else 1.0

    derivation = chain_model.derive_inductances(topology, run, estimates=False, overshoot=overshoot)[0]
    print(f"exact {exact * 1e9:.3f} nH, factor {derivation.factor}, derived {derivation.final * 1e9:.3f} nH")
    assert derivation.factor == pytest.approx(0.95)
    assert derivation.final == pytest.approx(0.95 * exact)
    assert seen[0] == pytest.approx(exact)


@pytest.mark.ngspice
def test_exact_value_above_the_limit_is_damped_into_it(tt_run, monkeypatch):
    # With the limit at 0.9 of the exact value and a step that never overshoots, the factor is 0.9
    topology, run = tt_run
    exact = chain_model.derive_inductances(topology, run, estimates=False, overshoot=lambda spirals: 0.0)[0].final
    monkeypatch.setattr(chain_model, "SPIRAL_LIMIT_H", 0.9 * exact)
    derivation = chain_model.derive_inductances(topology, run, estimates=False, overshoot=lambda spirals: 0.0)[0]
    assert derivation.factor == pytest.approx(0.9)
    assert derivation.final <= 0.9 * exact * (1 + 1e-9)
