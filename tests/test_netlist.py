"""Hdl21 and the plain SPICE writer give the same subcircuit."""
import pytest

from mcs import netlist


@pytest.mark.parametrize("cell", ["mcs_dfftspc_1", "mcs_tap"])
def test_writers_agree(cell):
    net = netlist.load(cell)
    assert netlist.hdl21_available()
    a = netlist.parse_spice(netlist.spice(net, "hdl21"))
    b = netlist.parse_spice(netlist.spice(net, "plain"))
    assert a == b
    assert a[0] == net.ports
    assert len(a[1]) == len(net.devices)


def test_sizes_reach_both_writers():
    net = netlist.load("mcs_dfftspc_1", {"wn1": 0.32})
    for writer in ("hdl21", "plain"):
        devs = netlist.parse_spice(netlist.spice(net, writer))[1]
        assert devs["MN1"] == ("n", "X", "D", "VSS", "VSS", 0.32, 0.13)


def test_fallback_when_hdl21_missing(monkeypatch):
    monkeypatch.setattr(netlist, "hdl21_available", lambda: False)
    text = netlist.spice(netlist.load("mcs_dfftspc_1"))
    assert "plain SPICE writer" in text


def test_unknown_parameter_names_the_file():
    with pytest.raises(netlist.InputError, match=r"netlist\.py.*unknown size parameter 'wq'"):
        netlist.load("mcs_dfftspc_1", {"wq": 1})


def test_cdl_has_every_device_as_m_card():
    net = netlist.load("mcs_dfftspc_1")
    cdl = netlist.cdl(net, netlist.spice(net))
    cards = [l for l in cdl.splitlines() if l.startswith("M")]
    assert len(cards) == 11 and all(" sg13_lv_" in c for c in cards)
