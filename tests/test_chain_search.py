"""Tests of the chain sizing file"""

import importlib.util
import json
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("chain_search", ROOT / "tools" / "chain_search.py")
chain_search = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(chain_search)


def test_committed_sizing_reads():
    sizing = chain_search.read_sizing(ROOT / "tools" / "chain_sizing.json")
    first = sizing["stages"][0]
    print(f"stage 1: {first}")
    assert first["width_um"] == pytest.approx(148.35, abs=0.01)
    assert first["feedback_ohm"] == pytest.approx(131.6, abs=0.1)
    assert sizing["stages"][2]["load_ohm"] == pytest.approx(421.7, abs=0.1)


def test_vector_keeps_the_search_order(tmp_path):
    sizing = chain_search.read_sizing(ROOT / "tools" / "chain_sizing.json")
    vector = chain_search.to_vector(sizing)
    # widths, loads, feedbacks and spirals, each for stages 1 to 3, then the ratio
    assert vector[1] == sizing["stages"][1]["width_um"]
    assert vector[3] == sizing["stages"][0]["load_ohm"]
    assert vector[11] == sizing["stages"][2]["spiral_nh"]
    assert vector[12] == sizing["feedback_rhigh_to_rsil"]
    path = tmp_path / "sizing.json"
    chain_search.write_sizing(path, chain_search.from_vector(vector))
    assert chain_search.read_sizing(path) == sizing
    low, high = chain_search.bounds()
    assert len(low) == len(vector) and np.all(low < high)


@pytest.mark.parametrize("damage", ["drop", "negative", "text", "list"])
def test_damaged_sizing_fails(tmp_path, damage):
    data = json.loads((ROOT / "tools" / "chain_sizing.json").read_text())
    if damage == "drop":
        del data["stages"][1]["spiral_nh"]
    elif damage == "negative":
        data["stages"][0]["load_ohm"] = -174.3
    elif damage == "text":
        data["feedback_rhigh_to_rsil"] = "1.4"
    else:
        data = list(chain_search.to_vector(data))
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    with pytest.raises(chain_search.SizingError):
        chain_search.read_sizing(path)
