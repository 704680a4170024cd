import pytest

from scripts import netlist

CELLS = """
.subckt leaf A B VHV
XP1 A G VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XN1 G B 0 0
+ sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XN2 G B 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
.ends leaf
.subckt top VHV OUT
XL1 OUT MID VHV leaf
XL2 MID 0 VHV leaf
.ends top
"""


@pytest.fixture
def cells(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    return netlist.read_subckts(path)


def test_finds_every_5v_device_with_its_hierarchical_nodes(cells):
    devices = dict(netlist.hv_devices(cells, "top", "xdut", ["vhv", "out"]))
    assert set(devices) == {"xdut.xl1.xp1", "xdut.xl1.xn1", "xdut.xl2.xp1", "xdut.xl2.xn1"}
    assert devices["xdut.xl1.xp1"] == {"d": "out", "g": "xdut.xl1.g", "s": "vhv", "b": "vhv",
                                       "type": "p"}
    assert devices["xdut.xl1.xn1"]["g"] == "xdut.mid"
    assert devices["xdut.xl2.xn1"] == {"d": "xdut.xl2.g", "g": "0", "s": "0", "b": "0",
                                       "type": "n"}


def test_port_count_mismatch_fails(cells):
    with pytest.raises(netlist.NetlistError):
        netlist.hv_devices(cells, "top", "xdut", ["vhv"])
