# =============================================================================
# test_flow_figures.py: figures of the controller's flow from its reports
# =============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "tools"))
import flow_figures  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_clean_run_takes_setup_at_slow_and_hold_at_fast():
    found = flow_figures.figures(case("drc_clean.rpt"), case("route.rpt"), case("slow.rpt"), case("fast.rpt"))
    assert found == {"violations": 0, "slack_slow_ns": 0.1829, "slack_fast_ns": 0.2411}


def test_worst_slack_in_both_orders():
    setup_worse = "corner slow\nworst slack max 0.30\nworst slack min 0.90\n" + \
        "max slew violation count 0\nmax fanout violation count 0\nmax cap violation count 0\n"
    hold_worse = setup_worse.replace("max 0.30", "max 0.90").replace("min 0.90", "min 0.30")
    assert flow_figures.corner_figures(setup_worse, "slow") == (0.30, 0)
    assert flow_figures.corner_figures(hold_worse, "slow") == (0.30, 0)


def test_violations_add_up_over_reports_and_corners():
    route = "antenna violation count 1\n"
    fast = case("fast.rpt").replace("max fanout violation count 0", "max fanout violation count 1")
    found = flow_figures.figures(case("drc_two.rpt"), route, case("slow_limits.rpt"), fast)
    assert found["violations"] == 2 + 1 + 3 + 1
    assert found["slack_slow_ns"] == -0.042


@pytest.mark.parametrize("text", [
    "",
    case("slow.rpt").replace("worst slack min 0.5842\n", ""),
    case("slow.rpt").replace("0.1829", "nan"),
    case("slow.rpt").replace("0.1829", "1e+30"),
    case("slow.rpt").replace("0.1829", "0.18 ns"),
    case("slow.rpt") + "worst slack max 0.5\n",
    case("slow.rpt").replace("max cap violation count 0", "max cap violation count 1.5"),
    case("slow.rpt").replace("max slew violation count 0", "max slew violation count -1"),
    case("fast.rpt"),
])
def test_missing_or_garbled_corner_report_fails(text):
    with pytest.raises(flow_figures.ReportError):
        flow_figures.corner_figures(text, "slow")


@pytest.mark.parametrize("text", [
    "Error: Fail to open DRC report file\n",
    case("drc_two.rpt").replace("    bbox = ( 61.2, 58.38 ) - ( 61.36, 58.59 ) on Layer Metal2\n", ""),
])
def test_garbled_drc_report_fails(text):
    with pytest.raises(flow_figures.ReportError):
        flow_figures.drc_count(text)


@pytest.mark.parametrize("text", ["", "antenna violation count\n", "antenna violation count 2.5\n",
                                  "Found 0 net violations.\n"])
def test_garbled_antenna_report_fails(text):
    with pytest.raises(flow_figures.ReportError):
        flow_figures.antenna_count(text)


def test_script_prints_the_figures_and_fails_without_a_report(tmp_path):
    reports = [CASES / name for name in ("drc_clean.rpt", "route.rpt", "slow.rpt", "fast.rpt")]
    done = subprocess.run([sys.executable, ROOT / "tools" / "flow_figures.py", *reports],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.splitlines() == ["violations = 0", "slack_slow_ns = 0.1829", "slack_fast_ns = 0.2411"]

    reports[0] = tmp_path / "absent.rpt"
    done = subprocess.run([sys.executable, ROOT / "tools" / "flow_figures.py", *reports],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "=" not in done.stdout
