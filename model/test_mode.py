import sys
from dataclasses import dataclass

import numpy

from tools.codeword import CODE_MAX, CODE_MIN, GAINS, LSB

COLUMNS = 300
FRAMES = 64
SEED = 1


@dataclass(frozen=True)
class Figures:
    gain: int
    frames: int
    columns: int
    temporal_uv: float
    fpn_uv: float
    fpn_floored: bool           # spread of the means below what the temporal noise leaves in them


def check_gain(gain):
    if isinstance(gain, bool) or gain not in GAINS:
        raise ValueError(f"gain must be 1 or 16, got {gain!r}")


def lsb_uv(gain):
    """Column-referred LSB in uV at the forced gain."""
    check_gain(gain)
    return LSB / gain * 1e6


def checked_codes(codes):
    """The frame set as a frames x columns int array, or ValueError."""
    try:
        array = numpy.asarray(codes)
    except ValueError as error:
        raise ValueError(f"ragged frame set ({error})") from None

    if array.dtype == object:
        raise ValueError("ragged or mixed frame set")
    if array.size == 0:
        raise ValueError("empty frame set")
    if array.ndim != 2:
        raise ValueError(f"a frame set is frames x columns, got {array.ndim} dimensions")
    frames, columns = array.shape
    if frames < 2 or columns < 2:
        raise ValueError(f"need at least 2 frames and 2 columns, got {frames} x {columns}")

    if array.dtype.kind == "f":
        if numpy.isnan(array).any():
            raise ValueError("NaN in the frame set")
        if not numpy.isfinite(array).all() or (array != numpy.round(array)).any():
            raise ValueError("non-integer code in the frame set")
    elif array.dtype.kind not in "iu":
        raise ValueError(f"codes must be integers, got {array.dtype}")
    array = array.astype(numpy.int64)

    if array.min() < CODE_MIN or array.max() > CODE_MAX:
        raise ValueError(f"code outside {CODE_MIN}..{CODE_MAX}")

    # Refuse the set on a single clipped code, because clipping shrinks both the spread and the mean.
    rail = (array == CODE_MIN) | (array == CODE_MAX)
    if rail.any():
        raise ValueError(f"{int(rail.sum())} codes at the clamp rail")
    return array


def measure(codes, gain):
    """Temporal noise and column FPN of one frame set, column-referred in uV.

    With x[f, c] the code of frame f (F frames) in column c (C columns), m[c] its
    mean over the frames and s[c]^2 its variance over the frames (ddof=1):

        temporal^2 = mean over c of s[c]^2
        fpn^2      = var over c of m[c] (ddof=1) - temporal^2 / F

    The second term removes the temporal noise that is left in each mean. A negative
    fpn^2 is floored at zero and flagged in fpn_floored. Both figures are scaled by
    the column-referred LSB, 0.8 V / 4096 / gain.
    """
    array = checked_codes(codes)
    scale = lsb_uv(gain)
    frames, columns = array.shape

    means = array.mean(axis=0)
    temporal_sq = array.var(axis=0, ddof=1).mean()
    fpn_sq = means.var(ddof=1) - temporal_sq / frames

    return Figures(gain=gain, frames=frames, columns=columns,
                   temporal_uv=float(numpy.sqrt(temporal_sq)) * scale,
                   fpn_uv=float(numpy.sqrt(max(fpn_sq, 0.0))) * scale,
                   fpn_floored=bool(fpn_sq < 0))


def frames(parameters, columns=COLUMNS, frames=FRAMES, level=0.0, gain=16, seed=SEED):
    """Frame set of the model at one test level (CDS difference in V) and one forced gain.

    Every column gets its own mismatch draw, and every frame its own temporal noise.
    """
    from model.column import Column

    check_gain(gain)
    if columns < 2 or frames < 2:
        raise ValueError(f"need at least 2 frames and 2 columns, got {frames} x {columns}")

    # SEEDS
    mismatch_seed, noise_seed = numpy.random.SeedSequence(seed).spawn(2)
    noise_rng = numpy.random.default_rng(noise_seed)
    levels = numpy.full(frames, float(level))

    # CONVERSIONS
    result = numpy.empty((frames, columns), dtype=numpy.int64)
    for index, column_seed in enumerate(mismatch_seed.spawn(columns)):
        column = Column(parameters, rng=numpy.random.default_rng(column_seed))
        codes = numpy.asarray(column.codes(levels, gain, rng=noise_rng))
        if codes.shape != (frames,):
            raise ValueError(f"column {index} returned shape {codes.shape}, expected ({frames},)")
        result[:, index] = codes
    return result


def main(argv=None):
    from model.column import Parameters

    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        raise SystemExit("usage: python3 -m model.test_mode [parameters.json]")
    parameters = Parameters.from_json(argv[0]) if argv else Parameters.typical()

    # Both gains use the same seed and therefore the same columns.
    for gain in (16, 1):
        result = measure(frames(parameters, gain=gain), gain)
        print(f"fpn_{gain}x_uv = {result.fpn_uv:.2f}")
        print(f"temporal_{gain}x_uv = {result.temporal_uv:.2f}")
        if result.fpn_floored:
            print(f"# fpn_{gain}x_uv floored at zero: the means spread less than the temporal noise explains")
    print(f"# {COLUMNS} columns, {FRAMES} frames, seed {SEED}, test level 0 V")


if __name__ == "__main__":
    main()
