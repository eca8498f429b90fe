# ------------------------------------------------------------------------------
# test_flow_bench.py  known answers of the flow bench's report reading
# ------------------------------------------------------------------------------
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import flow_bench as fb  # noqa: E402

BASE = ("ihp-sg13g2", "salfa_test", "base")


def case(name):
    return (CASES / name).read_text()


def test_clean_report_gives_worst_of_groups_and_corners():
    worst = fb.corner_slack(case("flow_slack_clean.rpt"))
    assert worst[("slow", "setup")] == pytest.approx(0.0310)
    assert worst[("fast", "hold")] == pytest.approx(0.0478)
    assert fb.worst_of_corners(worst) == (pytest.approx(0.0310), pytest.approx(0.0478))


def test_negative_slack_in_either_corner_and_group_order():
    worst = fb.corner_slack(case("flow_slack_negative.rpt"))
    assert fb.worst_of_corners(worst) == (pytest.approx(-0.25), pytest.approx(-0.012))


def test_corners_in_both_orders():
    clean = case("flow_slack_clean.rpt")
    sections = clean.strip().split("\n\n")
    swapped = "\n\n".join(sections[2:] + sections[:2]) + "\n"
    assert fb.worst_of_corners(fb.corner_slack(swapped)) == \
        fb.worst_of_corners(fb.corner_slack(clean))
    # the worst setup at the fast corner, then at the slow one
    fast_worse = clean.replace("2.9273", "-0.5000")
    assert fb.worst_of_corners(fb.corner_slack(fast_worse))[0] == pytest.approx(-0.5)
    assert fb.worst_of_corners(fb.corner_slack(fast_worse.replace("0.0310", "-0.7000")))[0] \
        == pytest.approx(-0.7)


@pytest.mark.parametrize("text", [
    case("flow_slack_no_fast.rpt"),
    "",
    case("flow_slack_clean.rpt").replace("0.0310", "n/a"),
    case("flow_slack_clean.rpt").replace("corner fast hold", "corner slow hold"),
    case("flow_slack_clean.rpt").replace("tck                                     0.0478\n", "")
                                .replace("asynchronous                            1.3715\n", ""),
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(fb.FlowError):
        fb.corner_slack(text)


def test_route_log_gives_last_iteration():
    assert fb.route_violations(case("flow_route_clean.log")) == 0
    assert fb.route_violations(case("flow_route_left.log")) == 3


def test_route_log_without_completion_or_count_fails():
    with pytest.raises(fb.FlowError):
        fb.route_violations(case("flow_route_stopped.log"))
    with pytest.raises(fb.FlowError):
        fb.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def write_work(folder, route=True, slack=True, final=True):
    logs = Path(folder, "logs", *BASE)
    reports = Path(folder, "reports", *BASE)
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    if route:
        (logs / "5_2_route.log").write_text(case("flow_route_left.log"))
    if slack:
        (reports / "6_corner_slack.rpt").write_text(case("flow_slack_negative.rpt"))
    if final:
        (logs / "6_report.json").write_text(json.dumps({"finish__design__instance__count": 4785}))


def test_reports_of_a_run(tmp_path):
    write_work(tmp_path)
    violations, worst, cells = fb.read_reports(tmp_path)
    assert (violations, cells) == (3, 4785)
    assert fb.worst_of_corners(worst) == (pytest.approx(-0.25), pytest.approx(-0.012))
    assert fb.main(["--reports", str(tmp_path)]) == 0


@pytest.mark.parametrize("missing", ["route", "slack", "final"])
def test_missing_report_fails(tmp_path, missing):
    write_work(tmp_path, **{missing: False})
    with pytest.raises(fb.FlowError):
        fb.read_reports(tmp_path)
    assert fb.main(["--reports", str(tmp_path)]) == 1


def test_missing_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert fb.main([]) == 1
