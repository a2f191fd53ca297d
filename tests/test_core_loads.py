"""Tests of the chain loads outside its netlist"""

import shutil

import pytest

from seitia import core_loads
from seitia.chain_netlist import CIRCUITS, ModelError, read_subckts


def test_top_level_loads_land_on_chain_ports():
    loads = {net: value for _, net, _, value in core_loads.top_level_loads(CIRCUITS)}
    assert loads["in"] == 10.0 and loads["d3"] == 10.0 and loads["f1"] == 10.0
    assert "inr" not in loads and "d1r" not in loads


def test_drawn_core_loads_follow_the_widths():
    loads = {name: (a, b, value) for name, a, b, value in core_loads.drawn_core_loads(CIRCUITS)}
    chain = read_subckts(CIRCUITS / "seitia_chain.sp")["seitia_chain"]
    width = float(next(i for i in chain.instances if i.name.lower() == "x1").params["w"][:-1])
    assert loads["XSgd1"] == ("in", "d1", pytest.approx(core_loads.SPLIT_NMOS_GD_FF_PER_UM * width))
    assert loads["XEin"][2] == pytest.approx(core_loads.GATE_FF_PER_UM * width + core_loads.NET_FF)
    # stage 3 drives no next gate and has no bleed
    assert "XSb3" not in loads


def test_loads_are_added_to_the_copy(tmp_path):
    circuits = tmp_path / "circuits"
    shutil.copytree(CIRCUITS, circuits)
    loads = core_loads.load_chain(circuits)
    chain = read_subckts(circuits / "seitia_chain.sp")["seitia_chain"]
    names = {i.name.lower() for i in chain.instances}
    assert {name.lower() for name, *_ in loads} <= names


def test_missing_main_chain_fails(tmp_path):
    circuits = tmp_path / "circuits"
    shutil.copytree(CIRCUITS, circuits)
    core = circuits / "seitia_core.sp"
    core.write_text(core.read_text().replace("Xmain ", "Xother "))
    with pytest.raises(ModelError):
        core_loads.top_level_loads(circuits)


def test_mode_budget_lands_on_chain_ports():
    loads = {a: (b, value) for _, a, b, value in core_loads.mode_loads()}
    chain = read_subckts(CIRCUITS / "seitia_chain.sp")["seitia_chain"]
    assert set(loads) <= set(chain.ports)
    assert all(b == "vss" and value > 0 for b, value in loads.values())


def test_mode_budget_is_added_only_when_asked(tmp_path):
    circuits = tmp_path / "circuits"
    shutil.copytree(CIRCUITS, circuits)
    plain = {name for name, *_ in core_loads.load_chain(circuits)}
    shutil.rmtree(circuits)
    shutil.copytree(CIRCUITS, circuits)
    loaded = {name for name, *_ in core_loads.load_chain(circuits, modes=True)}
    assert not any(name.startswith("XMode") for name in plain)
    assert loaded - plain == {name for name, *_ in core_loads.mode_loads()}
