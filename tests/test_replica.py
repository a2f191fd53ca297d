"""Tests of the replica share"""

import pytest

from seitia import replica

CURRENTS = """\
supply_a = 1.0e-02
main1_a = 2.0e-03
main2_a = 1.0e-03
main3_a = 1.0e-03
replica1_a = 2.0e-03
replica2_a = 1.5e-03
replica3_a = 1.0e-03
main_sink_a = 1.0e-04
replica_sink_a = 5.0e-04
"""

# Output noise 5 V: 3 V from the replica chain and 4 V from the main chain, as powers
NOISE = """\
onoise_total = 5.0
onoise_total_n.xdut.xopen.xcore.xreplica.x1.xm1.nsg13_lv_nmos = 3.0
onoise_total_n.xdut.xopen.xcore.xreplica.x1.xm1.nsg13_lv_nmos_idid = 2.9
onoise_total_n.xdut.xopen.xcore.xreplica.x1.xm1.nsg13_lv_nmos_flicker = 0.5
onoise_total_n.xdut.xopen.xcore.xmain.x2.xrl.nr1 = 4.0
onoise_total_n.xdut.xopen.xcore.xmain.x2.xrl.nr1_body thermal noise = 4.0
"""


def test_known_shares():
    result = replica.shares(replica.read_values(CURRENTS + NOISE))
    assert result["replica_chain_ma"] == pytest.approx(5.0)
    assert result["main_chain_ma"] == pytest.approx(4.1)
    assert result["replica_power_pct"] == pytest.approx(50.0)
    assert result["noise_pct"]["replica chain"] == pytest.approx(36.0)
    assert result["noise_pct"]["main chain"] == pytest.approx(64.0)


def test_single_sources_are_not_counted_twice():
    totals = replica.device_noise(replica.read_values(NOISE))
    assert sorted(totals.values()) == [3.0, 4.0]


def test_noise_that_does_not_add_up_fails():
    with pytest.raises(replica.ReplicaError, match="adds up"):
        replica.shares(replica.read_values(CURRENTS + NOISE.replace("= 5.0", "= 10.0")))


def test_missing_current_fails():
    text = CURRENTS.replace("replica2_a = 1.5e-03\n", "") + NOISE
    with pytest.raises(replica.ReplicaError, match="replica2_a"):
        replica.shares(replica.read_values(text))


def test_garbled_number_is_not_read():
    values = replica.read_values("supply_a = 1.0e-0x\n")
    assert "supply_a" not in values
    with pytest.raises(replica.ReplicaError):
        replica.shares(values)


def test_bias_group_does_not_take_the_chains():
    assert replica.group_of("xdut.xopen.xcore.xreplica.x1.xm1.nsg13_lv_nmos") == "replica chain"
    assert replica.group_of("xdut.xopen.xcore.xbias.xm1.nsg13_lv_nmos") == "bias"
