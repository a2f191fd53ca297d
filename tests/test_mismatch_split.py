"""Tests of the mismatch split's netlist switches"""

import pytest

from seitia import mismatch_split

CHAIN = """* chain
.subckt seitia_chain in d1 vb1 vdd vss
X1 in d1 f1 vdd vss seitia_stage w=10u ng=4
XB1 d1 vb1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 $ bleed
.ends seitia_chain
"""


def test_chain_devices_take_the_side():
    print("switching a chain")
    text, switched, bias = mismatch_split.switch_netlist(CHAIN)
    assert switched == 1 and bias == []
    assert ".subckt seitia_chain in d1 vb1 vdd vss side=1" in text
    assert "seitia_stage w=10u ng=4 side={side}" in text
    assert "mm_ok={mm_bleed*side} $ bleed" in text


def test_bias_devices_get_a_switch_each():
    print("switching a bias cell")
    netlist = ".subckt seitia_bias a b\nXM1 a a b b sg13_lv_nmos w=1u l=1u\nXRB a b b rppd w=1u l=2u\n.ends\n"
    text, switched, bias = mismatch_split.switch_netlist(netlist)
    assert switched == 2 and bias == ["mm_bias_xm1", "mm_bias_xrb"]
    assert "mm_ok={mm_bias_xm1}" in text


def test_unknown_block_fails():
    print("switching an unknown block")
    with pytest.raises(mismatch_split.SplitError):
        mismatch_split.switch_netlist(".subckt other a b\nXM1 a a b b sg13_lv_nmos w=1u l=1u\n.ends\n")


def test_device_with_its_own_switch_fails():
    print("switching a device that sets mm_ok")
    with pytest.raises(mismatch_split.SplitError):
        mismatch_split.switch_netlist(".subckt seitia_servo a b\nXM1 a a b b sg13_lv_nmos w=1u mm_ok=1\n.ends\n")


def test_spread_needs_two_samples():
    print("spread of one sample")
    assert mismatch_split.spread([1.0, 3.0])[:2] == (1.0, 3.0)
    with pytest.raises(mismatch_split.SplitError):
        mismatch_split.spread([1.0])
