"""Tests of the runs at extra corners"""

import math

import pytest

from seitia import corner_runs, corners, crossings, sensitivity
from seitia.corner_runs import Row, RunError

LOG = """Doing analysis at TEMP = 105.000000 and TNOM = 27.000000
zt_dbohm = 51.25
ramp_late           =  4.359551e-05 from=  5.500000e-05 to=  6.000000e-05
ugf_dark_hz         =  7.729961e+04
note = pending
"""


def write_run(folder, zt="51.25", judged="51.25", where="tt", post="bw_ghz = 6.89\n"):
    run = folder / "spec" / "ac" / "tt"
    run.mkdir(parents=True)
    (run / "run.log").write_text(LOG.replace("51.25", zt))
    (run / "post.log").write_text(post)
    (folder / "spec" / "values.csv").write_text(f"row,where,value,unit,netlist\ntransimpedance,{where},{judged},dBOhm,schematic\n")


def test_printed_figures_are_read():
    found = corner_runs.read_printed(LOG)
    print(found)
    assert found == {"zt_dbohm": 51.25, "ramp_late": 4.359551e-05, "ugf_dark_hz": 7.729961e04}


def test_a_figure_printed_twice_differently_fails():
    with pytest.raises(RunError, match="twice"):
        corner_runs.read_printed("gain = 1\ngain = 2\n")


def test_a_figure_printed_again_with_fewer_digits_is_read_once():
    assert corner_runs.read_printed("gain = 1.951953e+01\ngain = 19.5195\n") == {"gain": 19.5195}


def test_rows_judge_both_bounds():
    low = Row("transimpedance", "ac.zt_dbohm", "dBOhm", low=55)
    high = Row("peaking", "ac.peaking_db", "dB", high=2)
    assert low.meets(55.0) and low.meets(58.0) and not low.meets(54.9)
    assert high.meets(-1.0) and high.meets(2.0) and not high.meets(2.1)
    assert not low.meets(math.nan)
    assert low.limit() == "at least 55 dBOhm"


def test_run_folder_is_read(tmp_path):
    write_run(tmp_path)
    row = Row("transimpedance", "ac.zt_dbohm", "dBOhm", low=55)
    figures = corner_runs.read_run(tmp_path, "ac", "tt", [row])
    assert figures["zt_dbohm"] == 51.25 and figures["bw_ghz"] == 6.89


@pytest.mark.parametrize("change", [{"zt": "nan"}, {"judged": "48.7"}, {"where": "ss_cold"}, {"post": "zt_dbohm = 50\n"}])
def test_run_folder_that_disagrees_fails(tmp_path, change):
    write_run(tmp_path, **change)
    row = Row("transimpedance", "ac.zt_dbohm", "dBOhm", low=55)
    with pytest.raises(RunError):
        corner_runs.read_run(tmp_path, "ac", "tt", [row])


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(RunError, match="no run log"):
        corner_runs.read_run(tmp_path, "ac", "tt", [])


def test_summary_count():
    text = "ac tt: load1_v=0.576, zt_dbohm=51.253, bw_ghz=6.8859\nrow transimpedance, missed"
    assert corner_runs.summary_count(text, "ac", "tt") == 3
    assert corner_runs.summary_count("loop tt: a=1, b=2 and 4 more", "loop", "tt") == 6
    assert corner_runs.summary_count("loop tt: ugf=none, a=1, b=2 and 4 more", "loop", "tt") == 6
    with pytest.raises(RunError):
        corner_runs.summary_count("ac tt: ngspice: Error: no such vector", "ac", "tt")
    with pytest.raises(RunError):
        corner_runs.summary_count("SIGNOFF ERROR: there is no corner x", "ac", "x")


def test_sensitivity_changes_keep_their_sign():
    tt = corners.read_corners()["tt"]
    reference = {"zt_dbohm": 51.0, "bw_ghz": 7.0}
    slow = corners.vary(tt, "tt_rc_wcs", res="wcs", cap="wcs")
    fast = corners.vary(tt, "tt_rc_bcs", res="bcs", cap="bcs")
    table = sensitivity.changes(reference, [("slow", slow, {"zt_dbohm": 54.0, "bw_ghz": 5.0}),
                                            ("fast", fast, {"zt_dbohm": 48.0, "bw_ghz": 10.0})])
    assert [(row[3], row[5]) for row in table] == [(3.0, -2.0), (-3.0, 3.0)]
    with pytest.raises(RunError):
        sensitivity.changes(reference, [("slow", slow, {"zt_dbohm": 54.0})])


def test_block_benches_add_benches_with_a_cell():
    configured = {"ac": {}, "startup": {}, "loop": {}, "model": {"cell": "seitia_core"}}
    chosen = crossings.block_benches(configured)
    assert chosen[-1] == ("seitia_core", "model") and len(chosen) == 4
    with pytest.raises(corners.ConfigError):
        crossings.block_benches({"ac": {}, "loop": {}})


def test_generated_configuration_holds_every_corner(tmp_path):
    every = corner_runs.generate(tmp_path / "corners.toml")
    assert list(every)[:5] == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert {"tt_1v08", "tt_mos_ff", "ff_hot_1v08", "ss_cold_bcs", "ff_cold_wcs"} <= set(every)
    found = corner_runs.rows(tmp_path / "corners.toml")
    assert found["transimpedance"].low == 55 and found["peaking"].high == 2


def test_netlist_words_name_the_drawn_cells(tmp_path):
    config = tmp_path / "a.toml"
    config.write_text('[[cell]]\nname = "core"\nlayout = "build/gds/core.gds"\n\n[[cell]]\nname = "loop"\n')
    assert corner_runs.netlists(config, tmp_path).startswith("with core extracted from its drawn layout")
    config.write_text('[[cell]]\nname = "loop"\n')
    assert corner_runs.netlists(config, tmp_path) == "on the schematic netlists"


def test_command_bench_log_is_read(tmp_path):
    row = corner_runs.Row("model_bandwidth", "model.bw_error_pct", "%", high=10)
    run = tmp_path / "spec" / "model" / "tt"
    run.mkdir(parents=True)
    (run / "command.log").write_text("model: fitting at tt\nbw_error_pct = 0.5\n")
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nmodel_bandwidth,tt,0.5,%,schematic\n")
    assert corner_runs.read_run(tmp_path, "model", "tt", [row])["bw_error_pct"] == 0.5


def test_block_bench_with_a_list_of_cells_is_named_by_them():
    configured = {"ac": {}, "startup": {}, "loop": {}, "model": {"cell": ["seitia_core", "seitia_spiral"]}}
    assert ("seitia_core, seitia_spiral", "model") in crossings.block_benches(configured)


def write_sampled_run(folder, values):
    run = folder / "spec" / "ac" / "tt"
    run.mkdir(parents=True)
    (run / "run.log").write_text("zt_dbohm = 56.0\n")
    lines = ["row,where,value,unit,netlist", "transimpedance,tt,56.0,dBOhm,schematic"]
    lines += [f"transimpedance_mismatch,tt sample {k},{value},dBOhm,schematic" for k, value in enumerate(values, 1)]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def test_sampled_row_takes_its_worst_sample(tmp_path):
    write_sampled_run(tmp_path, [55.6, 54.7, 56.1])
    rows = [Row("transimpedance", "ac.zt_dbohm", "dBOhm", low=55),
            Row("transimpedance_mismatch", "ac.zt_dbohm", "dBOhm", low=55, samples=3)]
    sampled = {}
    figures = corner_runs.read_run(tmp_path, "ac", "tt", rows, sampled)
    assert figures["zt_dbohm"] == 56.0 and sampled == {"transimpedance_mismatch": 54.7}
    assert Row("peaking_mismatch", "ac.peaking_db", "dB", high=2, samples=2).worst([1.1, 1.7]) == 1.7


def test_sampled_row_with_missing_samples_fails(tmp_path):
    write_sampled_run(tmp_path, [55.6, 54.7])
    rows = [Row("transimpedance_mismatch", "ac.zt_dbohm", "dBOhm", low=55, samples=3)]
    with pytest.raises(RunError, match="2 samples"):
        corner_runs.read_run(tmp_path, "ac", "tt", rows, {})


def test_block_benches_add_every_bench_with_a_row():
    configured = {"ac": {}, "startup": {}, "loop": {}, "noise": {}, "pulse": {}, "load": {}}
    chosen = crossings.block_benches(configured, {"ac", "noise", "pulse"})
    assert [bench for _, bench in chosen] == ["ac", "startup", "loop", "noise", "pulse"]


def test_bench_of_sampled_rows_alone_needs_no_nominal_run(tmp_path):
    (tmp_path / "spec" / "supply").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"supply_rejection,tt sample {k},{-30 - k},dB,schematic" for k in (1, 2)]
    (tmp_path / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    row = Row("supply_rejection", "supply.gain_db", "dB", high=-20, samples=2)
    sampled = {}
    assert corner_runs.read_run(tmp_path, "supply", "tt", [row], sampled) == {}
    assert sampled == {"supply_rejection": -31.0}
    with pytest.raises(RunError):
        corner_runs.read_run(tmp_path, "supply", "tt", [Row("gain", "supply.gain_db", "dB", high=-20)], {})
