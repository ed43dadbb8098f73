import json
import sys
import types
from dataclasses import dataclass
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import test_mode  # noqa: E402
from model.test_mode import measure  # noqa: E402

LSB_UV = 0.8 / 4096 * 1e6


def synthetic(fpn_uv, temporal_uv, gain, columns=2000, frames=32, seed=1, mean_code=0.0):
    """Rounded codes with a drawn offset a column and drawn noise a frame."""
    rng = numpy.random.default_rng(seed)
    lsb = LSB_UV / gain
    offsets = rng.normal(mean_code, fpn_uv / lsb, size=columns)
    noise = rng.normal(0.0, temporal_uv / lsb, size=(frames, columns))
    return numpy.clip(numpy.rint(offsets + noise), -4096, 4095).astype(int)


# KNOWN ANSWERS
def test_hand_computed_set():
    # Column 0 reads 0 and 2, column 1 reads 10 twice.
    result = measure([[0, 10], [2, 10]], gain=1)
    assert result.temporal_uv == pytest.approx(1.0 * LSB_UV)
    assert result.fpn_uv == pytest.approx(numpy.sqrt(40.0) * LSB_UV)
    assert not result.fpn_floored
    assert (result.frames, result.columns) == (2, 2)


def test_lsb_of_each_gain():
    codes = [[0, 10], [2, 10]]
    at_1x, at_16x = measure(codes, gain=1), measure(codes, gain=16)
    assert at_16x.temporal_uv == pytest.approx(195.3125 / 16)
    assert at_1x.fpn_uv == pytest.approx(16 * at_16x.fpn_uv)


@pytest.mark.parametrize("gain, fpn_uv, temporal_uv", [
    (16, 107.0, 82.0),
    (1, 600.0, 400.0),
    (16, 40.0, 150.0),
    (1, 300.0, 1200.0),
])
def test_known_fpn_and_temporal(gain, fpn_uv, temporal_uv):
    result = measure(synthetic(fpn_uv, temporal_uv, gain), gain)
    assert result.fpn_uv == pytest.approx(fpn_uv, rel=0.05)
    assert result.temporal_uv == pytest.approx(temporal_uv, rel=0.05)


def test_temporal_left_in_the_means_is_removed():
    # With 4 frames the raw spread of the means would read sqrt(50^2 + 200^2 / 4) = 112 uV.
    result = measure(synthetic(50.0, 200.0, 16, frames=4, columns=4000), 16)
    assert result.fpn_uv == pytest.approx(50.0, rel=0.05)


def test_offset_does_not_enter():
    shifted = measure(synthetic(107.0, 82.0, 16, mean_code=-300.0), 16)
    centred = measure(synthetic(107.0, 82.0, 16), 16)
    assert shifted.fpn_uv == pytest.approx(centred.fpn_uv, rel=1e-3)
    assert shifted.temporal_uv == pytest.approx(centred.temporal_uv)


# ZERO CASES
def test_zero_fpn():
    result = measure(synthetic(0.0, 82.0, 16), 16)
    assert result.fpn_uv < 0.1 * 82.0
    assert result.temporal_uv == pytest.approx(82.0, rel=0.05)


def test_zero_temporal():
    offsets = numpy.array([-3, 0, 5, 12, 7])
    result = measure(numpy.tile(offsets, (8, 1)), 1)
    assert result.temporal_uv == 0.0
    assert result.fpn_uv == pytest.approx(numpy.std(offsets, ddof=1) * LSB_UV)


def test_flat_set_reads_zero():
    result = measure(numpy.full((8, 5), 40), 16)
    assert (result.fpn_uv, result.temporal_uv, result.fpn_floored) == (0.0, 0.0, False)


def test_negative_fpn_is_floored_and_flagged():
    result = measure([[0, 0], [2, 2]], 1)
    assert result.fpn_uv == 0.0
    assert result.fpn_floored


# SPLIT NOT SWAPPED
@pytest.mark.parametrize("fpn_uv, temporal_uv, frames", [
    (400.0, 20.0, 32),
    (400.0, 50.0, 256),
    (50.0, 400.0, 256),
    pytest.param(20.0, 400.0, 32, marks=pytest.mark.xfail(
        strict=True, reason="32 frames leave about 20 % scatter on 20 uV of FPN under 400 uV of temporal noise")),
])
def test_split_in_both_orders(fpn_uv, temporal_uv, frames):
    result = measure(synthetic(fpn_uv, temporal_uv, 16, frames=frames), 16)
    assert result.fpn_uv == pytest.approx(fpn_uv, rel=0.05)
    assert result.temporal_uv == pytest.approx(temporal_uv, rel=0.05)
    assert (result.fpn_uv > result.temporal_uv) == (fpn_uv > temporal_uv)


# REFUSED SETS
@pytest.mark.parametrize("codes, match", [
    ([], "empty"),
    (numpy.empty((0, 4), dtype=int), "empty"),
    ([[1, 2, 3]], "at least 2"),
    ([[1], [2], [3]], "at least 2"),
    ([1, 2, 3], "frames x columns"),
    (numpy.zeros((2, 2, 2), dtype=int), "frames x columns"),
    ([[1, 2, 3], [4, 5]], "ragged"),
    ([[1, 2], [3, numpy.nan]], "NaN"),
    ([[1, 2], [3, 4.5]], "non-integer"),
    ([[1, 2], [3, numpy.inf]], "non-integer"),
    ([["1", "2"], ["3", "4"]], "integers"),
    ([[True, False], [False, True]], "integers"),
    ([[1, 2], [3, 4096]], "outside"),
    ([[1, 2], [-4097, 4]], "outside"),
    ([[1, 2], [3, 4095]], "clamp"),
    ([[1, -4096], [3, 4]], "clamp"),
])
def test_refused(codes, match):
    with pytest.raises(ValueError, match=match):
        measure(codes, 16)


def test_whole_numbers_as_floats_are_accepted():
    assert measure(numpy.array([[0.0, 10.0], [2.0, 10.0]]), 1).temporal_uv == pytest.approx(LSB_UV)


def test_clipped_columns_refused():
    codes = synthetic(107.0, 82.0, 16, mean_code=4080.0, columns=200)
    with pytest.raises(ValueError, match="clamp"):
        measure(codes, 16)


@pytest.mark.parametrize("gain", [0, 2, 4, True, None])
def test_bad_gain(gain):
    with pytest.raises(ValueError, match="gain"):
        measure([[0, 10], [2, 10]], gain)


# FRAMES FROM THE MODEL
@dataclass
class StandInParameters:
    offset_sigma: float = 0.107e-3      # V, column-referred
    noise_sigma: float = 82e-6          # V rms, column-referred

    @classmethod
    def typical(cls):
        return cls()

    @classmethod
    def from_json(cls, path):
        return cls(**json.loads(Path(path).read_text()))


class StandInColumn:
    def __init__(self, parameters, rng=None):
        self.parameters = parameters
        self.offset = rng.normal(0.0, parameters.offset_sigma) if rng is not None else 0.0

    def codes(self, cds, gain, rng=None):
        cds = numpy.asarray(cds, dtype=float)
        volts = cds + self.offset
        if rng is not None:
            volts = volts + rng.normal(0.0, self.parameters.noise_sigma, size=cds.shape)
        return numpy.clip(numpy.rint(gain * volts / (0.8 / 4096)), -4096, 4095).astype(int)


@pytest.fixture
def stand_in(monkeypatch):
    module = types.ModuleType("model.column")
    module.Parameters = StandInParameters
    module.Column = StandInColumn
    monkeypatch.setitem(sys.modules, "model.column", module)
    return module


def test_frames_shape_and_seed(stand_in):
    parameters = StandInParameters()
    first = test_mode.frames(parameters, columns=50, frames=10, seed=3)
    assert first.shape == (10, 50)
    assert numpy.array_equal(first, test_mode.frames(parameters, columns=50, frames=10, seed=3))
    assert not numpy.array_equal(first, test_mode.frames(parameters, columns=50, frames=10, seed=4))


@pytest.mark.parametrize("gain, fpn_uv, temporal_uv", [(16, 107.0, 82.0), (1, 600.0, 400.0)])
def test_frames_recover_the_model(stand_in, gain, fpn_uv, temporal_uv):
    parameters = StandInParameters(offset_sigma=fpn_uv * 1e-6, noise_sigma=temporal_uv * 1e-6)
    result = measure(test_mode.frames(parameters, columns=2000, frames=32, gain=gain, seed=5), gain)
    assert result.fpn_uv == pytest.approx(fpn_uv, rel=0.05)
    assert result.temporal_uv == pytest.approx(temporal_uv, rel=0.05)


def test_frames_apply_the_level(stand_in):
    parameters = StandInParameters(offset_sigma=0.0, noise_sigma=0.0)
    codes = test_mode.frames(parameters, columns=4, frames=3, level=0.01, gain=16)
    assert (codes == round(16 * 0.01 / (0.8 / 4096))).all()


def test_frames_same_columns_at_both_gains(stand_in):
    parameters = StandInParameters(offset_sigma=2e-3, noise_sigma=0.0)
    at_16x = test_mode.frames(parameters, columns=20, frames=2, gain=16)
    at_1x = test_mode.frames(parameters, columns=20, frames=2, gain=1)
    assert numpy.corrcoef(at_16x[0], at_1x[0])[0, 1] > 0.9


def test_frames_refuse_bad_arguments(stand_in):
    with pytest.raises(ValueError):
        test_mode.frames(StandInParameters(), columns=1)
    with pytest.raises(ValueError):
        test_mode.frames(StandInParameters(), gain=4)


def test_column_of_wrong_length_fails(stand_in, monkeypatch):
    monkeypatch.setattr(StandInColumn, "codes", lambda self, cds, gain, rng=None: numpy.zeros(len(cds) - 1, int))
    with pytest.raises(ValueError, match="shape"):
        test_mode.frames(StandInParameters(), columns=3, frames=4)


# COMMAND LINE
def printed(capsys):
    lines = [line for line in capsys.readouterr().out.splitlines() if not line.startswith("#")]
    return {name.strip(): float(value) for name, value in (line.split("=") for line in lines)}


def test_command_line_typical(stand_in, capsys):
    test_mode.main([])
    values = printed(capsys)
    assert set(values) == {"fpn_16x_uv", "temporal_16x_uv", "fpn_1x_uv", "temporal_1x_uv"}
    assert values["fpn_16x_uv"] == pytest.approx(107.0, rel=0.15)
    assert values["temporal_16x_uv"] == pytest.approx(82.0, rel=0.05)


def test_command_line_json(stand_in, capsys, tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps({"offset_sigma": 0.0, "noise_sigma": 300e-6}))
    test_mode.main([str(path)])
    values = printed(capsys)
    assert values["temporal_1x_uv"] == pytest.approx(300.0, rel=0.05)
    assert values["fpn_1x_uv"] < 30.0


def test_command_line_missing_file(stand_in, tmp_path):
    with pytest.raises(FileNotFoundError):
        test_mode.main([str(tmp_path / "absent.json")])
