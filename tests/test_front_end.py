"""Tests of the whole-front-end step runs"""

import pytest

from seitia import front_end
from seitia.stage_model import ModelError

NETLIST = """* spirals
XL1m f1m inp vss seitia_spiral l=3.55n
XL2m f2m d1m vss seitia_spiral l=0.30n
XL1r f1r inr vss seitia_spiral l=3.55n
XL2r f2r d1r vss seitia_spiral l=0.30n
"""


def test_spirals_are_set_in_both_chains():
    text = front_end.with_spirals(NETLIST, [3.91e-9, 0.3e-9])
    assert text.count("l=3.9100n") == 2 and text.count("l=0.3000n") == 2 and "3.55n" not in text


def test_a_missing_replica_spiral_fails():
    with pytest.raises(ModelError, match="stage 2"):
        front_end.with_spirals(NETLIST.replace("XL2r", "XQ2r"), [3.91e-9, 0.3e-9])


def test_overshoot_is_read_from_the_run_folder(tmp_path):
    folder = tmp_path / "spec" / "pulse" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("peak_error_db = 0.18\novershoot_pct = 0.547\n")
    assert front_end.read_overshoot(tmp_path, "tt") == pytest.approx(0.547)


@pytest.mark.parametrize("text", [None, "peak_error_db = 0.18\n"])
def test_a_run_without_the_figure_fails(tmp_path, text):
    folder = tmp_path / "spec" / "pulse" / "tt"
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "post.log").write_text(text)
    with pytest.raises(ModelError):
        front_end.read_overshoot(tmp_path, "tt")
