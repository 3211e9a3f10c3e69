import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("extracted", Path(__file__).parent.parent / "layout" / "extracted.py")
extracted = importlib.util.module_from_spec(spec)
spec.loader.exec_module(extracted)

NETLIST = """.subckt bgr_kuijk VDD VSS A
X1 A A VSS VSS npn13g2 nx=1
X3 VSS VSS VSS VSS npn13g2 nx=1
X4 vss VSS VSS VSS npn13g2 nx=1
X2 A VDD VSS VSS sg13_hv_pmos w=1u l=1u ng=1
C1 A VSS 1f
.ends bgr_kuijk
"""


def test_every_npn_unit_gets_selft_dummies_go_and_nothing_else_changes():
    text, count, dummies = extracted.without_self_heating(NETLIST)
    assert (count, dummies) == (1, 2)
    assert "X1 A A VSS VSS npn13g2 nx=1 selft=0" in text
    assert "X3 " not in text and "X4 " not in text
    assert "X2 A VDD VSS VSS sg13_hv_pmos w=1u l=1u ng=1\n" in text
    assert "C1 A VSS 1f" in text


@pytest.mark.parametrize("text", [
    NETLIST.replace("npn13g2", "npn13g2_other"),
    NETLIST.replace("nx=1", "nx=1 selft=1"),
    NETLIST.replace(".ends bgr_kuijk", ""),
    NETLIST.replace("X1 A A VSS VSS npn13g2", "X1 A A VSS npn13g2"),
    NETLIST.replace("X1 A A VSS VSS npn13g2", "X1 VSS VSS VSS VSS npn13g2"),
    "",
])
def test_netlists_it_cannot_mend_are_refused(text):
    with pytest.raises(ValueError):
        extracted.without_self_heating(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        extracted.main(tmp_path / "none.spice", tmp_path / "out.spice")
