# ==============================================================================
# test_simulate.py  Bench decks, mismatch headers and extracted wiring
# ==============================================================================
from pathlib import Path

import pytest

from ginslice import MeasureError
from ginslice.simulate import (BENCHES, compose, extracted, mismatch_header, net_capacitance,
                               node_voltages, nodeset, printed)

KIT = "/kit/models"
HEADER = f"""* run at tt, 1.2 V, 27 C
.lib {KIT}/cornerMOSlv.lib mos_tt
.lib {KIT}/cornerMOShv.lib mos_tt
.lib {KIT}/cornerRES.lib res_typ
.lib {KIT}/cornerCAP.lib cap_typ
.lib {KIT}/cornerHBT.lib hbt_typ
.lib {KIT}/cornerDIO.lib dio_tt
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=1.2
"""

NETLIST = """.subckt ginslice_core in1 out s1 vss
Cw1 s1 vss 10f
Cw2 out s1 2e-15
Cw3 out vss 1.5e-14
.ends ginslice_core
.subckt ginslice_tia in out vss
XM1 out in vss vss sg13_lv_nmos w=1u l=0.13u
.ends ginslice_tia
"""


# ------------------------------------------------------------------------------
# Mismatch header
# ------------------------------------------------------------------------------
def test_mismatch_header_swaps_the_five_libraries_and_the_seed():
    drawn = mismatch_header(HEADER, 17)
    assert f".lib {KIT}/cornerMOSlv.lib mos_tt_mismatch" in drawn
    assert f".lib {KIT}/cornerRES.lib res_typ_mismatch" in drawn
    assert f".lib {KIT}/cornerHBT.lib hbt_typ_mismatch" in drawn
    assert f".lib {KIT}/cornerDIO.lib dio_tt\n" in drawn
    assert ".option seed=17 method=gear reltol=1e-4" in drawn
    assert drawn.count("_mismatch") == 5


def test_mismatch_header_fails_without_a_library_or_a_seed():
    with pytest.raises(MeasureError, match="mismatch sections"):
        mismatch_header(HEADER.replace(f".lib {KIT}/cornerCAP.lib cap_typ\n", ""), 3)
    with pytest.raises(MeasureError, match="seed"):
        mismatch_header(HEADER.replace(".option seed=1 ", ".option "), 3)


# ------------------------------------------------------------------------------
# Deck composition
# ------------------------------------------------------------------------------
def test_compose_drops_cell_copies_and_makes_includes_absolute(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ginslice_core a b\n.ends\n")
    deck = compose("ac.sp", tmp_path / "header.spice", netlist)
    lines = deck.splitlines()
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert lines[2] == f".include {netlist}"
    assert not any("cells/ginslice_core.sp" in line for line in lines)
    assert f".include {(BENCHES / '../cells/ginslice_frontend.sp').resolve()}" in lines
    assert f".include {BENCHES / 'photodiode.inc'}" in lines


def test_compose_sets_parameters_and_fails_on_an_unknown_one(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    deck = compose("slice.sp", "h", netlist, parameters={"cw_slice": 4e-15, "cw_sum": 1.2e-13})
    assert ".param cw_slice=4e-15 cw_sum=1.2e-13" in deck
    with pytest.raises(MeasureError, match="no .param cw_wire"):
        compose("slice.sp", "h", netlist, parameters={"cw_wire": 1e-15})


def test_compose_fails_on_a_missing_deck(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        compose("absent.sp", "h", tmp_path / "cells.spice")


# ------------------------------------------------------------------------------
# Printed values and operating points
# ------------------------------------------------------------------------------
def test_printed_reads_one_value_and_fails_otherwise():
    assert printed("x\noffset_mv = -8.69e-01\n", "offset_mv") == pytest.approx(-0.869)
    with pytest.raises(MeasureError, match="0 times"):
        printed("offset_mv: -1\n", "offset_mv")
    with pytest.raises(MeasureError, match="2 times"):
        printed("offset_mv = 1\noffset_mv = 2\n", "offset_mv")
    with pytest.raises(MeasureError, match="not a number"):
        printed("offset_mv = nan(x)\n", "offset_mv")


RAW = """Title: offset
Date: today
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: 1
Variables:
\t0\tv(out)\tvoltage
\t1\tv(xfe.xcore.s1)\tvoltage
\t2\tvdd#branch\tcurrent
\t3\tv(xfe.xm1#dbody)\tvoltage
Values:
 0\t6.1e-01
\t5.5e-01
\t-1.9e-02
\t3.0e-01
"""


def test_node_voltages_keep_the_nodes_and_drop_branches(tmp_path):
    raw = tmp_path / "op.raw"
    raw.write_text(RAW)
    voltages = node_voltages(raw)
    assert voltages == {"out": 0.61, "xfe.xcore.s1": 0.55}
    assert nodeset(voltages) == ".nodeset v(out)=0.61\n.nodeset v(xfe.xcore.s1)=0.55\n"


def test_node_voltages_fail_on_a_missing_or_cut_file(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        node_voltages(tmp_path / "op.raw")
    raw = tmp_path / "op.raw"
    raw.write_text(RAW[:RAW.index("\t5.5e-01")])
    with pytest.raises(MeasureError, match="values for 4 variables"):
        node_voltages(raw)
    raw.write_text("Title: offset\n")
    with pytest.raises(MeasureError, match="not an ASCII raw file"):
        node_voltages(raw)


# ------------------------------------------------------------------------------
# Extracted wiring
# ------------------------------------------------------------------------------
def test_net_capacitance_sums_ground_and_coupling_capacitors():
    assert net_capacitance(NETLIST, "ginslice_core", "s1") == pytest.approx(12e-15)
    assert net_capacitance(NETLIST, "ginslice_core", "out") == pytest.approx(17e-15)
    assert extracted(NETLIST, "ginslice_core")
    assert not extracted(NETLIST, "ginslice_tia")


def test_net_capacitance_fails_without_the_cell_or_its_capacitors():
    with pytest.raises(MeasureError, match="no cell ginslice_rail"):
        net_capacitance(NETLIST, "ginslice_rail", "out")
    with pytest.raises(MeasureError, match="not an extracted netlist"):
        net_capacitance(NETLIST, "ginslice_tia", "out")
    with pytest.raises(MeasureError, match="unreadable"):
        net_capacitance(NETLIST.replace("10f", "ten"), "ginslice_core", "s1")
