import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from flow_reports import ReportError  # noqa: E402
from power_post import total  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
RUN = "Doing analysis at TEMP = 27\nanalog_uw = 205.5\nphase_logic_uw = 12.25\n"


def test_sum_of_the_three_supplies():
    parts = total(RUN, (CASES / "flow_corner_typ.rpt").read_text())
    assert parts["sequencer_uw"] == pytest.approx(17.54763)
    assert parts["total_uw"] == pytest.approx(205.5 + 12.25 + 17.54763)


def test_sequencer_counted_in_microwatts_not_watts():
    parts = total(RUN, (CASES / "flow_corner_typ.rpt").read_text())
    assert 200 < parts["total_uw"] < 300


@pytest.mark.parametrize("run", [
    "analog_uw = 205.5\n",
    "analog_uw = 205.5\nphase_logic_uw = nan-ish\n",
    "analog_uw = 205.5\nphase_logic_uw = 12.25\nphase_logic_uw = 12.25\n",
    "analog_uw = -205.5\nphase_logic_uw = 12.25\n",
])
def test_missing_or_garbled_run_fails(run):
    with pytest.raises(ReportError):
        total(run, (CASES / "flow_corner_typ.rpt").read_text())


def test_garbled_flow_report_fails():
    with pytest.raises(ReportError):
        total(RUN, (CASES / "flow_corner_garbled.rpt").read_text())
