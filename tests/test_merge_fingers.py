# ==============================================================================
# test_merge_fingers.py  Tests of the extracted-netlist finger merge
# ==============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

from merge_fingers import merge, number, parse  # noqa: E402

NETLIST = """.subckt cell a b y vdd vss
X1 y a vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 vss a y vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X3 y b vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X4 y a vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
Cw0 y vss 1.5e-15
.ends
""".splitlines()


def mos(lines):
    return [parse(line) for line in lines if parse(line) is not None]


def test_fingers_with_the_same_nets_merge_whichever_side_is_the_drain():
    merged = mos(merge(NETLIST))
    first = [device for device in merged if device[0] == "X1"][0]
    assert first[3]["ng"] == "2"
    assert number(first[3]["w"]) == 10e-6
    assert number(first[3]["ad"]) == 1.9e-12


def test_other_gate_or_length_stays_apart():
    assert [device[0] for device in mos(merge(NETLIST))] == ["X1", "X3", "X4"]


def test_capacitors_and_subcircuit_lines_are_kept():
    merged = merge(NETLIST)
    assert "Cw0 y vss 1.5e-15" in merged
    assert merged[0] == ".subckt cell a b y vdd vss" and merged[-1] == ".ends"
