import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from flow_reports import ReportError, STAGE, figures, main, route_violations  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def flow_work(root, slow="flow_corner_slow.rpt", fast="flow_corner_fast.rpt",
              typ="flow_corner_typ.rpt", drc="flow_route_drc.rpt"):
    reports = root / "reports" / STAGE
    logs = root / "logs" / STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    for corner, case in (("slow", slow), ("fast", fast), ("typ", typ)):
        if case:
            shutil.copy(CASES / case, reports / f"7_corner_{corner}.rpt")
    return root


# KNOWN ANSWER
def test_known_answer(tmp_path):
    result = figures(flow_work(tmp_path))
    assert result["route_violations"] == 0
    assert result["setup_slack_ns"] == pytest.approx(238.6203)
    assert result["hold_slack_ns"] == pytest.approx(0.1008)
    assert result["logic_uw"] == pytest.approx(17.54763)


def test_last_routing_iteration_counts():
    log = (CASES / "flow_route.log").read_text().replace("violations = 0.", "violations = 2.")
    assert route_violations(log, (CASES / "flow_route_drc_two.rpt").read_text()) == 2


# WORST OF TWO CORNERS
@pytest.mark.parametrize("slow, fast", [("flow_corner_slow.rpt", "flow_corner_fast.rpt"),
                                        ("flow_corner_fast.rpt", "flow_corner_slow.rpt")])
def test_worst_corner_in_either_order(tmp_path, slow, fast):
    result = figures(flow_work(tmp_path, slow=slow, fast=fast))
    assert result["setup_slack_ns"] == pytest.approx(238.6203)
    assert result["hold_slack_ns"] == pytest.approx(0.1008)


# BROKEN REPORTS
def test_missing_corner_fails(tmp_path):
    with pytest.raises(ReportError, match="missing report"):
        figures(flow_work(tmp_path, fast=None))


def test_garbled_slack_fails(tmp_path):
    with pytest.raises(ReportError, match="unparsed line"):
        figures(flow_work(tmp_path, fast="flow_corner_garbled.rpt"))


def test_drc_report_that_disagrees_with_the_log_fails(tmp_path):
    with pytest.raises(ReportError, match="DRC report lists 2"):
        figures(flow_work(tmp_path, drc="flow_route_drc_two.rpt"))


def test_power_without_activity_fails(tmp_path):
    text = (CASES / "flow_corner_typ.rpt").read_text().replace("unannotated     0", "unannotated     12")
    (tmp_path / "typ.rpt").write_text(text)
    work = flow_work(tmp_path / "work", typ=None)
    shutil.copy(tmp_path / "typ.rpt", work / "reports" / STAGE / "7_corner_typ.rpt")
    with pytest.raises(ReportError, match="no activity"):
        figures(work)


def test_bench_exits_nonzero_on_a_missing_report(tmp_path, capsys):
    assert main(["flow_reports.py", str(flow_work(tmp_path, typ=None))]) == 1
    assert "missing report" in capsys.readouterr().err
