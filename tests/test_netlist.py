import pytest

from bgr import netlist

TEXT = """
.subckt inner A B VSS
XM1 A B VSS VSS sg13_hv_nmos w=1u l=1u
XM2 A B mid VSS sg13_hv_pmos w=1u
+ l=2u
.ends inner
.subckt outer VDD VSS
xa VDD n1 VSS inner
XR1 n1 VSS VSS rppd w=1u l=1u
.ends outer
"""


def test_flatten_names_nodes_as_ngspice_does():
    devices = netlist.flatten(netlist.read_subcircuits(TEXT), "xtop", "outer", ["vdd", "0"])
    assert [path for path, *_ in devices] == ["xtop.xa.xm1", "xtop.xa.xm2"]
    assert devices[0][2] == {"d": "vdd", "g": "xtop.n1", "s": "0", "b": "0"}
    assert devices[1][2]["s"] == "xtop.xa.mid"


def test_worst_stress_takes_magnitudes():
    devices = [("x.m", "sg13_hv_pmos", {"d": "a", "g": "b", "s": "c", "b": "c"})]
    (row,) = netlist.worst_stress(devices, {"a": 0.5, "b": 3.4, "c": 0.0})
    assert row[2:] == pytest.approx((3.4, 2.9, 0.5))


def test_missing_node_and_bad_netlists_raise():
    devices = [("x.m", "sg13_hv_nmos", {"d": "a", "g": "b", "s": "0", "b": "0"})]
    with pytest.raises(netlist.NetlistError):
        netlist.worst_stress(devices, {"a": 1.0})
    with pytest.raises(netlist.NetlistError):
        netlist.read_subcircuits(".subckt a X\nXM1 X X X X sg13_hv_nmos\n")
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(netlist.read_subcircuits(TEXT), "xtop", "outer", ["vdd"])


def test_read_ascii_raw(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text("Title: t\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\n\t1\tv(x.b)\tvoltage\n"
                    "Values:\n 0\t1.5\n\t-0.25\n")
    assert netlist.read_ascii_raw(path) == [{"a": 1.5, "x.b": -0.25}]
    path.write_text("garbage\n")
    with pytest.raises(netlist.NetlistError):
        netlist.read_ascii_raw(path)
