import importlib.util
import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Other tests put benches/ on the path, where the bench of the same name would shadow the package.
sys.path.insert(0, str(ROOT))

from model import LSB, Column, Parameters, event_noise, row_noise, transfer, weights  # noqa: E402
from model.column import BOLTZMANN, Transfer, amplify, integrate, quantization, residue  # noqa: E402

# The bench shares its name with the package, so it is loaded from its path.
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

IDEAL = Parameters.ideal()


# REFERENCE CONVERTER
def reference_code(cds, ratio, vr=0.4, threshold=0.1):
    """One 1x conversion of an ideal column whose CFB/CFA is ratio, written out step by step."""
    v = 0.5 * cds
    code = 0
    for step in range(12):
        digit = 1 if v > threshold else (0 if v > -threshold else -1)
        code += digit * 2 ** (11 - step)
        v = (1 + ratio) * v - ratio * digit * vr
    return code + (1 if v > threshold else 0)


def reference_inl_mv(ratio, points_per_code=4):
    """Largest |INL| in mV over the levels inside 0 to 0.8 V, from a plain count of codes below each k."""
    step = LSB / points_per_code
    inputs = [-64 * LSB + step * index for index in range((4096 + 128) * points_per_code)]
    codes = [max(min(reference_code(x, ratio), 4095), -4096) for x in inputs]
    counts = {}
    for code in codes:
        counts[code] = counts.get(code, 0) + 1
    levels, below = {}, 0
    for k in range(min(codes) + 1, max(codes) + 1):
        below += counts.get(k - 1, 0)
        level = inputs[0] + step * below
        if 0 <= level <= 0.8:
            levels[k] = level
    first, last = min(levels), max(levels)
    slope = (levels[last] - levels[first]) / (last - first)
    return 1e3 * max(abs(level - levels[first] - slope * (k - first)) for k, level in levels.items())


# IDEAL COLUMN
def test_ideal_column_inl_is_well_under_an_lsb():
    assert transfer(Column(IDEAL)).inl_mv < 0.1 * LSB * 1e3


@pytest.mark.parametrize("gain", [1, 16])
def test_ideal_code_is_the_gain_times_the_difference(gain):
    # The last comparison at VR/4 puts the code 0.25 LSB below to 0.75 LSB above G D / LSB, so
    # code = floor(G D / LSB + 0.75), which is round(G D / LSB) except in the quarter above each half.
    ideal = np.array([0.1, 1.0, 17.2, 100.0, 1000.6, 2048.0, 3000.4, 4000.9]) + 0.01
    cds = ideal * LSB / gain
    codes = Column(IDEAL).codes(cds, gain)
    assert codes.tolist() == np.floor(ideal + 0.75).astype(int).tolist()
    plain = (ideal % 1 < 0.25) | (ideal % 1 >= 0.5)
    assert codes[plain].tolist() == np.round(ideal[plain]).astype(int).tolist()


def test_code_of_one_value():
    assert Column(IDEAL).code(0.3, 1) == 1536


def test_offset_constants_are_removed_and_the_word_clamps():
    column = Column(replace(IDEAL, offset_1x=14, offset_16x=85))
    assert column.code(0.3, 1) == 1536 - 14
    assert column.code(0.02, 16) == 1638 - 85 + 1  # 1638.4 + 0.75 floors to 1639
    assert column.code(-2.0, 1) == -4096
    assert Column(replace(IDEAL, offset_1x=-14)).code(0.9, 1) == 4095


def test_pedestal_lets_1x_reach_full_scale():
    capped = Column(replace(IDEAL, offset_1x=14))
    assert capped.code(0.8, 1) == 4096 - 14
    column = Column(replace(IDEAL, pedestal=0.035, offset_1x=-179))
    assert column.code(0.8, 1) == 4095
    assert column.code(0.3, 1) == 1536     # 1356.8 + 0.75 floors to 1357
    assert column.code(0.02, 16) == 1639   # no pedestal at 16x


def test_pedestal_moves_the_island_parasitics_into_cf():
    # 100 fF on X and G together: 35 mV x 0.1 pF / 2 pF = 1.75 mV on v0, 17.9 LSB of the 97.7 uV step
    column = Column(replace(IDEAL, pedestal=0.035, offset_1x=-179, c_x=0.04e-12, c_g=0.06e-12))
    assert column.code(0.3, 1) == 1536 - 18
    assert column.code(0.02, 16) == 1639


def test_forced_gain_only():
    with pytest.raises(ValueError):
        Column(IDEAL).codes([0.1], 4)


# CAPACITOR RATIO
@pytest.mark.parametrize("ratio", [1.01, 0.99])
def test_cfb_one_percent_off_gives_the_inl_of_the_recursion(ratio):
    model = transfer(Column(replace(IDEAL, ratio=ratio)), points_per_code=4).inl_mv
    assert model == pytest.approx(reference_inl_mv(ratio), abs=LSB / 4 * 1e3)
    assert 1.5 < model < 4.0


def test_ratio_error_sign_shows_in_the_transfer():
    wide = np.arange(-0.01, 0.81, LSB / 16)
    larger = np.diff(Column(replace(IDEAL, ratio=1.01)).codes(wide, 1))
    smaller = np.diff(Column(replace(IDEAL, ratio=0.99)).codes(wide, 1))
    assert np.count_nonzero(larger < 0) > 0 and larger.max() == 1      # radix above 2 folds back
    assert np.count_nonzero(smaller < 0) == 0 and smaller.max() > 2    # radix below 2 skips codes


# FINITE GAIN
def test_finite_gain_in_one_sample():
    # 0.2 V at g = 0.5 and A = 1000: 0.1 / (1 + 0.5/1001)
    assert integrate(0.0, 0.2, 0.5, 1000.0) == pytest.approx(0.0999500749, rel=1e-9)
    assert integrate(0.0, 0.2, 0.5, 1e30) == pytest.approx(0.1, rel=1e-12)


def test_finite_gain_in_one_step():
    # rho = 1, A = 1000, v = 0.1: CFA holds v (1 + 1/A), CFB samples v, and v' = ((2 + 1/A) v - D VR) / (1 + 2/A)
    charge = 0.1 * 1.001
    after = amplify(charge, 0.1, 0, 1.0, 0.4, 1000.0)
    assert residue(after, 0.0, 1000.0) == pytest.approx(0.2001 / 1.002, rel=1e-12)
    after = amplify(0.2 * 1.001, 0.2, 1, 1.0, 0.4, 1000.0)
    assert residue(after, 0.0, 1000.0) == pytest.approx(0.0002 / 1.002, rel=1e-9)
    assert amplify(0.2, 0.2, -1, 1.0, 0.4, 1e30) == pytest.approx(0.8)
    assert amplify(0.2, 0.2, 1, 1.5, 0.4, 1e30) == pytest.approx(0.2 + 1.5 * (0.2 - 0.4))


def test_azc_offset_in_one_step():
    # X at VCM + e: CFB brings e more charge, and the comparators see v = c + e (infinite gain)
    assert amplify(0.1, 0.1 + 0.002, 0, 1.0, 0.4, 1e30, shift=0.002) == pytest.approx(0.204)
    assert residue(0.204, 0.002, 1e30) == pytest.approx(0.206)


def test_finite_gain_acts_as_a_radix_error():
    # With A = 1000 each later step has the radix (2 + 1/A) / (1 + 2/A), about 2 (1 - 1.5/A). Its INL is
    # that of a column of infinite gain whose CFB/CFA gives that radix, within the first step's share.
    finite = transfer(Column(replace(IDEAL, ota_gain=1000.0))).inl_mv
    radix = (2 + 1e-3) / (1 + 2e-3)
    equal = transfer(Column(replace(IDEAL, ratio=radix - 1))).inl_mv
    assert finite == pytest.approx(equal, rel=0.2)
    assert transfer(Column(replace(IDEAL, ota_gain=1e5))).inl_mv < finite / 10


def test_sixteen_samples_leak_with_finite_gain():
    # each sample keeps 1 / (1 + g/(A + 1)) of the charge: 16 samples of 20 mV hold 0.1 % less at A = 1e4
    charge = 0.0
    for _ in range(16):
        charge = integrate(charge, 0.02, 0.5, 1e4)
    assert charge == pytest.approx(0.16 * (1 - 8.5 * 0.5 / 1e4), rel=2e-5)
    assert Column(replace(IDEAL, ota_gain=1e4)).codes([0.02], 16)[0] < Column(IDEAL).codes([0.02], 16)[0]


# NOISE
def kt(temp_c=27.0):
    return BOLTZMANN * (temp_c + 273.15) / 1e-12


def test_switch_noise_of_every_event_by_hand():
    quiet = replace(IDEAL, ota_density=0.0 + 1e-30, ota_corner=0.0)
    parts = event_noise(quiet)
    expected = {"azr": 1, "dec_cfa": 1, "dec_cfb": 1, "int_a": 2 / 3, "int_b": 2 / 3, "azc": 1,
                "conv_sample": 1, "conv_amplify": 1 / 2}
    for name, share in expected.items():
        assert parts[name][0] == pytest.approx(share * kt(), rel=1e-9), name


def test_row_noise_against_a_hand_sum():
    quiet = replace(IDEAL, ota_density=1e-30, ota_corner=0.0)
    # 16 samples, g = 0.5: weights 1, 1/16, 1/16, 1/4, 1/4, 3/16, sqrt(1/12)/8, sqrt(1/3)/8
    by_hand = kt() * (1 + 2 / 256 + (2 / 3) / 16 * 2 + 9 / 256 + 1 / 768 + 0.5 / 192) + (0.4 / 4096) ** 2 / 12 / 64
    assert row_noise(quiet, 16) == pytest.approx(math.sqrt(by_hand), rel=1e-6)
    assert math.sqrt(by_hand) * 1e6 == pytest.approx(68.5, abs=0.1)


def test_weights_at_1x_and_16x():
    assert weights(16, 0.5)["azc"] == pytest.approx(0.1875)
    assert weights(1, 0.5)["azc"] == pytest.approx(3.0)
    assert weights(16, 0.5)["int_b"] == pytest.approx(0.25)
    assert weights(1, 0.5)["dec_cfa"] == pytest.approx(1.0)


def test_ota_share_by_hand():
    # azc: follower (beta = 1) into c_out + CS + CAZ + C_g = 3 pF, white part S gm / (4 C)
    p = replace(IDEAL, ota_density=2.5e-16, ota_gm=250e-6, ota_corner=0.0)
    assert event_noise(p)["azc"][1] == pytest.approx(2.5e-16 * 250e-6 / (4 * 3e-12), rel=1e-9)
    # conv_sample: beta = 1 with no parasitics, OUT loaded by c_out + CFB = 2 pF
    assert event_noise(p)["conv_sample"][1] == pytest.approx(2.5e-16 * 250e-6 / (4 * 2e-12), rel=1e-9)


def test_column_noise_enters_the_held_reset_alone():
    p = replace(IDEAL, column_noise_reset=100e-6, column_noise_sample=50e-6)
    parts = event_noise(p)
    assert parts["azr"][2] == pytest.approx(1e-8)
    assert parts["int_a"][2] == pytest.approx(2.5e-9)
    assert parts["int_b"][2] == 0.0


@pytest.mark.parametrize("gain", [1, 16])
def test_drawn_row_noise_matches_the_table(gain):
    p = Parameters.typical()
    column = Column(p)
    cds = np.full(20000, 0.02 if gain == 16 else 0.3)
    codes = column.codes(cds, gain, np.random.default_rng(7))
    measured = np.std(codes) * LSB / gain
    assert measured == pytest.approx(row_noise(p, gain), rel=0.05)


def test_quantization():
    assert math.sqrt(quantization(IDEAL)) * 1e6 == pytest.approx(28.19, abs=0.01)


# MISMATCH
def test_mismatch_is_the_kit_sigma_and_seeded():
    ratios = [Column(IDEAL, np.random.default_rng(seed)).ratio for seed in range(2000)]
    # each unit is two halves of 331 um2 at 1 %/sqrt(um2): CFB/CFA has sigma 0.01 / sqrt(331.24)
    assert np.std(ratios) == pytest.approx(0.01 / math.sqrt(331.24), rel=0.08)
    assert Column(IDEAL, np.random.default_rng(1)).ratio == Column(IDEAL, np.random.default_rng(1)).ratio


# INL DEFINITION
def test_inl_is_the_largest_magnitude_in_both_orders():
    steps = np.arange(1, 5)
    for inl in ([1e-3, -2e-3, 0.0, 0.5e-3], [-1e-3, 2e-3, 0.0, -0.5e-3]):
        shape = Transfer(np.zeros(1), np.zeros(1, dtype=int), steps, np.zeros(4), np.array(inl))
        assert shape.inl_mv == pytest.approx(2.0)


def test_transfer_needs_full_scale():
    with pytest.raises(ValueError, match="full scale"):
        transfer(Column(replace(IDEAL, gain_error=-0.5)))


def test_transfer_csv(tmp_path):
    shape = transfer(Column(IDEAL), points_per_code=2)
    shape.write_csv(tmp_path / "transfer.csv")
    lines = (tmp_path / "transfer.csv").read_text().splitlines()
    assert lines[0] == "input_mv,code,inl_mv"
    assert len(lines) == 1 + len(shape.inputs)
    rows = [line.split(",") for line in lines[1:]]
    assert float(rows[0][0]) == pytest.approx(-64 * LSB * 1e3)
    assert all(value == "" for _, code, value in rows if int(code) < 1)
    assert all(abs(float(value)) < 0.02 for _, code, value in rows if 1 <= int(code) <= 4095)


# PARAMETERS
def test_parameters_round_trip(tmp_path):
    Parameters.typical().to_json(tmp_path / "parameters.json")
    assert Parameters.from_json(tmp_path / "parameters.json") == Parameters.typical()


def test_parameters_missing_or_garbled_fail(tmp_path):
    values = json.loads(json.dumps(Parameters.typical().__dict__))
    del values["ratio"]
    (tmp_path / "missing.json").write_text(json.dumps(values))
    with pytest.raises(ValueError, match="ratio"):
        Parameters.from_json(tmp_path / "missing.json")
    values["ratio"] = "1.0"
    (tmp_path / "garbled.json").write_text(json.dumps(values))
    with pytest.raises(ValueError, match="ratio"):
        Parameters.from_json(tmp_path / "garbled.json")
    (tmp_path / "empty.json").write_text("")
    with pytest.raises(ValueError):
        Parameters.from_json(tmp_path / "empty.json")


# BENCH READERS
def test_measures_read():
    assert bench.measures("light = 6.5e+00\nheavy = 3.5\n", ["light", "heavy"]) == {"light": 6.5, "heavy": 3.5}


@pytest.mark.parametrize("text", ["", "light = nan\nheavy = 3.5\n", "light = 6.5e+\nheavy = 3.5\n",
                                  "lights = 6.5\nheavy = 3.5\n"])
def test_missing_or_garbled_measure_fails(text):
    with pytest.raises(RuntimeError):
        bench.measures(text, ["light", "heavy"])


def test_ota_block_known_answer():
    # gm 250 uS and 1 pF of its own at OUT: |A| = gm / (2 pi f (C + 1 pF)) at 1 MHz with 5 pF and 10 pF
    omega = 2 * math.pi * 1e6
    log = (f"open_loop = 18000\nlight = {250e-6 / (omega * 6e-12)}\nheavy = {250e-6 / (omega * 11e-12)}\n"
           f"gate = {omega * 0.1e-12}\nunit_current = {omega * 0.5e-12}\n")
    spectrum = bench.table(CASES / "model_ota_noise.txt", ["frequency", "inoise_spectrum"])
    block = bench.ota_block(log, spectrum)
    assert block["ota_gm"] == pytest.approx(250e-6, rel=1e-6)
    assert block["ota_out"] == pytest.approx(1e-12, rel=1e-6)
    assert block["ota_gate"] == pytest.approx(0.1e-12, rel=1e-6)
    assert block["unit"] == pytest.approx(0.5e-12, rel=1e-6)
    assert block["ota_density"] == pytest.approx(2.5e-16, rel=0.03)
    assert block["ota_corner"] == pytest.approx(50e3, rel=0.03)


def test_ota_gain_that_does_not_fall_with_the_load_fails():
    log = "open_loop = 18000\nlight = 3.5\nheavy = 6.5\ngate = 1e-7\nunit_current = 3e-6\n"
    spectrum = bench.table(CASES / "model_ota_noise.txt", ["frequency", "inoise_spectrum"])
    with pytest.raises(RuntimeError, match="load"):
        bench.ota_block(log, spectrum)


def test_noise_table_missing_garbled_or_short_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no table"):
        bench.table(tmp_path / "none.txt", ["frequency"])
    with pytest.raises(RuntimeError, match="not numbers"):
        bench.table(CASES / "model_ota_noise_garbled.txt", ["frequency", "inoise_spectrum"])
    with pytest.raises(RuntimeError, match="no column"):
        bench.table(CASES / "model_ota_noise.txt", ["frequency", "onoise_spectrum"])
    short = tmp_path / "short.txt"
    short.write_text(" frequency inoise_spectrum\n 1e3 1e-7\n")
    with pytest.raises(RuntimeError, match="complete"):
        bench.table(short, ["frequency", "inoise_spectrum"], rows=2)


# BENCH FITS ON A KNOWN CORE
TRUTH = {"rho": 0.9984, "gain": 1900.0, "vr": 0.41050, "azc": 2.5e-4, "slope": 2.4e-4, "scatter": (1e-6, -1e-6, 0, 0, 0), "return": 1.3e-4,
         "charge": -3.0e-4, "first": 6e-5, "opening": {-1: -4e-5, 0: 2e-5, 1: -9e-5},
         "ratio": 0.5135, "int_offset": -7e-4, "sample_offset": 6e-4, "amplify": 2e-4, "sample": -3e-4}


def known_core(hold_kick=0.0):
    """Waves of the step bench from a core that conserves charge on X with the values of TRUTH.

    hold_kick moves X in the hold after AZC by that fraction of v, as CS's top plate does there.
    """
    switching, column, plan, stop = bench.schedule()
    u = 1 / TRUTH["gain"]
    rho, vr = TRUTH["rho"], TRUTH["vr"]
    leak = 1 + 0.5 / (TRUTH["gain"] + 1)
    points = {}  # time: (out, col, x)
    for row, scatter in zip(plan, TRUTH["scatter"]):
        cds = row["cds"] + 0.001
        shift = TRUTH["azc"] + TRUTH["slope"] * cds + scatter
        points[row["reset"]] = (1.5, 1.5, 1.5)
        for time in row["signal"]:
            points[time] = (1.5, 1.5 - cds, 1.5)
        held = TRUTH["int_offset"]
        for _ in range(row["samples"]):
            held = (held + TRUTH["ratio"] * cds + TRUTH["sample_offset"]) / leak
        points[row["int_end"]] = (1.5 + 0.2 + held, 1.5, 1.5 + 0.2)

        def settled(charge):
            v = (charge + shift) / (1 + u)
            return v, shift - v * u

        charge = held + TRUTH["return"]
        previous, digit = settled(charge)[0], 0
        for index, (kind, next_digit, start) in enumerate(row["phases"]):
            if kind == "amplify":
                sampled = held if index == 1 else settled(charge)[0]
                extra = TRUTH["charge"] + (TRUTH["first"] if index == 1 else 0.0)
                charge = (charge + rho * (sampled + shift / (1 + u) - next_digit * vr) + extra) / (1 + rho * u / (1 + u))
                v, x = settled(charge)
                early = v + TRUTH["amplify"] * (previous - v)
                charge += TRUTH["opening"][next_digit]
                digit = next_digit
            else:
                v, x = settled(charge)
                early = v + (TRUTH["sample"] * (digit * bench.VR - v) if kind == "sample" else 0.0)
            if kind == "azc":
                x += hold_kick * v
            points[start + bench.PHASE] = (1.5 + early, 1.5, 1.5)
            points[start + bench.HELD] = (1.5 + v, 1.5, 1.5 + x)
            previous = v
    times = sorted(points)
    waves = {"time": np.array(times) * 1e-6, "v(vcm)": np.full(len(times), 1.5)}
    for index, name in enumerate(("v(out)", "v(col)", "v(xcore.xcapsw.x)")):
        waves[name] = np.array([points[time][index] for time in times])
    return plan, waves


def test_steps_give_back_a_known_core():
    plan, waves = known_core()
    steps = bench.conversion(plan, waves)
    assert steps["ota_gain"] == pytest.approx(TRUTH["gain"], rel=1e-6)
    assert steps["azc_offset"] == pytest.approx(TRUTH["azc"], abs=1e-6)
    assert steps["azc_slope"] == pytest.approx(TRUTH["slope"], abs=5e-6)
    assert 0.5e-6 < steps["azc_scatter"] < 2e-6
    assert steps["return_offset"] == pytest.approx(TRUTH["return"], abs=1e-9)
    assert steps["ratio"] == pytest.approx(TRUTH["rho"], abs=1e-9)
    assert steps["vr"] == pytest.approx(TRUTH["vr"], abs=1e-9)
    assert steps["first_step_offset"] == pytest.approx(TRUTH["first"], abs=1e-9)
    for name, digit in (("down", -1), ("zero", 0), ("up", 1)):
        assert steps[f"step_offset_{name}"] == pytest.approx(TRUTH["charge"] + TRUTH["opening"][digit], abs=1e-9)
    assert steps["settle_amplify"] == pytest.approx(TRUTH["amplify"], rel=1e-6)
    assert steps["settle_sample"] == pytest.approx(TRUTH["sample"], rel=1e-3)
    assert steps["fit_error"] < 1e-9


def test_hold_kick_leaves_the_gain_and_the_azc_offset():
    # X 0.24 mV low in the hold of a 0.36 V row, as the extracted core reads it at tt
    plan, waves = known_core(hold_kick=-6.7e-4)
    steps = bench.conversion(plan, waves)
    assert steps["ota_gain"] == pytest.approx(TRUTH["gain"], rel=1e-6)
    assert steps["azc_offset"] == pytest.approx(TRUTH["azc"], abs=1e-6)
    assert steps["azc_slope"] == pytest.approx(TRUTH["slope"], abs=5e-6)


def test_int_rows_give_back_a_known_core():
    plan, waves = known_core()
    rows = bench.integration(plan, waves, TRUTH["gain"], 0.5)
    assert rows["ratio"] == pytest.approx(TRUTH["ratio"], rel=1e-9)
    assert rows["int_offset"] == pytest.approx(TRUTH["int_offset"], abs=1e-9)
    assert rows["sample_offset"] == pytest.approx(TRUTH["sample_offset"], abs=1e-9)


def test_model_follows_the_known_core():
    # each later amplify of the model, from the settled residue before it, lands on the next one
    plan, waves = known_core()
    steps = bench.conversion(plan, waves)
    at = bench.sampler(waves)
    offsets = {-1: steps["step_offset_down"], 0: steps["step_offset_zero"], 1: steps["step_offset_up"]}
    gain = steps["ota_gain"]
    for row, scatter in zip(plan, TRUTH["scatter"]):
        shift = TRUTH["azc"] + TRUTH["slope"] * (row["cds"] + 0.001) + scatter
        phases = row["phases"]
        for index in range(3, len(phases) - 1, 2):
            before = at("v(out)", phases[index - 1][2] + bench.HELD) - 1.5
            charge = before * (1 + 1 / gain) - shift
            digit = phases[index][1]
            charge = amplify(charge, before, digit, steps["ratio"], steps["vr"], gain, shift) + offsets[digit]
            after = at("v(out)", phases[index + 1][2] + bench.HELD) - 1.5
            assert residue(charge, shift, gain) == pytest.approx(after, abs=1e-6)


def test_too_few_steps_fail():
    plan, waves = known_core()
    for row in plan:
        row["phases"] = row["phases"][:3]
    with pytest.raises(RuntimeError, match="too few"):
        bench.conversion(plan, waves)


def test_schedule_digits_keep_the_residue_in_range():
    seen = set()
    for cds, samples in bench.ROWS:
        v = samples * 0.5 * bench.VR / 0.4 * cds
        for step, digit in enumerate(bench.digits(cds, samples)):
            v = 2 * v - digit * bench.VR
            assert abs(v) <= bench.VR
            seen.add(digit) if step else None
    assert seen == {-1, 0, 1}


# SEQUENCER CONSTANTS
def test_sequencer_offsets_are_read_in_their_order():
    text = "  parameter int OFFSET_1X  = 14, // 1x\n  parameter int OFFSET_16X = 74  // 16x\n"
    assert bench.sequencer_offsets(text) == (14, 74)
    swapped = "  parameter int OFFSET_16X = -3,\n  parameter int OFFSET_1X = 9\n"
    assert bench.sequencer_offsets(swapped) == (9, -3)


@pytest.mark.parametrize("text", ["", "parameter int OFFSET_1X = 14\n", "parameter int OFFSET_1X = x, OFFSET_16X = 2\n"])
def test_sequencer_without_offsets_fails(text):
    with pytest.raises(RuntimeError):
        bench.sequencer_offsets(text)


def test_sequencer_offsets_of_the_project():
    assert bench.sequencer_offsets((ROOT / "rtl" / "misca_seq.sv").read_text()) == (
        Parameters.typical().offset_1x, Parameters.typical().offset_16x)


# WIRING AND NOISE AGREEMENT
CAPSW = """.subckt misca_other OUT G
Cw0 OUT G 5e-15
.ends misca_other
.subckt misca_capsw COL OUT G
Cw0 OUT G 1.5e-16
Cw1 g out 2.5e-16
Cw2 OUTB G 4e-16
Cw3 COL OUT 1e-16
XM1 OUT SA COL VSSA sg13_hv_nmos w=0.6u l=0.45u
.ends misca_capsw
"""


def test_wiring_sums_every_card_on_the_net():
    # either terminal, either case; OUTB is another net and misca_other another cell
    assert bench.wiring(CAPSW, "OUT") == pytest.approx(5e-16, rel=1e-12)
    assert bench.wiring(CAPSW, "g") == pytest.approx(8e-16, rel=1e-12)
    assert bench.wiring(CAPSW, "X") == 0.0


def test_wiring_of_a_schematic_is_zero():
    assert bench.wiring(".subckt misca_capsw OUT G\nXP OUT 0 cparasitic c=2f\n.ends\n", "OUT") == 0.0


@pytest.mark.parametrize("card", ["Cw4 OUT G 1.5f", "Cw4 OUT G", "Cw4 OUT G nan", "Cw4 OUT G -1e-16",
                                  "Cw4 OUT G 1e-16 m=2"])
def test_wiring_garbled_card_fails(card):
    with pytest.raises(ValueError):
        bench.wiring(CAPSW.replace("Cw3 COL OUT 1e-16", card), "OUT")


def test_wiring_without_the_cell_fails():
    with pytest.raises(ValueError):
        bench.wiring(".subckt misca_ota OUT G\nCw0 OUT G 1e-16\n.ends\n", "OUT")


@pytest.mark.parametrize("model, transistor, percent", [(110e-6, 100e-6, 10.0), (90e-6, 100e-6, 10.0),
                                                        (200e-6, 100e-6, 100.0), (100e-6, 200e-6, 50.0)])
def test_noise_error_is_against_the_transistor_estimate(model, transistor, percent):
    assert bench.noise_error_pct(model, transistor) == pytest.approx(percent, rel=1e-9)


@pytest.mark.parametrize("model, transistor", [(100e-6, 0.0), (100e-6, -1e-4), (float("nan"), 1e-4),
                                               (1e-4, float("inf")), (-1e-6, 1e-4)])
def test_noise_error_of_unusable_figures_fails(model, transistor):
    with pytest.raises(ValueError):
        bench.noise_error_pct(model, transistor)
