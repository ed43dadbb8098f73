import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from column_post import figures, levels, power  # noqa: E402
from flow_reports import ReportError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def run_log(code, reset=1.5, signal=1.2, dcds=0.3, gain16=False, valid=True, vddd=1.2, drop=None, extra="",
            samples=None):
    word = code & 0x1FFF
    samples = samples or [signal] * 16
    lines = ["Doing analysis at TEMP = 27.000000", f"reset_level = {reset}",
             *(f"sample{k} = {level}" for k, level in enumerate(samples)), f"dcds_set = {dcds}", f"vddd_level = {vddd}", f"valid_end = {vddd if valid else 0.0}",
             f"gain_end = {vddd if gain16 else 0.0}"]
    lines += [f"bit{i}             =  {vddd * ((word >> i) & 1):.6e}" for i in range(13)]
    return "\n".join(line for line in lines if not drop or not line.startswith(drop)) + extra


# KNOWN ANSWERS
def test_exact_code_at_1x():
    result = figures(levels(run_log(1536)))
    assert result["gain_ok"] == 1
    assert result["code_error_lsb"] == pytest.approx(0, abs=1e-6)
    assert result["cds_mv"] == pytest.approx(300)


def test_code_twice_too_large():
    assert figures(levels(run_log(3072)))["code_error_lsb"] == pytest.approx(1536, abs=1e-6)


def test_code_with_its_sign_swapped():
    assert figures(levels(run_log(-1536)))["code_error_lsb"] == pytest.approx(3072, abs=1e-6)


def test_16x_at_20_mv():
    text = run_log(1638, signal=1.48, dcds=0.02, gain16=True)
    result = figures(levels(text))
    assert result["gain_ok"] == 1
    assert result["code_error_lsb"] == pytest.approx(0.4, abs=1e-3)


def test_wrong_gain_at_20_mv():
    assert figures(levels(run_log(102, signal=1.48, dcds=0.02)))["gain_ok"] == 0


def test_16x_chosen_at_0_3_v():
    assert figures(levels(run_log(4095, gain16=True)))["gain_ok"] == 0


def test_error_uses_the_measured_difference():
    # asked for 0.3 V but COL moved 0.29 V: the code is held to 0.29 V
    result = figures(levels(run_log(1485, signal=1.21)))
    assert result["code_error_lsb"] == pytest.approx(0.2, abs=1e-3)


def test_1x_takes_the_first_sample_only():
    samples = [1.2] + [1.0] * 15
    assert figures(levels(run_log(1536, samples=samples)))["code_error_lsb"] == pytest.approx(0, abs=1e-6)


def test_16x_averages_its_sixteen_samples():
    # COL drifts from 1.481 V to 1.479 V over the samples: the mean is 1.480 V, D = 20 mV
    samples = [1.481 - 0.002 * k / 15 for k in range(16)]
    result = figures(levels(run_log(1638, samples=samples, dcds=0.02, gain16=True)))
    assert result["cds_mv"] == pytest.approx(20.0, abs=1e-6)
    assert result["code_error_lsb"] == pytest.approx(0.4, abs=1e-3)


# MISSING OR GARBLED INPUT
def test_missing_bit_fails():
    with pytest.raises(ValueError, match="bit7"):
        levels(run_log(1536, drop="bit7 "))


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="not a number"):
        levels(run_log(1536, drop="reset_level", extra="\nreset_level = nan(ind)x"))


def test_missing_sample_fails_at_16x():
    with pytest.raises(ValueError, match="sample15"):
        figures(levels(run_log(1638, signal=1.48, dcds=0.02, gain16=True, drop="sample15")))


def test_missing_first_sample_fails_at_1x():
    with pytest.raises(ValueError, match="sample0"):
        figures(levels(run_log(1536, drop="sample0 ")))


def test_1x_row_that_stopped_before_its_last_samples():
    samples = [1.2] + [1.0] * 14
    assert figures(levels(run_log(1536, samples=samples)))["code_error_lsb"] == pytest.approx(0, abs=1e-6)


def test_conflicting_values_fail():
    with pytest.raises(ValueError, match="twice"):
        levels(run_log(1536, extra="\nreset_level = 1.4"))


def test_unfinished_row_fails():
    with pytest.raises(ValueError, match="VALID"):
        figures(levels(run_log(1536, valid=False)))


def test_bit_between_levels_fails():
    text = run_log(1536).replace("bit3             =  0.000000e+00", "bit3 = 0.6")
    with pytest.raises(ValueError, match="logic level"):
        figures(levels(text))


# A WHOLE RUN LOG
def test_recorded_run_log():
    # tests/cases/column_tt_0p3_untrimmed.log: the column bench at tt and 0.3 V, sequencer without constants
    text = (CASES / "column_tt_0p3_untrimmed.log").read_text()
    result = figures(levels(text))
    assert result["gain"] == 1 and result["gain_ok"] == 1
    assert result["code"] == 1497
    assert result["cds_mv"] == pytest.approx(283.18, abs=0.01)
    assert result["code_error_lsb"] == pytest.approx(47.1, abs=0.05)


# ROW POWER
SUPPLIES = "Doing analysis at TEMP = 27\nanalog_uw = 205.5\nphase_logic_uw = 12.25\n"


def test_power_sums_the_three_supplies():
    parts = power(SUPPLIES, (CASES / "flow_corner_typ.rpt").read_text())
    assert parts["sequencer_uw"] == pytest.approx(17.54763)
    assert parts["total_uw"] == pytest.approx(205.5 + 12.25 + 17.54763)


def test_sequencer_power_counted_in_microwatts_not_watts():
    parts = power(SUPPLIES, (CASES / "flow_corner_typ.rpt").read_text())
    assert 200 < parts["total_uw"] < 300


@pytest.mark.parametrize("run", [
    "analog_uw = 205.5\n",
    "analog_uw = 205.5\nphase_logic_uw = nan-ish\n",
    "analog_uw = 205.5\nphase_logic_uw = 12.25\nphase_logic_uw = 12.25\n",
    "analog_uw = -205.5\nphase_logic_uw = 12.25\n",
])
def test_missing_or_garbled_supply_fails(run):
    with pytest.raises(ReportError):
        power(run, (CASES / "flow_corner_typ.rpt").read_text())


def test_garbled_flow_report_fails():
    with pytest.raises(ReportError):
        power(SUPPLIES, (CASES / "flow_corner_garbled.rpt").read_text())
