"""Tests of the chain sizing search"""

import importlib.util
import json
import math
import pathlib
import re
import shutil

import numpy as np
import pytest

from seitia import core_loads

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("chain_search", ROOT / "tools" / "chain_search.py")
chain_search = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(chain_search)
SIZING = ROOT / "tools" / "chain_sizing.json"


def test_committed_sizing_matches_the_chain(tmp_path):
    # The committed sizing, written into a copy of circuits/, must give back the committed chain
    sizing = chain_search.read_sizing(SIZING)
    print(f"stage 1: {sizing['stages'][0]}")
    chain_search.write_circuits(tmp_path, sizing)
    written = (tmp_path / "seitia_chain.sp").read_text()
    committed = (ROOT / "circuits" / "seitia_chain.sp").read_text()
    for name in ("X1 ", "X2 ", "X3 ", "XB1 ", "XB2 "):
        line = next(l for l in committed.splitlines() if l.startswith(name))
        assert line.split(" $")[0] in written


def test_committed_sizing_matches_the_reference(tmp_path):
    # The reference that the sizing's density asks for, split into its rppd and rhigh pieces, must
    # give back the committed pieces within 1 % of their lengths
    sizing = chain_search.read_sizing(SIZING)
    chain_search.write_circuits(tmp_path, sizing)
    written = (tmp_path / "seitia_bias.sp").read_text()
    committed = (ROOT / "circuits" / "seitia_bias.sp").read_text()
    for name in ("XRB", "XRH"):
        pattern = rf"^{name} (\S+ \S+ \S+ \S+) w=(\S+)u l=(\S+)u"
        ours, theirs = re.search(pattern, written, re.M), re.search(pattern, committed, re.M)
        print(f"{name}: written {ours[0]}, committed {theirs[0]}")
        assert ours[1] == theirs[1] and ours[2] == theirs[2]
        assert float(ours[3]) == pytest.approx(float(theirs[3]), rel=0.01)


def test_vector_keeps_the_search_order(tmp_path):
    sizing = chain_search.read_sizing(SIZING)
    vector = chain_search.to_vector(sizing)
    # widths, loads and feedbacks, each for stages 1 to 3, then the two densities
    assert vector[1] == sizing["stages"][1]["width_um"]
    assert vector[3] == sizing["stages"][0]["load_ohm"]
    assert vector[8] == sizing["stages"][2]["feedback_ohm"]
    assert vector[9] == sizing["density_ua_per_um"]
    assert vector[10] == sizing["bleed_density_ua_per_um"]
    path = tmp_path / "sizing.json"
    chain_search.write_sizing(path, chain_search.from_vector(vector))
    assert chain_search.read_sizing(path) == sizing
    low, high = chain_search.bounds()
    assert len(low) == len(vector) and np.all(low < high)


@pytest.mark.parametrize("damage", ["drop", "negative", "text", "list"])
def test_damaged_sizing_fails(tmp_path, damage):
    data = json.loads(SIZING.read_text())
    if damage == "drop":
        del data["stages"][1]["load_ohm"]
    elif damage == "negative":
        data["stages"][0]["load_ohm"] = -174.3
    elif damage == "text":
        data["density_ua_per_um"] = "20"
    else:
        data = list(chain_search.to_vector(data))
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(data))
    with pytest.raises(chain_search.SizingError):
        chain_search.read_sizing(path)


def test_missing_sizing_fails(tmp_path):
    with pytest.raises(chain_search.SizingError):
        chain_search.read_sizing(tmp_path / "none.json")


def test_sizing_rules_on_hand_numbers():
    # 100 um at 20 uA/um is 2 mA, of which a 400 ohm load at 1.1 times its value carries
    # 0.38 V / 440 ohm = 0.864 mA at the lowest headroom, so the bleed takes 1.136 mA at 18 uA/um
    stage = {"width_um": 100.0, "load_ohm": 400.0, "feedback_ohm": 200.0}
    assert chain_search.bleed_width(stage, 20.0, 18.0) == pytest.approx(63.1, abs=0.05)
    # At the reference density the constant-gm cell keeps its 950 ohm, and a higher density needs less
    assert chain_search.reference_ohm(19.4) == pytest.approx(chain_search.REFERENCE_OHM)
    assert chain_search.reference_ohm(2 * 19.4) == pytest.approx(chain_search.REFERENCE_OHM * 2 ** -0.63)
    # A 1 kOhm rppd, 2 um wide, is about 7.4 squares beside its two 17.5 ohm heads
    assert chain_search.rppd_length(1000.0, 2.0) == pytest.approx((1000 - 35) / 260 * 2.006)
    # A 1.078 kOhm rhigh, 4 um wide, is 0.76 squares of 1360 ohm beside its two 20 ohm heads, and
    # the kit narrows it by 0.08 um (2.99 um long in its model)
    assert chain_search.rhigh_length(1077.8, 4.0) == pytest.approx(2.991, abs=0.002)


def test_layout_estimates_land_on_both_chains(tmp_path):
    # Every drawn-core estimate goes on the main chain's nets and on the replica's
    circuits = tmp_path / "circuits"
    shutil.copytree(chain_search.CIRCUITS, circuits)
    chain_search.add_layout_estimates(circuits)
    text = (circuits / "seitia.sp").read_text()
    value = core_loads.drawn_core_loads(circuits)[0][3]
    assert f"XEinm inp vss cparasitic c={value:.2f}f" in text
    assert f"XEinr inr vss cparasitic c={value:.2f}f" in text
    assert "XSgd1m inp d1m cparasitic" in text and "XSgd1r inr d1r cparasitic" in text


def test_mode_budget_lands_on_both_chains_and_outputs(tmp_path):
    circuits = tmp_path / "circuits"
    shutil.copytree(chain_search.CIRCUITS, circuits)
    chain_search.add_mode_budget(circuits)
    text = (circuits / "seitia.sp").read_text()
    budget = core_loads.MODE_BUDGET_FF
    assert f"XModed1m d1m vss cparasitic c={budget['d1']:.2f}f" in text
    assert f"XModed3r d3r vss cparasitic c={budget['d3']:.2f}f" in text
    assert f"XModeoutp outp vss cparasitic c={core_loads.MODE_OUTPUT_FF:.2f}f" in text
    assert text.index("XModeoutn") < text.index(".ends seitia_open")


def test_derivation_reads_the_estimates_once(tmp_path):
    # With the estimates in seitia.sp, the chain model takes them from there and adds no second set
    circuits = tmp_path / "circuits"
    shutil.copytree(chain_search.CIRCUITS, circuits)
    chain_search.add_layout_estimates(circuits)
    loads = core_loads.load_chain(circuits, drawn=False)
    names = [name.lower() for name, *_ in loads]
    assert "xsgd1m" in names and "xeinm" in names
    assert not any(name.endswith("r") and name.startswith(("xe", "xs")) for name in names)
    assert len(names) == len(set(names))


def result(values, missing=0):
    figures = {name: {"zt_dbohm": zt, "bw_ghz": 5.0, "peaking_db": 0.0, "noise_ua": 1.0, "supply_ma": 15.0}
               for name, zt in values.items()}
    return {"figures": figures, "configured": list(values), "missing": missing, "spirals_nh": [1.0, 0.3, 0.3]}


def test_score_takes_the_worst_corner_in_either_order():
    first = chain_search.score(result({"tt": 57.0, "ss_hot": 55.5}))
    second = chain_search.score(result({"ss_hot": 55.5, "tt": 57.0}))
    assert first == second == pytest.approx(55.5)


def test_score_counts_a_missing_spiral_and_a_narrow_band():
    base = result({"tt": 57.0, "ss_hot": 55.5})
    assert chain_search.score(result({"tt": 57.0, "ss_hot": 55.5}, missing=1)) == pytest.approx(55.5 - chain_search.MISSING_SPIRAL_DB)
    base["figures"]["ss_hot"]["bw_ghz"] = chain_search.BANDWIDTH_MIN_GHZ - 0.1
    assert chain_search.score(base) == pytest.approx(55.5 - 1.0)


def test_failed_candidate_scores_nothing():
    assert chain_search.score({"sizing": {}, "error": "ngspice failed"}) == -math.inf


def test_floor_trades_bandwidth_for_transimpedance():
    # With a floor, a wider band scores higher as long as the transimpedance holds it
    saved = (chain_search.BANDWIDTH_MIN_GHZ, chain_search.BANDWIDTH_WEIGHT_DB, chain_search.TRANSIMPEDANCE_FLOOR_DB)
    chain_search.set_bandwidth(4.15, 0.0, 55.0)
    try:
        narrow = result({"tt": 57.0, "ss_hot": 55.5})
        narrow["figures"]["ss_hot"]["bw_ghz"] = 2.5
        wide = result({"tt": 56.0, "ss_hot": 55.1})
        wide["figures"]["ss_hot"]["bw_ghz"] = 3.0
        short = result({"tt": 56.0, "ss_hot": 54.0})
        short["figures"]["ss_hot"]["bw_ghz"] = 3.5
        assert chain_search.score(wide) > chain_search.score(narrow)
        assert chain_search.score(short) == pytest.approx(35.0 - 10.0)
    finally:
        chain_search.set_bandwidth(*saved)
