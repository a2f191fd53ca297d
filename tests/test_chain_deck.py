"""Tests of the chain netlist reading and the model deck"""

import pathlib
import shutil

import pytest

from seitia import chain_deck, chain_model, corners, measure, opread
from seitia.chain_netlist import CIRCUITS, Part, read_topology
from seitia.opread import SimulationError
from seitia.stage_model import ModelError, Mos, Resistor

CASES = pathlib.Path(__file__).resolve().parent / "cases"
BLEED_LEVEL = "{vdd-0.6}"


def bleed_circuits(folder):
    """The project's circuits with the stage, chain, core and top of the bleed case in their place."""
    circuits = pathlib.Path(folder) / "circuits"
    shutil.copytree(CIRCUITS, circuits)
    for path in (CASES / "bleed").glob("*.sp"):
        shutil.copy(path, circuits / path.name)
    return circuits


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


def test_broken_deck_raises(tmp_path):
    deck = "* broken deck\n.include no_such_file.sp\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    with pytest.raises(SimulationError):
        opread.run_deck(deck, tmp_path)


def test_missing_wrdata_raises(tmp_path):
    topology = read_topology()
    names = [name for name, _ in chain_deck.chain_figures(topology) + chain_deck.probe_figures(topology)]
    log = "".join(f"{name} = 1e-3\n" for name in names)
    with pytest.raises(measure.MeasureError):
        chain_deck.read_corner(topology, corners.read_corners()["tt"], log, tmp_path)


def test_resistor_end_capacitance_from_the_kit_figures():
    # An rsil of 2 um by 101.8 um, whose end capacitance an AC probe put at 11.86 fF
    figures = {"xchain_x3_xrf_r_dc": 406.66, "xchain_x3_xrf_a1": 1.0266e-10, "xchain_x3_xrf_p1": 1.0466e-4,
               "xchain_x3_xrf_a2": 1.0266e-10, "xchain_x3_xrf_p2": 1.0466e-4, "xchain_x3_xrf_ca": 9e-17, "xchain_x3_xrf_cp": 2.5e-17}
    resistor = chain_deck.element(Part("x3.xrf", "rsil", ("d3", "x3.fh")), figures)
    assert resistor == Resistor("x3.xrf", "d3", "x3.fh", 406.66, pytest.approx(11.86e-15, rel=1e-3), pytest.approx(11.86e-15, rel=1e-3))


def test_topology_reads_the_main_chain():
    topology = read_topology()
    assert [stage.input for stage in topology.stages] == ["in", "d1", "d2"]
    assert topology.held == ("vb1", "vb2")
    for stage, spiral, facing in zip(topology.stages, topology.spirals, topology.facings):
        assert {spiral.a, spiral.b} == {stage.joint, stage.input} and facing == "input"
        assert 0 < spiral.inductance <= chain_model.SPIRAL_LIMIT_H
        assert len(stage.gain) == 1 and len(stage.feedback) == 2


def test_topology_reads_a_stage_with_a_bleed(tmp_path):
    topology = read_topology(bleed_circuits(tmp_path))
    assert topology.held == ("vb1", "vb2", "vb3")
    assert topology.stage_ports == ("in", "out", "fb", "vb", "vdd", "vss")
    first = topology.stages[0]
    models = {part.path: (part.model, part.nodes) for part in first.parts}
    assert models["x1.xm1"] == ("sg13_lv_nmos", ("d1", "in"))
    assert models["x1.xmb"] == ("sg13_lv_pmos", ("d1", "0"))
    assert "x1.xcb" not in models
    assert first.gain == ("x1.xm1",)
    assert sorted(first.feedback) == ["x1.xrf", "x1.xrp"]

    # Stage 3's spiral is written from the input side
    assert {topology.spirals[2].a, topology.spirals[2].b} == {"d2", "f3"}


def rewrite(circuits, name, old, new):
    path = circuits / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize(
    "name, old, new, message",
    [
        ("seitia_stage.sp", "XMB out vb vdd vdd", "XMB out vb fh vdd", "source and bulk"),
        ("seitia_stage.sp", "XC2 fb vss cparasitic c=2f", "XC2 fb vss cap_rfcmim w=5u l=5u", "does not know"),
        ("seitia_chain.sp", "X3 d2 d3 f3 vb3 vdd vss", "X3 d2 d3 f3 nb vdd vss", "held at AC ground"),
        ("seitia.sp", "XL2m f2m d1m vss", "XL2m f2m d3m vss", "one spiral"),
        ("seitia.sp", "XL2m f2m d1m vss", "XL2m f2m d2m vss", "do not reach d1"),
    ],
    ids=["bleed source off ground", "unknown device", "bleed gate on an inner node", "spiral off its stage", "spiral at the drain"],
)
def test_unreadable_chain_raises(tmp_path, name, old, new, message):
    circuits = bleed_circuits(tmp_path)
    rewrite(circuits, name, old, new)
    with pytest.raises(ModelError, match=message):
        read_topology(circuits)


def test_held_port_without_a_level_raises(tmp_path):
    topology = read_topology(bleed_circuits(tmp_path))
    with pytest.raises(ModelError, match="vb2"):
        chain_deck.deck_text(topology, corners.read_corners()["tt"], tmp_path / "circuits", {"vb1": BLEED_LEVEL, "vb3": BLEED_LEVEL})


@pytest.mark.ngspice
def test_bleed_stage_matches_its_probe(tmp_path):
    circuits = bleed_circuits(tmp_path)
    topology = read_topology(circuits)
    holds = {port: BLEED_LEVEL for port in topology.held}
    run = chain_deck.simulate_corner(topology, corners.read_corners()["tt"], tmp_path / "tt", circuits, holds)

    for k, stage in enumerate(run.stages, 1):
        bleed = next(e for e in stage.elements if e.name.endswith(".xmb"))
        print(f"stage {k}: bleed {abs(bleed.ids) * 1e6:.1f} uA, gds {bleed.gds * 1e6:.1f} uS, model within {stage.probe_error * 100:.3f} % of its probe")
        assert isinstance(bleed, Mos) and bleed.gate == "0" and abs(bleed.ids) > 10e-6
        assert stage.probe_error < chain_deck.PROBE_TOLERANCE

    model = chain_model.transimpedance(topology, run, chain_model.used_inductances(topology), run.freq)
    difference = chain_model.largest_difference_db(run.freq, model, run.zt)
    print(f"largest difference up to 10 GHz: {difference:.3f} dB")
    assert difference < 0.2
