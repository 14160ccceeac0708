"""Netlist lookup and known offset tests."""

from pathlib import Path

import pytest

from nuklo import netlist

CASES = Path(__file__).parent / "cases" / "netlist"


@pytest.fixture
def design():
    cells = netlist.parse((CASES / "cells.spice").read_text())
    return netlist.Design(cells, (CASES / "top.spice").read_text(), ["vdd", "0", "rfp", "lop", "ifp"])


def test_devices_and_kinds(design):
    block = design.cells["blk"]
    assert set(block.devices) == {"xm3", "xm1", "x7", "xm2", "x9"}
    assert block.devices["xm3"].kind == "mos" and block.devices["xm3"].gate == "gbp_int"
    assert block.devices["x7"].kind == "resistor" and block.devices["x7"].params == {"l": 10.8}
    assert block.devices["x9"].kind == "other"
    # A MOS touches by its channel only, never by its body
    assert block.devices["xm2"].touches("sp", "bsp") and not block.devices["xm2"].touches("vdd")


def test_node_names_from_the_bench(design):
    path = design.path_of("blk")[0]
    assert design.node("blk", path, "xmid") == "xdut.xblk.xmid"
    assert design.node("blk", path, "sn") == "xdut.sn"
    assert design.node("blk", path, "sp") == "rfp"
    assert design.node("blk", path, "vss") == "0"
    assert design.path_of("drv") == ["xdut.xd1", "xdut.xd2"]
    assert design.node("drv", "xdut.xd2", "inp") == "xdut.lo1"


def test_gate_offset_reroutes_one_terminal(design):
    device = design.cells["blk"].devices["xm1"]
    offset = netlist.Offset(device, 1, "gate", "os1")
    text = netlist.insert_offsets((CASES / "cells.spice").read_text(), [offset])
    assert "XM1 xmid gbp__os1 SN VSS sky130_fd_pr__nfet_01v8" in text
    assert text.count("__os1") == 1
    # A threshold raised by 2 mV holds the gate 2 mV under its net
    sources = netlist.offset_sources(design, [offset], {"os1_0": 2e-3})
    assert sources == "vos1_0 xdut.xblk.gbp__os1 lop dc -0.002\n"
    assert netlist.alter_line(offset, 0, 2e-3) == "alter vos1_0 dc = -0.002"


def test_series_offset_at_every_instance(design):
    device = design.cells["drv"].devices["xm1"]
    offset = netlist.Offset(device, 0, "series", "os2")
    lines = netlist.offset_sources(design, [offset], {"os2_1": 10.0}).splitlines()
    assert lines == ["ros2_0 xdut.xd1.out__os2 xdut.lo1 0.001", "ros2_1 xdut.xd2.out__os2 xdut.lo2 10.001"]
    assert netlist.alter_line(offset, 1, 10.0) == "alter ros2_1 = 10.001"


def test_find_and_other(design):
    block = design.cells["blk"]
    switch = netlist.find(block, lambda d: d.kind == "mos" and d.gate == "gbp", "switch on gbp")[0]
    assert switch.name == "xm1" and netlist.other(switch, "sn") == "xmid"
    with pytest.raises(netlist.NetlistError):
        netlist.find(block, lambda d: d.kind == "mos", "devices")
    with pytest.raises(netlist.NetlistError):
        netlist.other(switch, "vdd")


def test_missing_device_or_cell_fails(design):
    ghost = netlist.Device("blk", "xm9", ["a", "b", "c", "d"], "sky130_fd_pr__nfet_01v8", {})
    with pytest.raises(netlist.NetlistError):
        netlist.insert_offsets((CASES / "cells.spice").read_text(), [netlist.Offset(ghost, 1, "gate", "os")])
    with pytest.raises(netlist.NetlistError):
        design.path_of("nokit_cell")


def test_garbled_netlist_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.parse((CASES / "garbled.spice").read_text())
    with pytest.raises(netlist.NetlistError):
        netlist.parse("* no cell here\n")


def test_bench_nets_must_match_ports():
    cells = netlist.parse((CASES / "cells.spice").read_text())
    with pytest.raises(netlist.NetlistError):
        netlist.Design(cells, (CASES / "top.spice").read_text(), ["vdd", "0"])
