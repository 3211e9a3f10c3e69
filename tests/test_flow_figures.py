import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

_SPEC = importlib.util.spec_from_file_location("figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(figures)


def test_slack_met_and_violated():
    assert figures.worst_slack(CASES / "hold_met.rpt") == pytest.approx(0.0806)
    assert figures.worst_slack(CASES / "hold_violated.rpt") == pytest.approx(-0.0194)


@pytest.mark.parametrize("name", ["no_paths.rpt", "slack_unparsed.rpt", "missing.rpt"])
def test_reports_without_a_slack_are_refused(name):
    with pytest.raises(SystemExit) as stop:
        figures.worst_slack(CASES / name)
    assert stop.value.code != 0


def test_route_violations_after_the_last_iteration():
    assert figures.route_violations(CASES / "route_clean.log", CASES / "drc_none.rpt") == 0
    assert figures.route_violations(CASES / "route_two_left.log", CASES / "drc_two.rpt") == 2


@pytest.mark.parametrize("log, report", [
    ("route_no_count.log", "drc_none.rpt"),
    ("route_clean.log", "drc_two.rpt"),
    ("route_two_left.log", "drc_none.rpt"),
    ("route_clean.log", "missing.rpt"),
    ("missing.log", "drc_none.rpt"),
])
def test_route_count_missing_or_disagreeing_is_refused(log, report):
    with pytest.raises(SystemExit) as stop:
        figures.route_violations(CASES / log, CASES / report)
    assert stop.value.code != 0
