import json
import math
from dataclasses import asdict, dataclass, fields

import numpy as np

BOLTZMANN = 1.380649e-23
STEPS = 12
CODE_MIN, CODE_MAX = -4096, 4095
FULL_SCALE = 0.8                            # V, column-referred at 1x
LSB = FULL_SCALE / 4096                     # V, column-referred at 1x
GAINS = (1, 16)
HALVES = 2                                  # cap_cmim halves of each 1 pF unit
ROW_CORNER = 1 / (2 * math.pi * 19e-6)      # Hz, reset to the last sample of a 16x row
EVENTS = ("azr", "dec_cfa", "dec_cfb", "int_a", "int_b", "azc", "conv_sample", "conv_amplify")


@dataclass
class Parameters:
    # REFERENCES AND CODE
    vr: float                   # V, DAC step that CFB takes, VREFP - VCM with its gates' charge
    threshold: float            # V, VREFH - VCM = VCM - VREFL
    offset_1x: int              # LSB, OFFSET_1X of the sequencer
    offset_16x: int             # LSB, OFFSET_16X of the sequencer
    pedestal: float             # V, VCM - VCMD, X below the held reset while CS transfers at 1x

    # CAPACITORS
    cs: float                   # F
    cfa: float                  # F
    cfb: float                  # F
    caz: float                  # F
    c_out: float                # F, OUT without CS and CF: OTA, wiring, comparator inputs
    c_x: float                  # F, X wiring
    c_g: float                  # F, G: input pair and wiring
    c_line: float               # F, column line

    # INTEGRATION
    gain_error: float           # CS/CF in INT against the capacitor ratio
    int_offset: float           # V across CF when INT starts
    sample_offset: float        # V across CF per sample

    # CONVERSION
    ratio: float                # CFB/CFA as the cyclic steps see it
    ota_gain: float             # gain from X to OUT in CONV, with the feedthrough onto the G island
    azc_offset: float           # V, X above VCM after AZC
    azc_slope: float            # V of that offset per V of CDS difference
    return_offset: float        # V across CFA added as it returns after AZC
    first_step_offset: float    # V across CFA added by the first amplify beyond a later one
    step_offset_down: float     # V across CFA added by an amplify with D = -1 and its opening gates
    step_offset_zero: float     # V, the same with D = 0
    step_offset_up: float       # V, the same with D = +1
    settle_sample: float        # share of the CFB charge step left after a 250 ns sample
    settle_amplify: float       # share of the OUT step left after a 250 ns amplify
    comparator_sigma_tt: float  # V, offset of each comparator, at tt for every corner

    # MISMATCH
    cmim_sigma: float           # relative sigma of a 1 um2 cap_cmim
    offset_sigma_tt: float      # V, column-referred sigma of a column's offset, at tt for every corner
    half_area_um2: float        # um2, one half of a unit

    # NOISE
    temp_c: float               # C
    ota_gm: float               # S, input pair
    ota_density: float          # V2/Hz, white, input-referred with bias and VPI gate
    ota_corner: float           # Hz, flicker corner of ota_density
    column_noise_reset: float   # V rms on COL with CS, CAZ and CF on it
    column_noise_sample: float  # V rms on COL with CS alone

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"parameter {field.name} is {value!r}, not a finite number")
        for name in ("vr", "threshold", "cs", "cfa", "cfb", "caz", "ratio", "ota_gain", "ota_gm", "ota_density",
                     "half_area_um2"):
            if not getattr(self, name) > 0:
                raise ValueError(f"parameter {name} must be positive, got {getattr(self, name)!r}")

    def to_json(self, path):
        with open(path, "w") as handle:
            json.dump(asdict(self), handle, indent=2)
            handle.write("\n")

    @classmethod
    def from_json(cls, path):
        with open(path) as handle:
            values = json.load(handle)
        if not isinstance(values, dict):
            raise ValueError(f"{path} holds no parameter table")
        names = {field.name for field in fields(cls)}
        if missing := sorted(names - values.keys()):
            raise ValueError(f"{path} lacks {', '.join(missing)}")
        if unknown := sorted(values.keys() - names):
            raise ValueError(f"{path} has unknown parameters {', '.join(unknown)}")
        return cls(**values)

    @classmethod
    def typical(cls):
        """The tt corner: the model bench on the extracted core (misca_ota and misca_capsw drawn)."""
        return cls(
            vr=0.410484,                      # cyclic steps; VREFP - VCM is 0.41066 V
            threshold=0.1,                    # benches/core_fixture.sp, VREFH - VCM
            offset_1x=-190,                   # rtl/misca_seq.sv
            offset_16x=74,                    # rtl/misca_seq.sv
            pedestal=0.035,                   # benches/core_fixture.sp, VCM - VCMD
            cs=0.999544e-12,                  # netlist, two 18.2 um halves at the corner's area capacitance
            cfa=0.999544e-12,                 # netlist
            cfb=0.999544e-12,                 # netlist
            caz=0.999544e-12,                 # netlist
            c_out=1.147e-12,                  # OTA block at 5 and 10 pF, and the extracted OUT wiring
            c_x=0.0377e-12,                   # extracted wiring of x
            c_g=0.107e-12,                    # OTA block at 1 MHz, and the extracted G wiring
            c_line=2e-12,                     # benches/misca_pixel.sp, misca_colline
            gain_error=0.0273077,                # INT rows
            int_offset=-0.000787323,             # INT rows
            sample_offset=0.000587699,           # INT rows
            ratio=0.998521,                    # cyclic steps, charge on X
            ota_gain=1849.03,                  # cyclic steps, X against OUT (OTA block open loop 1.84e4)
            azc_offset=0.000246701,              # cyclic steps, five rows
            azc_slope=0.000242763,               # cyclic steps, five rows
            return_offset=0.000170189,           # cyclic steps
            first_step_offset=0.00035372,       # cyclic steps
            step_offset_down=-0.000336112,       # cyclic steps
            step_offset_zero=-0.000272925,       # cyclic steps
            step_offset_up=-0.000393324,         # cyclic steps
            settle_sample=-2.43757e-07,            # cyclic steps, 250 ns against 750 ns
            settle_amplify=-3.66095e-07,           # cyclic steps, 250 ns against 750 ns
            comparator_sigma_tt=3.1e-3,       # decision bench, 30 samples at tt
            cmim_sigma=0.01,                  # capacitors_mod_mismatch.lib, agauss(1, 0.01)
            offset_sigma_tt=0.133e-3,         # offset bench, 30 samples at tt, through the test input
            half_area_um2=18.2 * 18.2,        # circuits/misca_capsw.sp
            temp_c=27.0,                      # tt corner
            ota_gm=0.000250012,                  # OTA block at 1 MHz
            ota_density=2.373e-16,            # OTA block, 1 to 10 MHz (15.4 nV/rtHz)
            ota_corner=75863.5,                # OTA block at 10 kHz
            column_noise_reset=5.98925e-05,       # column block with 4 pF on COL
            column_noise_sample=7.53735e-05,     # column block with 1 pF on COL
        )

    @classmethod
    def ideal(cls):
        """Exact 1 pF units, VR = 0.4 V, an OTA of infinite gain, no offset, no residue."""
        return cls(
            vr=0.4, threshold=0.1, offset_1x=0, offset_16x=0, pedestal=0.0,
            cs=1e-12, cfa=1e-12, cfb=1e-12, caz=1e-12, c_out=1e-12, c_x=0.0, c_g=0.0, c_line=2e-12,
            gain_error=0.0, int_offset=0.0, sample_offset=0.0,
            ratio=1.0, ota_gain=1e30, azc_offset=0.0, azc_slope=0.0, return_offset=0.0, first_step_offset=0.0,
            step_offset_down=0.0, step_offset_zero=0.0, step_offset_up=0.0,
            settle_sample=0.0, settle_amplify=0.0, comparator_sigma_tt=0.0, offset_sigma_tt=0.0,
            cmim_sigma=0.01, half_area_um2=18.2 * 18.2,
            temp_c=27.0, ota_gm=252e-6, ota_density=2.36e-16, ota_corner=60e3,
            column_noise_reset=0.0, column_noise_sample=0.0,
        )


# NOISE
def ktc(farads, temp_c):
    return BOLTZMANN * (temp_c + 273.15) / farads


def shared_ktc(farads, node_farads, temp_c):
    """kT/C that a gate leaves on a capacitor when its other side is a node of node_farads, not a source."""
    return ktc(farads, temp_c) * node_farads / (node_farads + farads)


def amplifier(p, beta, load, at_input):
    """Variance of the OTA's own noise in a loop of feedback factor beta into load farads.

    The input-referred density S (white, with the flicker corner fc) reaches OUT as S / beta^2 up to
    the loop's noise bandwidth (pi/2) beta gm / (2 pi load), and the virtual ground as S. White part at
    OUT: S gm / (4 beta load); at X or G: S gm beta / (4 load). The flicker part is integrated from the
    row's CDS corner to that bandwidth.
    """
    bandwidth = math.pi / 2 * beta * p.ota_gm / (2 * math.pi * load)
    white = p.ota_density * bandwidth
    flicker = p.ota_density * p.ota_corner * math.log(bandwidth / ROW_CORNER) if bandwidth > ROW_CORNER else 0.0
    return (white + flicker) * (1.0 if at_input else 1 / beta ** 2)


def event_noise(p):
    """{event: (gate kT/C, OTA, column) variances of the plate voltage that the event freezes}.

    - azr: CAZ between G and X. The OTA follows VPI at G into OUT's load, CF and CAZ; X sits on COL,
      which the line and CS hold, so only (C_line + CS) / (C_line + CS + CF + CAZ) of G's swing is
      across CAZ. COL adds the column's own noise with CS, CAZ and CF on it.
    - dec_cfa, dec_cfb: each half of CF cleared on VCM, kT/C alone.
    - int_a: CS on COL. The SA gate shares its kT/C with the line, and COL adds its noise with CS on it.
    - int_b: CS on X, the virtual ground of the INT loop (beta = CF / (CF + CS + C_x + CAZ in series
      with C_g)). The SB gate shares its kT/C with the capacitance of X.
    - azc: CAZ between G (OTA follower, CS and CAZ on OUT) and X on VCM.
    - conv_sample: CFB between VCM and OUT, with CFA in feedback.
    - conv_amplify: CFB between X and the DAC level, CFA in feedback; the FBX gate shares its kT/C
      with X.
    """
    temp = p.temp_c
    cf = p.cfa + p.cfb
    gate = p.caz * p.c_g / (p.caz + p.c_g)
    line = p.c_line + p.cs
    coupled = (line / (line + cf + p.caz)) ** 2

    int_beta = cf / (cf + p.cs + p.c_x + gate)
    sample_beta = p.cfa / (p.cfa + p.c_x + gate)
    amplify_beta = p.cfa / (p.cfa + p.cfb + p.c_x + gate)
    return {
        "azr": (ktc(p.caz, temp), amplifier(p, 1.0, p.c_out + cf + p.caz + p.c_g, True) * coupled,
                p.column_noise_reset ** 2),
        "dec_cfa": (ktc(p.cfa, temp), 0.0, 0.0),
        "dec_cfb": (ktc(p.cfb, temp), 0.0, 0.0),
        "int_a": (shared_ktc(p.cs, p.c_line, temp), 0.0, p.column_noise_sample ** 2),
        "int_b": (shared_ktc(p.cs, cf + p.c_x + gate, temp),
                  amplifier(p, int_beta, p.c_out + cf * (1 - int_beta), True), 0.0),
        "azc": (ktc(p.caz, temp), amplifier(p, 1.0, p.c_out + p.cs + p.caz + p.c_g, True), 0.0),
        "conv_sample": (ktc(p.cfb, temp),
                        amplifier(p, sample_beta, p.c_out + p.cfb + p.cfa * (1 - sample_beta), False), 0.0),
        "conv_amplify": (shared_ktc(p.cfb, p.cfa + p.c_x + gate, temp),
                         amplifier(p, amplify_beta, p.c_out + p.cfa * (1 - amplify_beta), True), 0.0),
    }


def gain_ratio(p):
    return p.cs / (p.cfa + p.cfb) * (1 + p.gain_error)


def weights(samples, ratio):
    """Factor from each event's plate voltage to the column, with N samples and g = CS/CF.

    A cleared half of CF carries half its voltage to v0. Each sample adds its CS error once. The AZC
    error e reaches v0 as e from the first step and e/2 from the rest, and a sample or amplify error of
    step k as 1/2^(k+1); over the steps these sum to 1/12 and 1/3 in variance.
    """
    n, g = samples, ratio
    return {
        "azr": 1.0,
        "dec_cfa": 1 / (2 * n * g),
        "dec_cfb": 1 / (2 * n * g),
        "int_a": 1 / math.sqrt(n),
        "int_b": 1 / math.sqrt(n),
        "azc": 1.5 / (n * g),
        "conv_sample": math.sqrt(1 / 12) / (n * g),
        "conv_amplify": math.sqrt(1 / 3) / (n * g),
    }


def quantization(p):
    return (p.vr / 4096) ** 2 / 12


def row_noise(p, samples):
    """Column-referred rms noise of a row of 1 or 16 samples, in V."""
    g = gain_ratio(p)
    factor = weights(samples, g)
    variance = sum(sum(parts) * factor[name] ** 2 for name, parts in event_noise(p).items())
    return math.sqrt(variance + quantization(p) / (samples * g) ** 2)


# STEPS OF THE ROW
def integrate(charge, cds, ratio, gain, offset=0.0):
    """Voltage across CF after one INT sample: g D more, less the charge that the finite gain leaves on X."""
    return (charge + ratio * cds + offset) / (1 + ratio / (gain + 1))


def residue(charge, shift, gain):
    """OUT - VCM with charge across CFA in feedback and X at VCM + shift, less what the finite gain leaves."""
    return (charge + shift) / (1 + 1 / gain)


def amplify(charge, sampled, digit, rho, vr, gain, shift=0.0):
    """Voltage across CFA after an amplify: CFB, charged to sampled, joins X and moves to VCM + D VR.

    Charge on X: CFA c' + CFB (x - D VR) = CFA c + CFB sampled, with x = shift - v'/A at the end.
    """
    inverse = 1 / gain
    return (charge + rho * (sampled + shift / (1 + inverse) - digit * vr)) / (1 + rho * inverse / (1 + inverse))


# COLUMN
class Column:
    """One column: its capacitor ratios and comparator offsets drawn once, its rows drawn by codes()."""

    def __init__(self, parameters, rng=None):
        p = self.parameters = parameters
        units = dict.fromkeys(("cs", "cfa", "cfb"), 1.0)
        offsets = (0.0, 0.0)
        self.offset = 0.0
        if rng is not None:
            sigma = p.cmim_sigma / math.sqrt(p.half_area_um2)
            units = {name: float(np.mean(rng.normal(1.0, sigma, HALVES))) for name in units}
            offsets = rng.normal(0.0, p.comparator_sigma_tt, 2)
            self.offset = float(rng.normal(0.0, p.offset_sigma_tt))
        self.ratio = p.ratio * units["cfb"] / units["cfa"]
        feedback = p.cfa * units["cfa"] + p.cfb * units["cfb"]
        self.gain_ratio = p.cs * units["cs"] / feedback * (1 + p.gain_error)
        self.high = p.threshold + offsets[0]
        self.low = -p.threshold + offsets[1]
        self.sigma = {name: math.sqrt(sum(parts)) for name, parts in event_noise(p).items()}

    def _draws(self, rng, samples, shape):
        counts = {"azr": 1, "dec_cfa": 1, "dec_cfb": 1, "int_a": samples, "int_b": samples, "azc": 1,
                  "conv_sample": STEPS - 1, "conv_amplify": STEPS}
        if rng is None:
            return {name: np.zeros((count,) + (1,) * len(shape)) for name, count in counts.items()}
        return {name: rng.normal(0.0, self.sigma[name], (count,) + shape) for name, count in counts.items()}

    def _decide(self, v):
        return np.where(v > self.high, 1, np.where(v > self.low, 0, -1))

    def codes(self, cds_volts, gain, rng=None):
        """CODE of each CDS difference (V) at a forced gain of 1 or 16; rng draws the row's temporal noise."""
        if gain not in GAINS:
            raise ValueError(f"gain must be 1 or 16, got {gain!r}")
        p = self.parameters
        cds = np.asarray(cds_volts, dtype=float)
        if not np.all(np.isfinite(cds)):
            raise ValueError("a CDS difference is not a finite number")
        noise = self._draws(rng, gain, cds.shape)
        gain_ota, rho, g = p.ota_gain, self.ratio, self.gain_ratio

        # HELD RESET AND CLEARED CF
        reset = cds + self.offset + noise["azr"][0]
        charge = p.int_offset + (p.cfa * noise["dec_cfa"][0] + p.cfb * noise["dec_cfb"][0]) / (p.cfa + p.cfb)

        # INTEGRATION
        # At 1x VPI sits on VCMD while CS transfers, so X and G step down by the pedestal and the
        # charge of their parasitics goes into CF along with CS's.
        pedestal = p.pedestal if gain == 1 else 0.0
        island = pedestal * (p.c_x + p.c_g) / (p.cfa + p.cfb)
        for sample in range(gain):
            step = reset - pedestal + noise["int_b"][sample] - noise["int_a"][sample]
            charge = integrate(charge, step, g, gain_ota, p.sample_offset - island)

        # CYCLIC STEPS
        # The state is the voltage across CFA. CFA returns from AZC with the charge of INT and X sits at
        # VCM + e (the AZC offset and noise). The first amplify takes CFB's own charge from INT, every
        # later one a sample of OUT - VCM. The gates that an amplify opens leave an offset by digit.
        shift = p.azc_offset + p.azc_slope * cds + noise["azc"][0]
        offsets = {-1: p.step_offset_down, 0: p.step_offset_zero, 1: p.step_offset_up}
        sampled = charge
        charge = charge + p.return_offset
        code = np.zeros(cds.shape, dtype=np.int64)
        digit = None
        for step in range(STEPS):
            v = residue(charge, shift, gain_ota)
            before = digit
            digit = self._decide(v)
            code = code + digit * 2 ** (STEPS - 1 - step)
            if step:
                sampled = v + p.settle_sample * (before * p.vr - v) + noise["conv_sample"][step - 1]
            target = amplify(charge, sampled, digit, rho, p.vr, gain_ota, shift)
            target = target + np.select([digit < 0, digit > 0], [offsets[-1], offsets[1]], offsets[0])
            if step == 0:
                target = target + p.first_step_offset
            charge = target + p.settle_amplify * (charge - target) + rho * noise["conv_amplify"][step]
        v = residue(charge, shift, gain_ota)

        # FINAL COMPARISON, OFFSET CONSTANT AND CLAMP
        code = code + (v > self.high) - (p.offset_16x if gain == 16 else p.offset_1x)
        return np.clip(code, CODE_MIN, CODE_MAX)

    def code(self, cds_volts, gain, rng=None):
        return int(self.codes(np.array([cds_volts], dtype=float), gain, rng)[0])


# TRANSFER AND INL
@dataclass
class Transfer:
    inputs: np.ndarray      # V, CDS difference of each point of the ramp
    codes: np.ndarray       # code of each point
    steps: np.ndarray       # code k of each transition level, from code k - 1
    levels: np.ndarray      # V, transition levels inside full scale
    inl: np.ndarray         # V, INL of each level

    @property
    def inl_mv(self):
        return float(np.max(np.abs(self.inl)) * 1e3)

    def write_csv(self, path):
        inl = dict(zip(self.steps.tolist(), self.inl.tolist()))
        with open(path, "w") as handle:
            handle.write("input_mv,code,inl_mv\n")
            for volts, code in zip(self.inputs.tolist(), self.codes.tolist()):
                value = f"{inl[code] * 1e3:.5f}" if code in inl else ""
                handle.write(f"{volts * 1e3:.5f},{code},{value}\n")


def transfer(column, gain=1, points_per_code=16):
    """The noiseless transfer of a column over full scale and its INL, column-referred.

    INL is taken from the code transition levels. A ramp of h = LSB / (gain points_per_code) runs
    from 64 LSB below zero to 64 LSB above full scale (0.8 V / gain). The transition level into
    code k is T(k) = start + h * (number of ramp points whose code is below k), the code-density
    definition, which also holds for a transfer that is not monotonic. The levels that lie inside
    0 to full scale are kept (about 4096 of them), and INL(k) = T(k) - line(k) against the endpoint
    line through the first and last kept level. inl_mv is the largest |INL(k)|.
    """
    if gain not in GAINS:
        raise ValueError(f"gain must be 1 or 16, got {gain!r}")
    step = LSB / gain / points_per_code
    start = -64 * LSB / gain
    count = (4096 + 128) * points_per_code
    inputs = start + step * np.arange(count)
    codes = column.codes(inputs, gain)
    below = np.cumsum(np.bincount(codes - CODE_MIN, minlength=CODE_MAX - CODE_MIN + 1))
    steps = np.arange(codes.min() + 1, codes.max() + 1)
    levels = start + step * below[steps - 1 - CODE_MIN]
    inside = (levels >= 0) & (levels <= FULL_SCALE / gain)
    if np.count_nonzero(inside) < 4000:
        raise ValueError(f"only {np.count_nonzero(inside)} transition levels lie inside full scale")
    steps, levels = steps[inside], levels[inside]
    line = levels[0] + (levels[-1] - levels[0]) * (steps - steps[0]) / (steps[-1] - steps[0])
    return Transfer(inputs, codes, steps, levels, levels - line)
