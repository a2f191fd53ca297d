"""Tests of the wiring fit's variants and of the layout's size table"""

import ast
import importlib.util
import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("wiring_fit", ROOT / "tools" / "wiring_fit.py")
wiring_fit = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(wiring_fit)


def layout_table():
    """STAGES as layout/seitia_core.py writes it, read without KLayout."""
    tree = ast.parse((ROOT / "layout" / "seitia_core.py").read_text())
    for node in tree.body:
        if isinstance(node, ast.Assign) and getattr(node.targets[0], "id", None) == "STAGES":
            return eval(compile(ast.Expression(node.value), "STAGES", "eval"), {"dict": dict})
    raise AssertionError("layout/seitia_core.py has no STAGES table")


def test_layout_table_matches_the_circuits():
    # The drawing must carry the sizes of circuits/, or LVS fails on every stage
    table, drawn = wiring_fit.read_table(ROOT / "circuits"), layout_table()
    for number, (size, row) in enumerate(zip(table, drawn), 1):
        print(f"stage {number}: circuits {size}, layout {row}")
        assert set(size) == set(row)
        assert all(row[key] == pytest.approx(size[key], abs=1e-6) for key in size)


@pytest.mark.parametrize("scale, count", [(1.0, 64), (0.75, 48), (1.25, 80), (0.01, 2)])
def test_scaling_keeps_the_finger(scale, count):
    width, fingers = wiring_fit.scaled(159.69, 64, scale)
    assert fingers == count and fingers % 2 == 0
    assert width / fingers == pytest.approx(159.69 / 64, rel=1e-4)


def test_variant_scales_only_its_devices(tmp_path):
    table = wiring_fit.read_table(ROOT / "circuits")
    wiring_fit.write_variant(tmp_path, table, 1.25, 0.75)
    written = wiring_fit.read_table(tmp_path / "circuits")
    sizes = json.loads((tmp_path / "sizes.json").read_text())
    assert written == sizes
    for before, after in zip(table, written):
        assert after["w"] / before["w"] == pytest.approx(after["ng"] / before["ng"], rel=1e-4)
        assert after["ng"] > before["ng"]
        assert after["rll"] == before["rll"] and after["rfl"] == before["rfl"]
        if "bw" in before:
            assert after["bng"] < before["bng"]


def test_missing_stage_fails(tmp_path):
    (tmp_path / "seitia_chain.sp").write_text("* no stages\n")
    with pytest.raises(SystemExit, match="no stage X1"):
        wiring_fit.read_table(tmp_path)
