# ----------------------------------------------------------------------------
# test_spice_netlist.py: subcircuits, port maps and node names
# ----------------------------------------------------------------------------

import pytest

from spice_netlist import Netlist, NetlistError, node, number, size, tokens

LEAF = """
* leaf
.subckt amp IN OUT VDD VSS
XMP out in VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
XMN out in mid VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
XMT mid IN VSS VSS sky130_fd_pr__nfet_01v8 l=0.5
+ w=4 nf=1
.ends amp
"""

BLOCK = """
.subckt block A B
+ Y VDD VSS
x1 A n1 VDD VSS amp
x2 n1 Y VDD VSS amp   $ second stage
cwire n1 VSS 3f
cload Y VSS 1.5e-15
cjoin n1 Y 0.5fF
.ends block
"""

TOP = """
.subckt top IN OUT VDD VSS
xb IN IN OUT VDD VSS block
.ends top
"""

# The extraction of block: flat, inner nets joined by '_'
FLAT = """
.subckt block A B Y VDD VSS
X0 x1_out A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
X1 x1_mid A VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
X2 n1 x1_out VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends block
"""


@pytest.fixture
def netlist():
    return Netlist(BLOCK, TOP, LEAF)


def test_numbers_and_fields():
    assert number("8f") == pytest.approx(8e-15)
    assert number("0.5fF") == pytest.approx(5e-16)
    assert number("2meg") == pytest.approx(2e6)
    assert number("1.5e-15") == pytest.approx(1.5e-15)
    assert tokens("x1 a b cell ad='int(x) * 2' l={w*2}") == ["x1", "a", "b", "cell", "ad='int(x) * 2'", "l={w*2}"]
    with pytest.raises(NetlistError):
        number("eight")


def test_ports_across_continuation_lines(netlist):
    assert netlist.ports("block") == ("A", "B", "Y", "VDD", "VSS")
    assert netlist.is_port("block", "y") and not netlist.is_port("block", "n1")
    assert netlist.nets("block") == {"a", "b", "y", "vdd", "vss", "n1"}


def test_device_sizes_in_either_case(netlist):
    assert size(netlist.device("amp", "XMP")) == (2.0, 0.15)
    assert size(netlist.device("amp", "xmt")) == (4.0, 0.5)
    assert [part.name for part in netlist.devices("amp", r"xm[nt]")] == ["XMN", "XMT"]
    with pytest.raises(NetlistError):
        netlist.device("amp", "XMQ")


def test_instances_and_their_connections(netlist):
    second = netlist.instance("block", called="x2")
    assert netlist.connection(second, "OUT") == "Y"
    assert netlist.instance("block", touching="A").name == "x1"
    with pytest.raises(NetlistError):
        netlist.instance("block", of="amp")
    with pytest.raises(NetlistError):
        netlist.connection(second, "Z")


def test_instance_line_by_port_name(netlist):
    assert netlist.line("xa", "amp", {"in": "a", "OUT": "y", "VDD": "vdd_m", "VSS": "0"}) == "xa a y vdd_m 0 amp"
    with pytest.raises(NetlistError):
        netlist.line("xa", "amp", {"IN": "a", "OUT": "y", "VDD": "vdd_m"})
    with pytest.raises(NetlistError):
        netlist.line("xa", "amp", {"IN": "a", "OUT": "y", "VDD": "vdd_m", "VSS": "0", "EN": "1"})


def test_copy_renames_every_net(netlist):
    first = netlist.instance("block", called="x1")
    assert netlist.copy(first, {"a": "in", "n1": "mid", "vdd": "vdd_m", "vss": "0"}, "xc") == "xc in mid vdd_m 0 amp"
    with pytest.raises(NetlistError):
        netlist.copy(first, {"a": "in", "vdd": "vdd_m", "vss": "0"})


def test_capacitance_on_a_net(netlist):
    assert netlist.capacitance("block", "N1") == pytest.approx(3.5e-15)
    assert netlist.capacitance("block", "y") == pytest.approx(2.0e-15)
    assert netlist.capacitance("block", "a") == 0


def test_node_names_follow_ports_up(netlist):
    path = [("xt", "top"), ("xb", "block"), ("x2", "amp")]
    assert node(netlist, path, "mid") == "xt.xb.x2.mid"
    assert node(netlist, path, "IN") == "xt.xb.n1"
    with pytest.raises(NetlistError):
        node(netlist, path, "OUT")
    with pytest.raises(NetlistError):
        node(netlist, path, "nowhere")


def test_node_names_inside_an_extraction(netlist):
    flat = Netlist(FLAT)
    assert flat.is_flat("block") and not netlist.is_flat("block")
    path = [("xt", "top"), ("xb", "block"), ("x1", "amp")]
    assert node(netlist, path, "mid", ("block", flat)) == "xt.xb.x1_mid"
    assert node(netlist, path, "OUT", ("block", flat)) == "xt.xb.n1"
    with pytest.raises(NetlistError):
        node(netlist, [("xt", "top"), ("xb", "block"), ("x2", "amp")], "mid", ("block", flat))


def test_garbled_netlists_fail():
    with pytest.raises(NetlistError):
        Netlist(".subckt a X\nx1 X\n.ends\n")
    with pytest.raises(NetlistError):
        Netlist(".subckt a X\nr1 X 0 1k\n")
    with pytest.raises(NetlistError):
        Netlist("+ X Y\n.subckt a X\n.ends\n")
    with pytest.raises(NetlistError):
        Netlist(".subckt a X\nc1 X 0\n.ends\n")
    with pytest.raises(NetlistError):
        Netlist(LEAF).ports("nothing")
