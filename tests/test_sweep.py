import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from sweep import render, result, stall_time, table  # noqa: E402


def run_log(code, reset=1.5, signal=1.2, dcds=0.3, gain16=False, vddd=1.2):
    word = code & 0x1FFF
    lines = [f"reset_level = {reset}", *(f"sample{k} = {signal}" for k in range(16)), f"dcds_set = {dcds}",
             f"vddd_level = {vddd}", f"valid_end = {vddd}", f"gain_end = {vddd if gain16 else 0.0}"]
    lines += [f"bit{i} = {vddd * ((word >> i) & 1)}" for i in range(13)]
    return "\n".join(lines)


def sweep_folder(root, name, text=None):
    folder = root / name
    folder.mkdir()
    if text is not None:
        (folder / "run.log").write_text(text)
    return folder


# KNOWN ANSWERS
def test_exact_code(tmp_path):
    row = result(sweep_folder(tmp_path, "tt_dcds_0.3", run_log(1536)))
    assert row["dcds"] == pytest.approx(0.3)
    assert row["code_error_lsb"] == pytest.approx(0, abs=1e-6) and row["gain_ok"] == 1


def test_code_twice_too_large(tmp_path):
    row = result(sweep_folder(tmp_path, "tt_dcds_0.3", run_log(3072)))
    assert row["code_error_lsb"] == pytest.approx(1536, abs=1e-6)


def test_16x_level(tmp_path):
    row = result(sweep_folder(tmp_path, "tt_dcds_0.01", run_log(819, signal=1.49, dcds=0.01, gain16=True)))
    assert row["gain"] == 16 and row["gain_ok"] == 1
    assert row["code_error_lsb"] == pytest.approx(0.2, abs=1e-3)


def test_rows_sorted_by_level_in_either_order(tmp_path):
    high = sweep_folder(tmp_path, "tt_dcds_0.5", run_log(2560, signal=1.0, dcds=0.5))
    low = sweep_folder(tmp_path, "tt_dcds_0.1", run_log(512, signal=1.4, dcds=0.1))
    for folders in ([high, low], [low, high]):
        assert [row["dcds"] for row in table(folders)] == [0.1, 0.5]


# FAILURES ARE ROWS
def test_stalled_run_is_a_failed_row(tmp_path):
    text = 'doAnalyses: TRAN:  Timestep too small; time = 2.056e-05, timestep = 1.25e-20: trouble with node "x"'
    row = result(sweep_folder(tmp_path, "tt_dcds_0.015", text))
    assert row["failure"] == "stopped at 20.56 us, time step too small"
    assert "failed: stopped at 20.56 us" in render([row])
    assert render([row]).endswith("1 levels, 1 failed or with the wrong gain")


def test_stall_time_needs_the_message():
    assert stall_time("Timestep too small; time = 1.0e-06, timestep = 1e-20") == pytest.approx(1.0)
    assert stall_time("time = 1.0e-06") is None


def test_missing_log_is_a_failed_row(tmp_path):
    assert result(sweep_folder(tmp_path, "tt_dcds_0.2"))["failure"] == "no run.log"


def test_garbled_log_is_a_failed_row(tmp_path):
    row = result(sweep_folder(tmp_path, "tt_dcds_0.2", run_log(1024).replace("bit4 = ", "bit4 = x")))
    assert "not a number" in row["failure"]


def test_wrong_gain_is_counted(tmp_path):
    row = result(sweep_folder(tmp_path, "tt_dcds_0.3", run_log(4095, gain16=True)))
    assert render([row]).endswith("1 levels, 1 failed or with the wrong gain")


# GARBLED SWEEP
def test_foreign_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="not a run folder"):
        result(sweep_folder(tmp_path, "notes", run_log(1536)))


def test_empty_sweep_fails():
    with pytest.raises(ValueError, match="no run"):
        table([])
