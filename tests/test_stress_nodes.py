import pytest

import gen_core

CORE = """* small core
.subckt top_core in out vdd vss
xinv in mid vdd vss inverter
xbuf mid out vdd vss inverter
.ends top_core
"""

INVERTER = """* inverter
.subckt inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
+ ad=0.29 pd=2.58 as=0.29 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 pd=2.58 as=0.29 ps=2.58
.ends inverter
"""

TOP = ("top_core", {"in": "din", "out": "dout", "vdd": "vdd", "vss": "0"})


def netlist():
    return gen_core.Netlist([CORE, INVERTER])


def test_terminals_follow_the_port_order():
    devices = netlist().devices("inverter")
    assert [name for name, _, _ in devices] == ["xp", "xn"]
    assert devices[0][2] == {"d": "y", "g": "a", "s": "vdd", "b": "vdd"}
    assert devices[1][2] == {"d": "y", "g": "a", "s": "vss", "b": "vss"}


def test_nodes_resolve_through_both_levels():
    nets = netlist()
    assert nets.resolve(TOP, ["xinv"], "a") == "din"
    assert nets.resolve(TOP, ["xinv"], "y") == "xcore.mid"
    assert nets.resolve(TOP, ["xbuf"], "a") == "xcore.mid"
    assert nets.resolve(TOP, ["xbuf"], "y") == "dout"
    assert nets.resolve(TOP, ["xbuf"], "vss") == "0"


def test_pairs_cover_every_terminal_pair_once():
    pairs = gen_core.stress_pairs(netlist(), TOP, [["xinv"], ["xbuf"]])
    # xinv: gate din, drain mid, supplies vdd and 0; xbuf: gate mid, drain dout
    assert ("din", "xcore.mid") in pairs
    assert ("dout", "xcore.mid") in pairs
    assert ("din", "vdd") in pairs
    assert ("0", "dout") in pairs
    # no device spans the two supplies
    assert ("0", "vdd") not in pairs
    assert len(pairs) == len(set(pairs))
    assert all(a < b for a, b in pairs)


def test_internal_node_of_a_leaf_gets_its_path():
    nets = gen_core.Netlist([CORE, INVERTER.replace("xn y a vss", "xn y a tail").replace(
        ".ends inverter", "xt tail a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n.ends inverter")])
    assert nets.resolve(TOP, ["xbuf"], "tail") == "xcore.xbuf.tail"


def test_missing_subcircuit_fails():
    with pytest.raises(KeyError):
        netlist().devices("dahwell_missing")
    with pytest.raises(KeyError):
        netlist().resolve(TOP, ["xnone"], "a")


def test_garbled_device_fails():
    broken = INVERTER.replace("xn y a vss vss", "xn y a vss")
    with pytest.raises(ValueError):
        gen_core.Netlist([CORE, broken]).devices("inverter")


def test_instance_with_wrong_node_count_fails():
    broken = CORE.replace("xbuf mid out vdd vss inverter", "xbuf mid out vdd inverter")
    with pytest.raises(ValueError):
        gen_core.Netlist([broken, INVERTER]).resolve(TOP, ["xbuf"], "a")


def test_real_groups_reach_the_stressed_junctions():
    groups = gen_core.stress_groups()
    assert ("nvpp", "vdd") in groups["shifter"]
    cell = groups["cell"]
    # selected write PMOS: gate WWL15 against the well
    assert ("xcore.bdc", "xcore.wwl15") in cell
    assert ("xcore.bdc", "xcore.wwl0") in cell
    assert any("xcore.xbdc.gd" in pair for pair in groups["driver"])


def test_group_without_devices_fails():
    empty = gen_core.Netlist([CORE, ".subckt inverter a y vdd vss\n.ends inverter\n"])
    with pytest.raises(ValueError):
        gen_core.stress_pairs(empty, TOP, [["xinv"]])
