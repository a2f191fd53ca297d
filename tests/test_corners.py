"""Tests of the corner table"""

import pytest

from seitia import corners
from seitia.corners import ConfigError

LIMITS = """kind = "models"
kit = "{kit}"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
{temp}res = "wcs"
cap = "wcs"
hbt = "wcs"
"""


def write_project(root, kit="ihp-sg13g2", temp="temp = -40\n"):
    (root / "signoff").mkdir()
    (root / "signoff" / "x.limits.toml").write_text(LIMITS.format(kit=kit, temp=temp))
    (root / "signoff" / "x.toml").write_text('include = "signoff/x.limits.toml"\nname = "x"\n')
    return root / "signoff" / "x.toml"


def fake_kit(root, monkeypatch):
    models = root / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(root / "pdk"))
    return models


def test_real_configuration_has_the_locked_corners_and_three_crossings():
    found = corners.read_corners()
    expected = {
        "tt": ("tt", 1.2, 27, "typ"),
        "ss_cold": ("ss", 1.08, -40, "wcs"),
        "ss_hot": ("ss", 1.08, 105, "wcs"),
        "ff_cold": ("ff", 1.32, -40, "bcs"),
        "ff_hot": ("ff", 1.32, 105, "bcs"),
        "ff_hot_1v08": ("ff", 1.08, 105, "bcs"),
        "ss_cold_bcs": ("ss", 1.08, -40, "bcs"),
        "ss_hot_bcs": ("ss", 1.08, 105, "bcs"),
    }
    assert list(found) == list(expected)
    for name, (process, vdd, temp, passives) in expected.items():
        corner = found[name]
        print(f"{name}: {corner.describe()}")
        assert (corner.process, corner.vdd, corner.temp) == (process, vdd, temp)
        assert corner.res == corner.cap == corner.hbt == passives
        assert corner.kit == "ihp-sg13g2"


def test_included_corners_are_read(tmp_path):
    found = corners.read_corners(write_project(tmp_path), tmp_path)
    assert list(found) == ["tt", "ss_cold"]
    assert found["ss_cold"].temp == -40


def test_missing_field_fails(tmp_path):
    with pytest.raises(ConfigError, match="ss_cold has no temp"):
        corners.read_corners(write_project(tmp_path, temp=""), tmp_path)


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(ConfigError, match="nokit"):
        corners.read_corners(write_project(tmp_path, kit="nokit"), tmp_path)


def test_missing_or_garbled_configuration_fails(tmp_path):
    with pytest.raises(ConfigError, match="no configuration"):
        corners.read_corners(tmp_path / "absent.toml", tmp_path)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = tt\n")
    with pytest.raises(ConfigError, match="not valid TOML"):
        corners.read_corners(garbled, tmp_path)


def test_bad_values_fail(tmp_path):
    path = write_project(tmp_path)
    limits = tmp_path / "signoff" / "x.limits.toml"
    for old, new in [('res = "wcs"', 'res = "slow"'), ('process = "ss"', 'process = "xx"'),
                     ("vdd = 1.08", 'vdd = "1.08"'), ('hbt = "wcs"', 'hbt = "wcs"\nbias = 3')]:
        text = limits.read_text()
        limits.write_text(text.replace(old, new))
        with pytest.raises(ConfigError):
            corners.read_corners(path, tmp_path)
        limits.write_text(text)


def test_an_include_cannot_override(tmp_path):
    path = write_project(tmp_path)
    path.write_text(path.read_text() + 'kit = "nokit"\n')
    with pytest.raises(ConfigError, match="kit is set twice"):
        corners.read_corners(path, tmp_path)


def test_vary_changes_one_field():
    tt = corners.read_corners()["tt"]
    low = corners.vary(tt, "tt_1v08", vdd=1.08)
    assert (low.name, low.vdd, low.temp, low.process, low.res) == ("tt_1v08", 1.08, 27, "tt", "typ")
    assert tt.vdd == 1.2
    with pytest.raises(ConfigError):
        corners.vary(tt, "bad", res="typical")
    with pytest.raises(ConfigError):
        corners.vary(tt, "bad", kit="nokit")


def test_kit_header_matches_the_corner(tmp_path, monkeypatch):
    models = fake_kit(tmp_path, monkeypatch)
    found = corners.read_corners()
    lines = corners.kit_header(found["ss_cold"]).splitlines()
    assert lines[1:] == [
        f".lib {models}/cornerMOSlv.lib mos_ss",
        f".lib {models}/cornerMOShv.lib mos_ss",
        f".lib {models}/cornerRES.lib res_wcs",
        f".lib {models}/cornerCAP.lib cap_wcs",
        f".lib {models}/cornerHBT.lib hbt_wcs",
        f".lib {models}/cornerDIO.lib dio_ss",
        f".include {models}/sg13g2_bondpad.lib",
        ".temp -40",
        ".param vdd=1.08",
    ]
    fast_transistors = corners.kit_header(corners.vary(found["tt"], "tt_ff", process="ff"))
    assert "mos_ff" in fast_transistors and "res_typ" in fast_transistors and "dio_ff" in fast_transistors


def test_kit_header_needs_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ConfigError, match="PDK_ROOT"):
        corners.kit_header(corners.read_corners()["tt"])


def test_written_configuration_reads_back(tmp_path):
    path = write_project(tmp_path)
    locked = corners.read_corners(path, tmp_path)
    extra = [corners.vary(locked["ss_cold"], "ss_cold_bcs", res="bcs", cap="bcs", hbt="bcs")]
    every = corners.write_config(tmp_path / "build" / "more.toml", "signoff/x.toml", extra, tmp_path)
    assert list(every) == ["tt", "ss_cold", "ss_cold_bcs"]
    assert every["ss_cold_bcs"] == extra[0]


def test_crossings_take_the_combinations_left_out():
    found = {corner.name: corner for corner in corners.crossings(corners.read_corners())}
    assert [(c.process, c.temp, c.vdd, c.res, c.cap, c.hbt) for c in found.values()] == [
        ("ff", 105, 1.08, "bcs", "bcs", "bcs"),
        ("ss", -40, 1.08, "bcs", "bcs", "bcs"),
        ("ff", -40, 1.32, "wcs", "wcs", "wcs"),
    ]


def test_sensitivity_steps_move_one_factor():
    tt = corners.read_corners()["tt"]
    for factor, corner in corners.sensitivity_steps(tt):
        moved = [key for key in corners.VARIED if getattr(corner, key) != getattr(tt, key)]
        moved += sorted(corner.params)
        print(f"{factor}: {corner.name} moves {', '.join(moved)}")
        assert moved in (["process"], ["vdd"], ["temp"], ["res", "cap"], ["rsh_rsil"], ["rsh_rppd"], ["rsh_rhigh"])
