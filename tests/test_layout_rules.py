"""Tests of layout/rules.py on small layouts drawn here."""
import os
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "layout" / "rules.py"

DRAW = textwrap.dedent("""
    import sys
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    layers = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Cont": (6, 0), "Metal1": (8, 0),
              "Metal2": (10, 0), "Metal4": (50, 0), "TopMetal2": (134, 0)}
    def box(name, x0, y0, x1, y1):
        top.shapes(layout.layer(*layers[name])).insert(db.DBox(x0, y0, x1, y1))
    # substrate tie, and an NMOS-like N+ area 5 um from it
    box("Activ", 0, 0, 1, 1); box("pSD", -0.1, -0.1, 1.1, 1.1); box("Cont", 0.42, 0.42, 0.58, 0.58)
    box("Activ", 5, 0, 7, 1)
    # N+ inside a well is exempt however far it lies
    box("NWell", 100, 0, 110, 10); box("Activ", 102, 2, 104, 4)
    # wide Metal1 beside a line at its rule, narrow lines at their own minimum
    box("Metal1", 0, 10, 0.5, 15); box("Metal1", 0.72, 10, 0.92, 15)
    box("Metal1", 5, 10, 5.2, 15); box("Metal1", 5.38, 10, 5.58, 15)
    # wide Metal2 beside a line at 0.24, and a short parallel run that the rule leaves alone
    box("Metal2", 0, 20, 0.5, 25); box("Metal2", 0.74, 20, 0.94, 25)
    box("Metal2", 5, 20, 5.5, 25); box("Metal2", 5.71, 24.2, 5.91, 30)
    # very wide Metal4 at 0.6
    box("Metal4", 0, 40, 12, 52); box("Metal4", 12.6, 40, 13, 52)
    # TopMetal2 at 5 um beside a wide line
    box("TopMetal2", 0, 60, 6, 120); box("TopMetal2", 11, 60, 13, 120)
    broken = sys.argv[2]
    if broken == "latch_up":
        box("Activ", 30, 0, 32, 1)
    elif broken == "metal1":
        box("Metal1", 0, 16, 0.5, 21); box("Metal1", 0.7, 16, 0.9, 21)
    elif broken == "metal2":
        box("Metal2", 0, 26, 0.5, 31); box("Metal2", 0.72, 26, 0.92, 31)
    elif broken == "metal4":
        box("Metal4", 20, 40, 32, 52); box("Metal4", 32.5, 40, 33, 52)
    elif broken == "topmetal2":
        box("TopMetal2", 20, 60, 26, 120); box("TopMetal2", 30.5, 60, 32.5, 120)
    layout.write(sys.argv[1])
""")


# The venv that runs pytest has no klayout module, so layouts are drawn and measured by $PYTHON_EXE.
def klayout_python():
    executable = os.environ.get("PYTHON_EXE")
    if not executable:
        pytest.fail("PYTHON_EXE is not set, so no Python with the klayout module is known")
    return executable


def draw(tmp_path, broken):
    gds = tmp_path / f"{broken}.gds"
    subprocess.run([klayout_python(), "-c", DRAW, str(gds), broken], check=True, env=environment(tmp_path))
    return gds


def environment(tmp_path):
    return dict(os.environ, PYTHONPYCACHEPREFIX=str(tmp_path / "pycache"))


def measure(tmp_path, gds):
    result = subprocess.run([klayout_python(), str(RULES), str(gds)], capture_output=True, text=True, env=environment(tmp_path))
    counts = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        counts[name] = int(value)
    return result.returncode, counts, result.stderr


def test_clean_layout_passes(tmp_path):
    code, counts, _ = measure(tmp_path, draw(tmp_path, "none"))
    assert code == 0
    assert counts["violations"] == 0
    assert len(counts) == 13


@pytest.mark.parametrize("broken, rule", [
    ("latch_up", "LU.b"),
    ("metal1", "M1.e"),
    ("metal2", "M2.e"),
    ("metal4", "M4.f"),
    ("topmetal2", "TM2.bR"),
])
def test_each_broken_rule_is_caught(tmp_path, broken, rule):
    code, counts, _ = measure(tmp_path, draw(tmp_path, broken))
    assert code == 1
    assert counts[rule] >= 1
    assert counts["violations"] == counts[rule]


def test_missing_file_fails(tmp_path):
    code, counts, error = measure(tmp_path, tmp_path / "absent.gds")
    assert code == 2
    assert not counts
    assert "no such file" in error


def test_garbled_file_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    code, counts, _ = measure(tmp_path, gds)
    assert code == 2
    assert not counts


def test_drawn_core_is_clean(tmp_path):
    gds = ROOT / "build" / "layout" / "bgr_kuijk.gds"
    if not gds.is_file():
        pytest.fail("build/layout/bgr_kuijk.gds is missing; run make layout first")
    code, counts, _ = measure(tmp_path, gds)
    assert code == 0, counts


if __name__ == "__main__":
    sys.exit(pytest.main([__file__, "-q"]))
