import os

import pytest

from buckhold import netlist

CASE = os.path.join(os.path.dirname(__file__), "cases", "flatten.spice")


def test_devices_under_root_with_vector_names():
    with open(CASE) as handle:
        found = netlist.devices(handle.read(), "xdut")
    names = {path: nodes for path, _, nodes in found}
    assert set(names) == {"xdut.x1.xp", "xdut.x1.xn", "xdut.x2.xp", "xdut.x2.xn"}
    assert names["xdut.x1.xn"] == ["xdut.n1", "in", "vx", "vx"]
    assert names["xdut.x2.xn"] == ["out", "xdut.n1", "0", "0"]
    assert names["xdut.x2.xp"] == ["out", "xdut.n1", "vddh", "vddh"]


def test_missing_subcircuit_fails():
    with pytest.raises(netlist.NetlistError, match="not defined"):
        netlist.devices("xdut a b nosuch\n", "xdut")


def test_wrong_port_count_fails():
    text = ".subckt two A B\n.ends\nxdut a two\n"
    with pytest.raises(netlist.NetlistError, match="ports"):
        netlist.devices(text, "xdut")


def test_missing_root_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.devices(".subckt two A B\n.ends\n", "xdut")
