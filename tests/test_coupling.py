"""Tests of the wiring capacitance reader on small extracted netlists."""

import pytest

from seitia import coupling

NETLIST = """* extracted
.subckt core inp d1m d3m vdd vss
X0 d1m inp vss vss sg13_lv_nmos ad=0.47p pd=2.9u as=0.47p ps=2.9u w=2.5u l=0.13u
X1 vss inp d1m vss sg13_lv_nmos w=2.5u l=0.13u
X2 d1m vb vdd vdd sg13_lv_pmos w=5u l=0.13u
X3 d3m d1m vss vss sg13_lv_nmos w=3u l=0.13u
X4 vss vss vss vss sg13_lv_nmos w=2.5u l=0.13u
X5 d1m inp tail vss sg13_lv_nmos w=7u l=0.13u
C0 d3m inp 1.5e-15
C1 inp d3m 0.5f
C2 d3m vss 40e-15
C3 inp
+ vdd 3e-15
C4 d1m net_3_4 2f
C5 d1m vss 4f
C6 d1m xmain_fh 1f
.ends core
"""


def test_sums_both_orders():
    assert coupling.coupling(NETLIST, "d3m", "inp") == pytest.approx(2.0e-15)
    assert coupling.coupling(NETLIST, "inp", "d3m") == pytest.approx(2.0e-15)


def test_other_pairs_kept_apart():
    assert coupling.coupling(NETLIST, "inp", "vdd") == pytest.approx(3e-15)
    assert coupling.coupling(NETLIST, "d3m", "vdd") == 0.0


def test_partners_lump_inner_nets():
    split = coupling.partners(NETLIST, "d1m")
    assert split == pytest.approx({"vss": 4e-15, "inner": 3e-15})
    assert coupling.partners(NETLIST, "inp") == pytest.approx({"d3m": 2e-15, "vdd": 3e-15})


def test_report_puts_the_largest_partner_first():
    line = coupling.report(NETLIST, ["inp"])[0]
    assert line.startswith("inp: 5.00 fF")
    assert line.index("vdd 3.00") < line.index("d3m 2.00")


def test_widths_by_role():
    widths = coupling.device_widths(NETLIST, "d1m")
    assert widths == pytest.approx({"nmos_drain": 5.0, "pmos_drain": 5.0, "gate": 3.0})
    assert coupling.device_widths(NETLIST, "inp") == pytest.approx({"nmos_drain": 0.0, "pmos_drain": 0.0, "gate": 12.0})


def test_fit_recovers_known_figures():
    truth = {"nmos_drain": 0.04, "pmos_drain": 0.03, "gate": 0.07, "net": 2.0}
    rows = []
    for nmos, pmos, gate in [(160, 190, 95), (95, 87, 39), (39, 0, 0), (0, 0, 160), (120, 190, 70), (160, 140, 95)]:
        widths = {"nmos_drain": nmos, "pmos_drain": pmos, "gate": gate}
        farads = (sum(truth[key] * value for key, value in widths.items()) + truth["net"]) * 1e-15
        rows.append((widths, farads))
    figures, residual = coupling.fit_per_um(rows)
    assert figures == pytest.approx(truth, abs=1e-9)
    assert max(abs(residual)) < 1e-9

    # swapping the drain kinds swaps their figures
    swapped = [({"nmos_drain": w["pmos_drain"], "pmos_drain": w["nmos_drain"], "gate": w["gate"]}, f) for w, f in rows]
    figures, _ = coupling.fit_per_um(swapped)
    assert figures["nmos_drain"] == pytest.approx(0.03) and figures["pmos_drain"] == pytest.approx(0.04)


def test_fit_refuses_rows_that_fix_nothing_apart():
    rows = [({"nmos_drain": 10 * k, "pmos_drain": 10 * k, "gate": 0.0}, k * 1e-15) for k in range(1, 6)]
    with pytest.raises(ValueError, match="do not fix"):
        coupling.fit_per_um(rows)


def test_missing_net_fails():
    with pytest.raises(ValueError, match="no net d2m"):
        coupling.coupling(NETLIST, "d2m", "inp")
    with pytest.raises(ValueError, match="no net d2m"):
        coupling.partners(NETLIST, "d2m")


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        coupling.coupling(NETLIST.replace("1.5e-15", "1.5x-15"), "d3m", "inp")
    with pytest.raises(ValueError):
        coupling.device_widths(NETLIST.replace("w=3u", "w=3q"), "d1m")


def test_missing_file_fails(tmp_path, capsys):
    assert coupling.main([str(tmp_path / "none.spice"), "d3m", "inp"]) == 1
    assert "missing" in capsys.readouterr().err


def test_command_prints_each_net(tmp_path, capsys):
    path = tmp_path / "core.spice"
    path.write_text(NETLIST)
    assert coupling.main([str(path), "inp", "d1m", "--pair", "d3m", "inp"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["inp: 5.00 fF (vdd 3.00, d3m 2.00)", "d1m: 7.00 fF (vss 4.00, inner 3.00)", "coupling_d3m_inp_ff = 2"]
