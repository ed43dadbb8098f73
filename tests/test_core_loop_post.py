import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from core_loop_post import CONFIGURATIONS, LoopLogError, worst  # noqa: E402

LOG = (ROOT / "tests" / "cases" / "core_loop_tt.log").read_text()


def test_worst_of_a_run():
    # the amplify phase has the lowest gain and the hold the lowest margin in this run
    assert worst(LOG) == {"gain_db": pytest.approx(80.1488), "phase_margin_deg": pytest.approx(66.1822)}


def lines(gains, margins):
    return "".join(f"gain_db_{name} = {gain}\npm_deg_{name} = {margin}\n"
                   for name, gain, margin in zip(CONFIGURATIONS, gains, margins))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    gains = [90.0, 75.0, 80.0, 85.0, 88.0, 86.0, 87.0, 89.0][::order]
    margins = [70.0, 80.0, 55.0, 65.0, 75.0, 85.0, 90.0, 62.0][::order]
    assert worst(lines(gains, margins)) == {"gain_db": 75.0, "phase_margin_deg": 55.0}


def test_worst_is_at_the_ends():
    gains = [71.0] + [80.0] * 7
    margins = [80.0] * 7 + [59.0]
    assert worst(lines(gains, margins)) == {"gain_db": 71.0, "phase_margin_deg": 59.0}


@pytest.mark.parametrize("text", ["", LOG.replace("gain_db_samp", "gain_db_sample"),
                                  LOG.replace("pm_deg_dec = 69.4519", "pm_deg_dec = nan"),
                                  LOG.replace("gain_db_amp = 80.1488", "gain_db_amp = 80.14e"),
                                  LOG + "pm_deg_azr = 50\n",
                                  "core_loop failed: operating point flag 1, measure flag 0\n"])
def test_missing_garbled_or_repeated_fails(text):
    with pytest.raises(LoopLogError):
        worst(text)
