import importlib.util
from pathlib import Path

import pytest

from bgr import netlist

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases" / "stress"
_SPEC = importlib.util.spec_from_file_location("stress_post", HERE.parent / "benches" / "stress_post.py")
stress_post = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(stress_post)

LIST = (CASES / "rail_to_rail.txt").read_text()
PATHS = ["xtop.xa.xmsw", "xtop.xa.xmirror", "xtop.xshift0.xmp1", "xtop.xshift1.xmp1", "xtop.xshift1.xmp2"]


def test_list_entries_and_patterns():
    exempt = stress_post.exempt_paths(stress_post.read_rail_to_rail(LIST), PATHS)
    assert sorted(exempt) == ["xtop.xa.xmsw", "xtop.xshift0.xmp1", "xtop.xshift1.xmp1"]
    assert exempt["xtop.xa.xmsw"] == "series switch"


def test_an_unknown_instance_in_the_list_is_an_error():
    with pytest.raises(stress_post.StressError, match="xtop.xa.xmgone"):
        stress_post.exempt_paths(stress_post.read_rail_to_rail("xtop.xa.xmgone  switch\n"), PATHS)


def test_a_pattern_does_not_reach_across_levels():
    with pytest.raises(stress_post.StressError):
        stress_post.exempt_paths(stress_post.read_rail_to_rail("xtop.x*  everything\n"), PATHS)


@pytest.mark.parametrize("text", ["xtop.xa.xmsw\n", "", "# only a comment\n"])
def test_an_entry_without_reason_or_an_empty_list_is_an_error(text):
    with pytest.raises(stress_post.StressError):
        stress_post.read_rail_to_rail(text)


def test_listed_device_over_the_limit_is_not_counted_and_analog_one_is():
    exempt = {"xtop.xa.xmsw": "series switch"}
    peaks = {"disabled": {"xtop.xa.xmsw": (3.6, 3.6, 0.0), "xtop.xa.xmirror": (0.0, 3.6, 3.6)},
             "enabled": {"xtop.xa.xmsw": (2.0, 0.1, 0.0), "xtop.xa.xmirror": (1.0, 0.5, 1.5)}}
    found = stress_post.analog_offenders(peaks, {}, exempt)
    assert found == [("disabled", "xtop.xa.xmirror", 0.0, 3.6, 3.6)]


@pytest.mark.parametrize("values, counted", [((3.4, 1.0, 0.0), True), ((1.0, 3.4, 0.0), True),
                                             ((1.0, 1.0, 3.6), False), ((3.29, 3.29, 3.29), False)])
def test_gate_source_and_gate_drain_count_drain_source_does_not(values, counted):
    found = stress_post.analog_offenders({"startup": {"xtop.xa.xmirror": values}}, {}, {})
    assert bool(found) == counted


def test_a_drawn_device_counts_by_the_schematic_devices_it_stands_for():
    peaks = {"disabled": {"xtop.xc.x7": (3.6, 0.0, 3.6), "xtop.xc.x8": (3.6, 0.0, 3.6)}}
    names = {"xtop.xc.x7": ["xtop.xc.xmua", "xtop.xc.xmub"], "xtop.xc.x8": ["xtop.xc.xm0a"]}
    exempt = {"xtop.xc.xmua": "pull-up", "xtop.xc.xmub": "pull-up"}
    assert [row[1] for row in stress_post.analog_offenders(peaks, names, exempt)] == ["xtop.xc.x8"]
    names["xtop.xc.x7"].append("xtop.xc.xm0b")
    with pytest.raises(stress_post.StressError):
        stress_post.analog_offenders(peaks, names, exempt)


SCHEMATIC = (CASES / "schematic.sp").read_text()
EXTRACTED = (CASES / "extracted.sp").read_text()


def _flat(text):
    return netlist.flatten(netlist.read_subcircuits(text), "xtop", "top", ["vdd", "0", "en"])


def test_extracted_devices_are_traced_to_the_schematic():
    traced = netlist.trace_extracted(_flat(EXTRACTED), _flat(SCHEMATIC))
    assert traced == {"xtop.xc.x0": ["xtop.xc.xm0a"], "xtop.xc.x1": ["xtop.xc.xmua"],
                      "xtop.xc.x2": ["xtop.xc.xamp.xm1"], "xtop.xc.x3": ["xtop.xc.xamp.xm1"]}


def test_an_extracted_device_with_no_schematic_match_is_an_error():
    wrong_length = EXTRACTED.replace("w=1u l=0.4u", "w=1u l=0.6u")
    with pytest.raises(netlist.NetlistError, match="x1"):
        netlist.trace_extracted(_flat(wrong_length), _flat(SCHEMATIC))
    missing = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("X1 "))
    with pytest.raises(netlist.NetlistError, match="xmua"):
        netlist.trace_extracted(_flat(missing), _flat(SCHEMATIC))


@pytest.mark.parametrize("text, value", [("0.6u", 0.6e-6), ("5e-06", 5e-6), ("2meg", 2e6), ("10", 10.0)])
def test_spice_numbers(text, value):
    assert netlist.spice_number(text) == pytest.approx(value)


def test_a_garbled_number_is_an_error():
    with pytest.raises(netlist.NetlistError):
        netlist.spice_number("five")


def test_the_bench_list_reads():
    entries = stress_post.read_rail_to_rail(stress_post.RAIL_TO_RAIL.read_text())
    assert all(pattern.startswith("xtop.") for pattern, _ in entries)
