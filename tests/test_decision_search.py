import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "benches" / "decision_search.sv"
TESTBENCH = ROOT / "tests" / "cases" / "decision_search_tb.sv"
STEP_MV = 0.1



class SearchError(Exception):
    pass


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    # A missing Icarus fails the module: this test is never skipped.
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    binary = tmp_path_factory.mktemp("decision_search") / "decision_search_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "decision_search_tb", "-o", str(binary),
                    str(SOURCE), str(TESTBENCH)], check=True)
    return binary


def figures(log):
    result = {}
    for name in ("strobes", "level", "found"):
        found = re.findall(rf"^{name} = (\d+)$", log, re.MULTILINE)
        if len(found) != 1:
            raise SearchError(f"{len(found)} lines of {name} in the testbench log")
        result[name] = int(found[0])
    return result


def search(build, *plusargs):
    done = subprocess.run(["vvp", "-n", str(build), *plusargs], capture_output=True, text=True, check=True)
    return figures(done.stdout)


def threshold_mv(result):
    if not result["found"]:
        return None
    return (result["level"] + 0.5) * STEP_MV


# KNOWN THRESHOLDS
@pytest.mark.parametrize("threshold", [34.37, 5.0, 95.0, 20.0, 50.0, 0.15, 102.25])
def test_threshold_within_a_step(build, threshold):
    result = search(build, f"+threshold_uv={round(threshold * 1000)}")
    assert result["strobes"] == 10
    assert threshold_mv(result) == pytest.approx(threshold, abs=0.1)


def test_bracket_of_34_37_mv(build):
    result = search(build, "+threshold_uv=34370")
    assert result["level"] == 343


# NO BRACKET
@pytest.mark.parametrize("plusarg", ["+never", "+always", "+threshold_uv=0", "+threshold_uv=110000"])
def test_comparator_that_never_turns_gives_no_bracket(build, plusarg):
    result = search(build, plusarg)
    assert result["strobes"] == 10
    assert threshold_mv(result) is None


# SWAPPED POLARITY
@pytest.mark.parametrize("threshold", [34.37, 5.0, 95.0])
def test_swapped_decision_is_caught(build, threshold):
    result = search(build, f"+threshold_uv={round(threshold * 1000)}", "+swapped")
    answer = threshold_mv(result)
    assert answer is None or abs(answer - threshold) > 1


# GARBLED LOG
@pytest.mark.parametrize("log", ["", "strobes = 10\nlevel = 343\n", "strobes = 10\nlevel = 343\nlevel = 344\nfound = 1\n",
                                 "strobes = 10\nlevel = x\nfound = 1\n", "timeout\n"])
def test_missing_or_garbled_log_fails(log):
    with pytest.raises(SearchError):
        figures(log)
