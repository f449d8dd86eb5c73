"""Tests of flow/flow_figures.py: the logic flow's three figures."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow_figures"
sys.path.insert(0, str(ROOT / "flow"))
import flow_figures  # noqa: E402

ROUTE = CASES / "route_3.json"
SLOW = CASES / "sta_slow.rpt"
FAST = CASES / "sta_fast.rpt"


def corner_report(tmp_path, name, setup, hold, corner=None):
    path = tmp_path / f"{name}.rpt"
    path.write_text(f"corner: {corner or name}\nunits: ns\nworst slack max {setup}\nworst slack min {hold}\n")
    return path


def edited(tmp_path, source, old, new):
    path = tmp_path / source.name
    text = source.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


def test_known_reports():
    result = flow_figures.figures(ROUTE, [SLOW, FAST])
    assert result["route_violations"] == 3          # the last count, not the first iteration's 31
    assert result["setup_slack_ns"] == pytest.approx(1.1948)   # slow's
    assert result["hold_slack_ns"] == pytest.approx(0.1791)    # fast's


def test_order_of_reports():
    one, other = flow_figures.figures(ROUTE, [SLOW, FAST]), flow_figures.figures(ROUTE, [FAST, SLOW])
    for name in ("route_violations", "setup_slack_ns", "hold_slack_ns"):
        assert one[name] == other[name]


@pytest.mark.parametrize("worse", ["slow", "fast"])
def test_worst_in_both_orders(tmp_path, worse):
    other = "fast" if worse == "slow" else "slow"
    reports = [corner_report(tmp_path, worse, -0.0523, 0.9), corner_report(tmp_path, other, 0.75, 0.0612)]
    result = flow_figures.figures(ROUTE, reports)
    assert result["setup_slack_ns"] == pytest.approx(-0.0523)
    assert result["hold_slack_ns"] == pytest.approx(0.0612)
    result = flow_figures.figures(ROUTE, reports[::-1])
    assert result["setup_slack_ns"] == pytest.approx(-0.0523)
    assert result["hold_slack_ns"] == pytest.approx(0.0612)


def test_setup_and_hold_not_swapped(tmp_path):
    reports = [corner_report(tmp_path, "slow", 2.0, 0.3), corner_report(tmp_path, "fast", 3.0, 0.4)]
    result = flow_figures.figures(ROUTE, reports)
    assert (result["setup_slack_ns"], result["hold_slack_ns"]) == (pytest.approx(2.0), pytest.approx(0.3))


def test_missing_report(tmp_path):
    with pytest.raises(flow_figures.FigureError):
        flow_figures.figures(ROUTE, [SLOW, tmp_path / "sta_fast.rpt"])
    with pytest.raises(flow_figures.FigureError):
        flow_figures.figures(tmp_path / "5_2_route.json", [SLOW, FAST])
    with pytest.raises(flow_figures.FigureError):
        flow_figures.figures(ROUTE, [SLOW])


@pytest.mark.parametrize("old, new", [
    ("worst slack max 2.3015", "worst slack max 2.30x5"),
    ("worst slack max 2.3015", "worst slack max"),
    ("worst slack min 0.1791", "worst slack min INF"),
    ("worst slack min 0.1791\n", ""),
    ("units: ns", "units: ps"),
    ("corner: fast", "corner: slow"),
    ("corner: fast\n", ""),
    ("max_delay/setup group path delay", "Warning: There is 1 unconstrained endpoint."),
])
def test_garbled_report(tmp_path, old, new):
    broken = edited(tmp_path, FAST, old, new)
    with pytest.raises(flow_figures.FigureError):
        flow_figures.figures(ROUTE, [SLOW, broken])


@pytest.mark.parametrize("old, new", [
    ('"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": "3"'),
    ('"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": -1'),
    ('  "detailedroute__route__drc_errors": 3,\n', ""),
    ('"detailedroute__route__net": 139,', '"detailedroute__route__net": 139'),
])
def test_garbled_route(tmp_path, old, new):
    broken = edited(tmp_path, ROUTE, old, new)
    with pytest.raises(flow_figures.FigureError):
        flow_figures.figures(broken, [SLOW, FAST])


def test_command_line(tmp_path):
    script = ROOT / "flow" / "flow_figures.py"
    run = subprocess.run([sys.executable, script, ROUTE, SLOW, FAST], capture_output=True, text=True)
    assert run.returncode == 0
    assert run.stdout.splitlines() == ["route_violations = 3", "setup_slack_ns = 1.1948", "hold_slack_ns = 0.1791"]
    run = subprocess.run([sys.executable, script, ROUTE, SLOW, tmp_path / "none.rpt"], capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "flow figures:" in run.stderr
