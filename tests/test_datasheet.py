"""Tests of the datasheet's readers"""

import pytest

from seitia import datasheet
from seitia.corner_runs import Row

GAIN = Row("transimpedance", "ac.zt_dbohm", "dBOhm", low=55)
NOISE = Row("input_noise", "noise.in_rms_ua", "uA", high=2)


def test_worst_of_a_minimum_found_first_or_last():
    assert datasheet.worst(GAIN, [("tt", 57.7), ("ss_hot", 56.3), ("ff_hot", 55.2)]) == ("ff_hot", 55.2)
    assert datasheet.worst(GAIN, [("ff_hot", 55.2), ("ss_hot", 56.3), ("tt", 57.7)]) == ("ff_hot", 55.2)


def test_worst_of_a_maximum_found_first_or_last():
    assert datasheet.worst(NOISE, [("tt", 1.4), ("ff_hot", 1.7)]) == ("ff_hot", 1.7)
    assert datasheet.worst(NOISE, [("ff_hot", 1.7), ("tt", 1.4)]) == ("ff_hot", 1.7)


def test_limits_judge_both_sides():
    assert GAIN.meets(55.0) and not GAIN.meets(54.99)
    assert NOISE.meets(2.0) and not NOISE.meets(2.01)


def test_values_read_by_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ntransimpedance,tt,57.7,dBOhm,schematic\n"
                    "supply_rejection,ss_cold sample 2,-29.0,dB,schematic\n")
    values = datasheet.read_values(path)
    assert values == {"transimpedance": [("tt", 57.7)], "supply_rejection": [("ss_cold sample 2", -29.0)]}


@pytest.mark.parametrize("text", ["", "row,where,value,unit,netlist\n", "row,where,value,unit,netlist\ntransimpedance,tt,high,dBOhm,x\n",
                                  "row,where,value,unit,netlist\ntransimpedance,tt,nan,dBOhm,x\n"])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")


def test_stamp_of_a_changed_tree_fails(tmp_path):
    path = tmp_path / "stamp"
    path.write_text("1f7b9ee clean\n")
    assert datasheet.read_stamp(path) == "1f7b9ee"
    path.write_text("1f7b9ee changed\n")
    with pytest.raises(datasheet.DatasheetError, match="uncommitted"):
        datasheet.read_stamp(path)
    path.write_text("garbage\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_stamp(path)


def test_source_follows_the_cells_of_the_run(tmp_path):
    extracted = tmp_path / "ac" / "tt"
    extracted.mkdir(parents=True)
    (extracted / "cells.spice").write_text("* The cells of bench ac\n* seitia_core, extracted by Magic\n")
    plain = tmp_path / "supply" / "tt_sample_3"
    plain.mkdir(parents=True)
    (plain / "cells.spice").write_text("* The cells of bench supply\n.subckt seitia_core inp\n")
    assert datasheet.source(tmp_path, "ac", "tt") == "extracted core"
    assert datasheet.source(tmp_path, "supply", "tt sample 3") == "schematic"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.source(tmp_path, "noise", "tt")


def test_run_log_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("load1_v = 0.60\nout_cm_v = 0.53\n")
    assert datasheet.read_figures(log, ("load1_v", "out_cm_v")) == {"load1_v": 0.60, "out_cm_v": 0.53}
    with pytest.raises(datasheet.DatasheetError, match="vb1_v"):
        datasheet.read_figures(log, ("load1_v", "vb1_v"))


def write_headroom(folder, bleed1, bleed2):
    folder.mkdir(parents=True)
    names = [name for name in datasheet.HEADROOM if not name.startswith("bleed")]
    lines = [f"{name} = 0.5" for name in names] + [f"bleed1_vsg_v = {bleed1}", f"bleed2_vsg_v = {bleed2}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_bleeds_off_named_by_the_headroom_figures(tmp_path):
    write_headroom(tmp_path / "ac" / "tt", 0.56, 0.47)
    write_headroom(tmp_path / "ac" / "ff_cold", 0.50, 0.03)
    write_headroom(tmp_path / "ac" / "ff_hot", 0.02, 0.05)
    headroom = datasheet.headroom_figures(tmp_path, ["tt", "ff_cold", "ff_hot"])
    text = datasheet.bleeds_off(headroom)
    assert text.startswith("The stage 1 bleed is off at ff_hot. The stage 2 bleed is off at ff_cold, ff_hot,")
    assert datasheet.bleeds_off({"tt": headroom["tt"]}) == "Both bleeds carry current at every corner."


def test_model_parameters_read_from_the_model():
    names = [name for name, _ in datasheet.model_parameters()]
    assert names[:3] == ["vin", "rin", "zt"]
    assert "ks" in names and "in_white" in names


def test_six_spirals_read_from_the_top_level():
    found = dict(datasheet.spirals())
    assert found["XL1m"] == found["XL1r"]
    assert found["XL2m"] == found["XL2r"] == "0.30n"


def test_rows_carry_their_words():
    rows = dict((row.name, about) for row, about in datasheet.spec_rows())
    assert rows["model_bandwidth"].startswith("Model -3 dB bandwidth")


def write_complex(path, freq, values):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{f:g} {v.real:g} {f:g} {v.imag:g}\n" for f, v in zip(freq, values)))


def test_supply_band_error_of_a_known_difference(tmp_path):
    import numpy as np
    freq = np.geomspace(1e5, 1e10, 51)
    write_complex(tmp_path / "sample_3" / "front_supply.dat", freq, np.full(freq.size, 0.01 + 0j))
    model = np.where(freq > 2e9, 0.1, 0.02) + 0j
    write_complex(tmp_path / "model_supply.dat", freq, model)
    # 6.02 dB inside 1 MHz to 1 GHz; the 20 dB above 2 GHz lies outside the band
    assert datasheet.supply_band_error(tmp_path, 3) == pytest.approx(6.0206, abs=1e-3)


def test_supply_band_error_of_a_garbled_file_fails(tmp_path):
    (tmp_path / "sample_1").mkdir()
    (tmp_path / "sample_1" / "front_supply.dat").write_text("1e6 0.01\n")
    (tmp_path / "model_supply.dat").write_text("1e6 0.01 1e6 0\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.supply_band_error(tmp_path, 1)


def test_mismatch_table_gives_each_spread():
    row = Row("transimpedance_mismatch", "ac.zt_dbohm", "dBOhm", low=55, samples=3)
    values = {"transimpedance_mismatch": [("tt sample 1", 56.0), ("tt sample 2", 54.0), ("tt sample 3", 55.0)]}
    text = datasheet.mismatch_table([(row, "Transimpedance")], values, ["tt", "ss_hot"])
    print(text)
    assert "| Transimpedance (dBOhm) | tt | 3 | 54 | 56 | 55 | 1 | at least 55 dBOhm | 1 |" in text
    assert "ss_hot" not in text
    with pytest.raises(datasheet.DatasheetError):
        datasheet.mismatch_table([(row, "Transimpedance")], {}, ["tt"])
