import shutil

import pytest

from rovref import netlist

CELLS = ["tests/cases/cells/top.spice", "tests/cases/cells/leaf.spice"]
TOP_PORTS = ["vdd", "0", "vdig", "en", "vbg", "vref", "clk", "bit", "vg"]
STRESS = "tests/cases/stress"


def stress_copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(STRESS, folder)
    return folder


def walk(deck):
    subcircuits, top = netlist.read_deck(str(deck))
    nodes, cell = netlist.top_instance(top, "xdut")
    return netlist.devices(subcircuits, cell, "xdut", nodes)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# CELL FILES

def test_flatten_finds_hv_devices_only():
    cells = netlist.read_subcircuits(CELLS)
    found = netlist.devices(cells, "rovref", "xdut", TOP_PORTS, kinds=netlist.HV_MOS)
    assert found == [("xdut.xleaf.xmup", "sg13_hv_pmos", ["vref", "en", "vdd", "vdd"]),
                     ("xdut.xmtop", "sg13_hv_nmos", ["vref", "en", "0", "0"])]


def test_flatten_finds_lv_devices():
    cells = netlist.read_subcircuits(CELLS)
    found = netlist.devices(cells, "rovref", "xdut", TOP_PORTS, kinds=netlist.LV_MOS)
    assert found == [("xdut.xleaf.xmlv", "sg13_lv_nmos", ["vref", "en", "0", "0"])]


def test_wrong_port_count_fails():
    cells = netlist.read_subcircuits(CELLS)
    with pytest.raises(netlist.NetlistError):
        netlist.devices(cells, "rovref", "xdut", ["vdd", "0"])


# SIMULATED DECK

def test_deck_devices_in_terminal_order():
    assert walk(f"{STRESS}/run.sp") == [
        ("xdut.xcore.x0", "sg13_hv_nmos", ["xdut.xcore.xota_d2", "in", "xdut.xcore.xota_s", "0"]),
        ("xdut.xcore.xm1", "sg13_hv_pmos", ["xdut.mid", "xdut.xcore.xota_d2", "vdd", "vdd"]),
        ("xdut.xbuf.xup.xmp", "sg13_lv_pmos", ["out", "xdut.mid", "xdut.xbuf.xup.src", "vdig"]),
        ("xdut.xbuf.xmn", "sg13_lv_nmos", ["out", "vdig", "0", "0"]),
    ]


def test_include_outside_the_folder_is_skipped(tmp_path):
    folder = stress_copy(tmp_path)
    (tmp_path / "models.lib").write_text(".subckt sg13_hv_nmos d g s b\n")
    edit(folder / "run.sp", ".include cells.spice",
         ".include ../absent.spice\n.include ../models.lib\n.include cells.spice")
    assert len(walk(folder / "run.sp")) == 4


def test_nested_include_is_read(tmp_path):
    folder = stress_copy(tmp_path)
    edit(folder / "run.sp", '.include "core.spice"\n', "")
    edit(folder / "cells.spice", "* Own cells: top, buffer and pull-up", ".include core.spice")
    assert len(walk(folder / "run.sp")) == 4


def test_title_line_is_not_read(tmp_path):
    folder = stress_copy(tmp_path)
    text = (folder / "run.sp").read_text().splitlines()
    (folder / "run.sp").write_text("\n".join(["Xdut a b c d e nokit"] + text[1:]) + "\n")
    assert len(walk(folder / "run.sp")) == 4


@pytest.mark.parametrize("file,old,new", [
    ("core.spice", "XM1 OUT xota_d2 VDD VDD sg13_hv_pmos", "XM1 OUT xota_d2 VDD sg13_hv_pmos"),
    ("core.spice", "X0 xota_d2 VIN xota_s VSS sg13_hv_nmos", "X0 xota_d2 VIN xota_s VSS VSS sg13_hv_nmos"),
    ("cells.spice", "XMn y supply ground ground sg13_lv_nmos w=1u l=0.13u", "XMn w=1u l=0.13u"),
    ("cells.spice", "Xup supply ground a y pullup", "Xup supply ground a y pull_up"),
    ("cells.spice", "Xw_out out vss cparasitic", "Xw_out out vss nokit_cap"),
    ("cells.spice", "Xcore vdd vss in mid rovref_core", "Xcore vdd vss in rovref_core"),
    ("cells.spice", ".ends buffer", ""),
    ("cells.spice", ".ends pullup", ".ends pullup\n.subckt pullup a\n.ends"),
    ("run.sp", "Xdut vdd 0 vdig in", "Xref vdd 0 vdig in"),
    ("run.sp", "Rload out 0 10k", "Xdut vdd 0 vdig in out rovref"),
    ("run.sp", ".include cells.spice", ".include cell.spice"),
    ("run.sp", ".include cells.spice", ".include cells.spice\n.include extra.spice"),
    ("run.sp", '.include "core.spice"', ".include core.spice extra"),
])
def test_garbled_or_missing_input_fails(tmp_path, file, old, new):
    folder = stress_copy(tmp_path)
    edit(folder / file, old, new)
    with pytest.raises(netlist.NetlistError):
        walk(folder / "run.sp")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(netlist.NetlistError):
        walk(tmp_path / "run.sp")


def test_self_include_fails(tmp_path):
    folder = stress_copy(tmp_path)
    edit(folder / "cells.spice", "* Own cells: top, buffer and pull-up", ".include cells.spice")
    with pytest.raises(netlist.NetlistError):
        walk(folder / "run.sp")
