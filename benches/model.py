#!/usr/bin/env python3
"""Model INL and 16x noise at one corner, with the model's parameters taken from block simulations."""

import math
import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

# The project's root goes first, because this file has the name of the model package.
ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import noise  # noqa: E402
import vectors  # noqa: E402
from model import Column, Parameters, event_noise, row_noise, transfer  # noqa: E402

SEED = 1                        # capacitor and comparator mismatch of the model column
VCM = 1.5
VR = noise.VR
THRESHOLD = 0.1                 # V, VREFH - VCM in benches/core_fixture.sp
PEDESTAL = 0.035                # V, VCM - VCMD in benches/core_fixture.sp
LINE_FARADS = 2e-12             # misca_colline of benches/misca_pixel.sp
UNIT = (18.2, 18.2)             # um, one half of a core unit
PROBE_HZ = 1e6
LOADS = (5e-12, 10e-12)         # F, the two loads that give the OTA's gm and its own OUT capacitance
WHITE_BAND = (1e6, 10e6)        # Hz, where the OTA's input noise is flat
FLICKER_HZ = 10e3

# STEP BENCH
# Each row converts through three later steps only: the digits are set ahead, so an error of the core
# doubles in every step, and a CFB a few percent off must still leave OUT in its range.
ROWS = ((0.70, 1), (0.45, 1), (0.13, 1), (0.30, 2), (-0.12, 1))  # CDS difference (V), samples
RESET = 0.5                     # us, AZR
TRANSFER = 0.5                  # us, TX with COL stepping down
PHASE = 0.25                    # us, a phase of the row
HELD = 0.75                     # us, a converter phase held until OUT settles
LATER_STEPS = 3
AMPLIFY = {1: "SA FA FBX DP VPC", 0: "SA FA FBX DZ VPC", -1: "SA FA FBX DN VPC"}


# SIMULATION
def simulate(name, text, folder, timeout=1800):
    path = folder / f"model_{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / f"model_{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*error\b", log):
        raise RuntimeError(f"the {name} run failed; see {folder}/model_{name}.log")
    return log


def measures(text, names):
    """{name: value} of the 'name = number' lines that a run printed; a missing or garbled one raises."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if not values:
            raise RuntimeError(f"the run printed no {name}")
        try:
            value = float(values[-1])
        except ValueError:
            raise RuntimeError(f"{name} is not a number: {values[-1]!r}") from None
        if not math.isfinite(value):
            raise RuntimeError(f"{name} is {value}")
        found[name] = value
    return found


def table(path, names, rows=2):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RuntimeError(f"no table {path}: {error.strerror}") from None
    if not lines:
        raise RuntimeError(f"{path} is empty")
    header = lines[0].split()
    if missing := [name for name in names if name not in header]:
        raise RuntimeError(f"{path} has no column {', '.join(missing)}")
    try:
        data = np.array([[float(item) for item in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise RuntimeError(f"{path} holds a line that is not numbers: {error}") from None
    if data.ndim != 2 or len(data) < rows or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path} is not a complete table of {len(header)} columns")
    return {name: data[:, header.index(name)] for name in names}


def switch_subcircuit(name="misca_capsw_sw"):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", (ROOT / "circuits/misca_capsw.sp").read_text())
    if not match:
        raise RuntimeError(f"circuits/misca_capsw.sp has no {name}")
    return match[0]


def wiring(text, node):
    """Extracted wiring capacitance on one net of misca_capsw, F (none in a schematic run).

    Every capacitor card of the subcircuit must read as NAME NODE NODE VALUE with a plain number;
    a card that does not is an error, never a capacitance of zero."""
    body = re.search(r"(?ims)^\.subckt\s+misca_capsw\b(.*?)^\.ends", text)
    if not body:
        raise ValueError("no .subckt misca_capsw in the netlist")
    total = 0.0
    # the first line is the rest of the .subckt card: its ports, not a capacitor
    for line in body[1].splitlines()[1:]:
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        try:
            if len(fields) != 4:
                raise ValueError
            value = float(fields[3])
        except ValueError:
            raise ValueError(f"capacitor card not read: {line.strip()}") from None
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"capacitor card not read: {line.strip()}")
        if node.lower() in (fields[1].lower(), fields[2].lower()):
            total += value
    return total


# OTA BLOCK
def ota_deck(header, netlist, folder):
    return f"""MISCA model, OTA block with its bias and VPI gate
.include {header}
.include {netlist}
{switch_subcircuit()}
VDDA vdda 0 {{vdd}}
IREF vdda iref 5u
RIREF vdda iref 20meg
XBIAS iref vbnl vbp vbpc vbnc vbn vdda 0 misca_bias
VCMS vcms 0 {VCM}
RCM vcms vcm 50
XVPC vpi vcm vdda 0 vdda 0 misca_capsw_sw
XOTA vpi g out vbp vbpc vbnc vbn vdda 0 misca_ota

* OUT AS IN THE CORE: comparator inputs, misca_core's wire estimates and the bench's 20 fF
XCMPH out vcm 0 qh qhb vdda 0 misca_cmp
XCMPL out vcm 0 ql qlb vdda 0 misca_cmp
XPOUT out 0 cparasitic c=50f
XPG g 0 cparasitic c=3f

* OPEN LOOP: a DC servo from OUT to G, G driven through 1 F
LSERVO out g 1e12
CIN g gs 1
VIN gs 0 0 ac 1
CLOAD out 0 {LOADS[0]:g}

* ONE HALF UNIT AT THIS CORNER
XUNIT unit 0 cap_cmim w={UNIT[0]}u l={UNIT[1]}u
VUNIT unit 0 0 ac 1

.control
set num_threads=1
op
print v(out) v(g)
ac lin 1 1 1
let open_loop = mag(v(out))
print open_loop
ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
let light = mag(v(out))
let gate = abs(imag(i(vin)))
let unit_current = abs(imag(i(vunit)))
print light gate unit_current
alter cload {LOADS[1]:g}
ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
let heavy = mag(v(out))
print heavy
noise v(out) VIN dec 20 1k 100meg
setplot previous
set wr_singlescale
set wr_vecnames
wrdata {folder}/model_ota_noise.txt inoise_spectrum
.endc
.end
"""


def ota_block(log, spectrum):
    """gm, own OUT capacitance, G capacitance, input noise density and corner, and one half unit."""
    values = measures(log, ["open_loop", "light", "heavy", "gate", "unit_current"])
    omega = 2 * math.pi * PROBE_HZ
    light, heavy = 1 / values["light"], 1 / values["heavy"]
    if not heavy > light > 0:
        raise RuntimeError(f"the OTA gain did not fall with the load: {values['light']:.4g}, {values['heavy']:.4g}")
    gm = omega * (LOADS[1] - LOADS[0]) / (heavy - light)
    frequency, density = spectrum["frequency"], spectrum["inoise_spectrum"] ** 2
    band = (frequency >= WHITE_BAND[0]) & (frequency <= WHITE_BAND[1])
    if np.count_nonzero(band) < 3 or frequency.min() > FLICKER_HZ:
        raise RuntimeError("the OTA noise run does not cover 10 kHz to 10 MHz")
    white = float(np.mean(density[band]))
    low = float(np.interp(FLICKER_HZ, frequency, density))
    return {
        "open_loop": values["open_loop"],
        "ota_gm": gm,
        "ota_out": light * gm / omega - LOADS[0],
        "ota_gate": values["gate"] / omega,
        "ota_density": white,
        "ota_corner": max(low / white - 1, 0.0) * FLICKER_HZ,
        "unit": values["unit_current"] / omega,
    }


# COLUMN BLOCK
def column_deck(header, netlist, halves):
    loads = "\n".join(f"XLOAD{index} col 0 cap_cmim w={UNIT[0]}u l={UNIT[1]}u" for index in range(halves))
    return f"""MISCA model, column block with {halves} half units on COL
.include {header}
.include {netlist}
.include {ROOT}/benches/misca_pixel.sp
VDDA vdda 0 {{vdd}}
VRAIL rail 0 {{3.6 + 0}}
VRST vrd 0 {{2.5 + 0}}
IREF vdda iref 5u
RIREF vdda iref 20meg
XBIAS iref vbnl vbp vbpc vbnc vbn vdda 0 misca_bias
VSTIM stim 0 0 ac 1
RSTIM stim 0 1

* selected, out of reset: the floating diffusion is held by a noiseless leak at its reset level
XPIX top 0 0 rail vrd vdda fd 0 misca_pixel
RFD fd vrd 1e12 noisy=0
XLINE top col misca_colline
XLOAD col vbnl 0 misca_load
{loads}

.control
set num_threads=1
op
print v(col)
noise v(col) VSTIM dec 20 {noise.F_LOW:.6g} {noise.F_HIGH:.6g}
setplot noise2
print onoise_total
.endc
.end
"""


# STEP BENCH
def digits(cds, samples):
    """Decisions that an ideal converter takes on this row, so the DAC lines follow a real row."""
    v = samples * 0.5 * VR / 0.4 * cds
    found = []
    for _ in range(1 + LATER_STEPS):
        digit = 1 if v > THRESHOLD else (-1 if v < -THRESHOLD else 0)
        found.append(digit)
        v = 2 * v - digit * VR
    return found


def schedule(rows=ROWS):
    """Switch table, COL corners and sample times (us) of the step bench."""
    switching, column, plan = [], [(0.0, VCM)], []
    start = 0.0
    for index, (cds, samples) in enumerate(rows):
        row = {"cds": cds, "samples": samples, "reset": start + RESET, "signal": [], "phases": []}
        if index:
            column += [(start + 0.05, VCM - rows[index - 1][0]), (start + 0.1, VCM)]
        column += [(start + RESET + 0.1, VCM), (start + RESET + 0.2, VCM - cds)]
        time = start + RESET + TRANSFER
        switching += [(start, vectors.AZR), (start + RESET, vectors.HOLD), (time, vectors.DEC),
                      (time + PHASE, vectors.DEC_2)]
        time += 2 * PHASE
        for _ in range(samples):
            switching += [(time, vectors.HOLD), (time + PHASE, vectors.INT_B)]
            row["signal"].append(time + PHASE)
            time += 2 * PHASE
        row["int_end"] = time
        switching += [(time, vectors.AZC_1), (time + PHASE, vectors.AZC_2)]
        time += PHASE
        row["phases"].append(("azc", 0, time))
        time += HELD
        for step, digit in enumerate(digits(cds, samples)):
            if step:
                switching.append((time, vectors.SAMPLE))
                row["phases"].append(("sample", 0, time))
                time += HELD
            switching.append((time, AMPLIFY[digit]))
            row["phases"].append(("amplify", digit, time))
            time += HELD
        switching.append((time, vectors.SAMPLE))
        row["phases"].append(("sample", 0, time))
        time += HELD
        plan.append(row)
        start = time
    return switching, column, plan, start


def steps_deck(header, netlist, folder, column, stop):
    waveform = " ".join(f"{time:.4f}u {level:.4f}" for time, level in column)
    nodes = " ".join(f"d_{line.lower()}" for line in vectors.LINES)
    return f"""MISCA model, INT rows and held cyclic steps on the core
.include {header}
.include {netlist}
.include {ROOT}/circuits/misca_core.sp
.include {ROOT}/benches/misca_pixel.sp
.include {ROOT}/benches/core_fixture.sp

* COLUMN
VCOL pix 0 PWL({waveform})
XLINE pix col misca_colline

* SWITCH LINES
.model line_source d_source(input_file="{folder}/model_steps.vec")
ALINES [{nodes}] line_source

* COMPARATOR INPUTS AS THE OUTPUT LOAD
VCKL ckl 0 0
XCMPH out vcm ckl qh qhb vdda 0 misca_cmp
XCMPL out vcm ckl ql qlb vdda 0 misca_cmp

.control
set num_threads=1
save v(out) v(vcm) v(col) v(xcore.xcapsw.x)
tran 5n {stop:.4f}u
set wr_singlescale
set wr_vecnames
wrdata {folder}/model_steps.txt v(out) v(vcm) v(col) v(xcore.xcapsw.x)
.endc
.end
"""


def sampler(waves):
    def at(name, time_us):
        return float(np.interp(time_us * 1e-6, waves["time"], waves[name]))
    return at


def conversion(plan, waves):
    """Finite gain, CFB/CFA, DAC step, offsets and residues of the held cyclic steps.

    Each phase is read where it has settled: v = OUT - VCM, x = X - VCM and c = OUT - X across CFA.
    - X follows OUT as x = e - v/A within a row, so A and the AZC offset e of each row come from those
      lines, and e against the row's CDS difference gives the AZC offset and its slope. The hold
      after AZC is left out of the lines: CS's top plate follows OUT there and puts a charge on the
      island that the first amplify takes back.
    - Each amplify conserves the charge on X: c_a - c_s = rho (v_s + x_a - D VR) + q, where s is the
      sample phase before it and a its own end (for the first, CFB's voltage is c at the end of INT).
    - The gates that an amplify opens move c once more before the next sample; with q this gives the
      offset of each digit.
    """
    at = sampler(waves)
    reads, lines, first, later, opening = [], [], [], [], {-1: [], 0: [], 1: []}
    amplify_fit, sample_fit = [], []
    for index, row in enumerate(plan):
        phases = row["phases"]
        read = []
        for kind, digit, start in phases:
            out, vcm, x = (at(name, start + HELD) for name in ("v(out)", "v(vcm)", "v(xcore.xcapsw.x)"))
            read.append({"v": out - vcm, "x": x - vcm, "c": out - x,
                         "early": at("v(out)", start + PHASE) - at("v(vcm)", start + PHASE) - (out - vcm)})
            if kind != "azc":
                lines.append((index, out - vcm, x - vcm))
        held = at("v(out)", row["int_end"]) - at("v(xcore.xcapsw.x)", row["int_end"])
        reads.append((held, read[0]["c"], difference(at, row)))
        for step, (kind, digit, start) in enumerate(phases):
            now, before = read[step], read[step - 1]
            if kind == "amplify":
                sampled = held if phases[step - 1][0] == "azc" else before["v"]
                (first if phases[step - 1][0] == "azc" else later).append(
                    (now["c"] - before["c"], sampled + now["x"], digit))
                if step + 1 < len(phases):
                    opening[digit].append(read[step + 1]["c"] - now["c"])
                amplify_fit.append((now["early"], before["v"] - now["v"]))
            elif kind == "sample":
                sample_fit.append((now["early"], phases[step - 1][1] * VR - now["v"]))
    if len(later) < 6 or not first or not all(opening.values()):
        raise RuntimeError("the step bench gave too few cyclic steps, or not every digit, to fit")

    # x = e_row - v/A, one e for each row
    rows = len(plan)
    matrix = np.array([[-v] + [1.0 if row == index else 0.0 for index in range(rows)] for row, v, _ in lines])
    (inverse, *shifts), *_ = np.linalg.lstsq(matrix, np.array([x for *_, x in lines]), rcond=None)
    if not inverse > 0:
        raise RuntimeError(f"X does not fall as OUT rises in the cyclic steps (slope {-inverse:.3g})")
    differences = np.array([cds for *_, cds in reads])
    slope, offset = np.polyfit(differences, shifts, 1)
    scatter = float(np.max(np.abs(offset + slope * differences - shifts)))

    # c_a - c_s = rho (v_s + x_a) - rho VR D + q over the later steps
    matrix = np.array([[sampled, -digit, 1.0] for _, sampled, digit in later])
    target = np.array([change for change, _, _ in later])
    (rho, dac, charge), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    fit_error = float(np.max(np.abs(matrix @ np.array([rho, dac, charge]) - target)))
    first_charge = np.mean([change - rho * (sampled - digit * dac / rho) for change, sampled, digit in first])

    def share(pairs):
        pairs = np.array(pairs)
        return float(np.sum(pairs[:, 0] * pairs[:, 1]) / np.sum(pairs[:, 1] ** 2))

    return {
        "ota_gain": float(1 / inverse),
        "azc_offset": float(offset),
        "azc_slope": float(slope),
        "azc_scatter": scatter,
        "return_offset": float(np.mean([start - held for held, start, _ in reads])),
        "ratio": float(rho),
        "vr": float(dac / rho),
        "first_step_offset": float(first_charge - charge),
        "step_offset_down": float(charge + np.mean(opening[-1])),
        "step_offset_zero": float(charge + np.mean(opening[0])),
        "step_offset_up": float(charge + np.mean(opening[1])),
        "settle_amplify": share(amplify_fit),
        "settle_sample": share(sample_fit),
        "fit_error": fit_error,
        "residue": float(max(abs(early) for early, _ in amplify_fit + sample_fit)),
    }


def difference(at, row):
    """CDS difference of a row: COL as AZR ends less COL at the end of each phase A."""
    reset = at("v(col)", row["reset"])
    return float(np.mean([reset - at("v(col)", time) for time in row["signal"]]))


def sequencer_offsets(text):
    """OFFSET_1X and OFFSET_16X as the sequencer's parameters set them."""
    found = dict(re.findall(r"parameter\s+int\s+(OFFSET_1X|OFFSET_16X)\s*=\s*(-?\d+)", text))
    if set(found) != {"OFFSET_1X", "OFFSET_16X"}:
        raise RuntimeError("the sequencer sets no OFFSET_1X and OFFSET_16X")
    return int(found["OFFSET_1X"]), int(found["OFFSET_16X"])


def integration(plan, waves, ota_gain, nominal_ratio):
    """CS/CF of INT and the offsets across CF at its start and per sample, from the INT rows."""
    at = sampler(waves)
    leak = 1 + nominal_ratio / (ota_gain + 1)
    matrix, target = [], []
    for row in plan:
        cds = difference(at, row)
        samples = row["samples"]
        summed = sum(leak ** -index for index in range(1, samples + 1))
        matrix.append([leak ** -samples, cds * summed, summed])
        target.append(at("v(out)", row["int_end"]) - at("v(xcore.xcapsw.x)", row["int_end"]))
    (offset, ratio, per_sample), *_ = np.linalg.lstsq(np.array(matrix), np.array(target), rcond=None)
    return {"ratio": float(ratio), "int_offset": float(offset), "sample_offset": float(per_sample)}


# TRANSISTOR ESTIMATE
def transistor_estimate(header, netlist, folder, vdd):
    """Event variances and row noise of benches/noise.py, run in this bench's own folder."""
    caps = noise.core_capacitors(Path(netlist).read_text())
    ratio = caps["CS"] / (caps["CFA"] + caps["CFB"])
    for configuration in noise.CONFIGURATIONS:
        log = noise.run(f"op_{configuration}", noise.deck(configuration, header, netlist, "v(out)", op_only=True),
                        folder)
        noise.operating_point(log, vdd)
    variances = {}
    for event in noise.EVENTS:
        output = f"v({event.plates[0]}, {event.plates[1]})"
        log = noise.run(event.name, noise.deck(event.configuration, header, netlist, output), folder)
        variances[event.name] = noise.integrated_noise(log) ** 2
    rows = {samples: math.sqrt(noise.combine(variances, samples, ratio)) for samples in (16, 1)}
    return variances, rows


# PARAMETERS
def parameters(header, netlist, folder, temp_c):
    text = Path(netlist).read_text()
    caps = noise.core_capacitors(text)

    block = ota_block(simulate("ota", ota_deck(header, netlist, folder), folder),
                      table(folder / "model_ota_noise.txt", ["frequency", "inoise_spectrum"]))
    scale = block["unit"] / noise.cmim_farads(*UNIT)
    units = {name: farads * scale for name, farads in caps.items()}

    columns = {}
    for name, halves in (("sample", 2), ("reset", 8)):
        log = simulate(f"column_{name}", column_deck(header, netlist, halves), folder)
        columns[name] = measures(log, ["onoise_total"])["onoise_total"]

    switching, column, plan, stop = schedule()
    (folder / "model_steps.vec").write_text("\n".join(vectors.vectors(switching)) + "\n")
    simulate("steps", steps_deck(header, netlist, folder, column, stop), folder)
    waves = table(folder / "model_steps.txt", ["time", "v(out)", "v(vcm)", "v(col)", "v(xcore.xcapsw.x)"], 1000)
    steps = conversion(plan, waves)
    nominal = units["CS"] / (units["CFA"] + units["CFB"])
    rows = integration(plan, waves, steps["ota_gain"], nominal)

    offset_1x, offset_16x = sequencer_offsets((ROOT / "rtl" / "misca_seq.sv").read_text())
    found = replace(
        Parameters.typical(),
        vr=steps["vr"], threshold=THRESHOLD, offset_1x=offset_1x, offset_16x=offset_16x, pedestal=PEDESTAL,
        cs=units["CS"], cfa=units["CFA"], cfb=units["CFB"], caz=units["CAZ"],
        c_out=block["ota_out"] + wiring(text, "OUT"), c_x=wiring(text, "x"),
        c_g=block["ota_gate"] + wiring(text, "G"), c_line=LINE_FARADS,
        gain_error=rows["ratio"] / nominal - 1, int_offset=rows["int_offset"], sample_offset=rows["sample_offset"],
        ratio=steps["ratio"], ota_gain=steps["ota_gain"], azc_offset=steps["azc_offset"], azc_slope=steps["azc_slope"],
        return_offset=steps["return_offset"], first_step_offset=steps["first_step_offset"],
        step_offset_down=steps["step_offset_down"], step_offset_zero=steps["step_offset_zero"],
        step_offset_up=steps["step_offset_up"],
        settle_sample=steps["settle_sample"], settle_amplify=steps["settle_amplify"],
        temp_c=temp_c, ota_gm=block["ota_gm"], ota_density=block["ota_density"], ota_corner=block["ota_corner"],
        column_noise_reset=columns["reset"], column_noise_sample=columns["sample"],
    )
    return found, {"ota_open_loop": block["open_loop"], "azc_scatter_uv": steps["azc_scatter"] * 1e6,
                   "step_fit_error_uv": steps["fit_error"] * 1e6, "step_residue_mv": steps["residue"] * 1e3}


def noise_error_pct(model, transistor):
    """Model noise against the transistor estimate, percent of the estimate, either side."""
    if not (math.isfinite(model) and math.isfinite(transistor)) or model < 0 or transistor <= 0:
        raise ValueError(f"noise figures not usable: model {model}, transistor {transistor}")
    return 100 * abs(model - transistor) / transistor


def main():
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"model.py runs under signoff: {missing} is not set")
    folder = Path(folder)

    try:
        found, checks = parameters(header, netlist, folder, temp_c)
        found.to_json(folder / "parameters.json")
        for name, value in vars(found).items():
            print(f"{name} = {value:.6g}")
        for name, value in checks.items():
            print(f"{name} = {value:.4g}")

        # INL
        column = Column(found, np.random.default_rng(SEED))
        shape = transfer(column, gain=1)
        shape.write_csv(folder / "transfer.csv")
        print(f"mismatch_ratio = {column.ratio:.6g}")
        print(f"inl_nominal_mv = {transfer(Column(found), gain=1).inl_mv:.4f}")
        print(f"inl_mv = {shape.inl_mv:.4f}")

        # NOISE
        variances, rows = transistor_estimate(header, netlist, folder, vdd)
        for name, parts in event_noise(found).items():
            print(f"model_{name}_uvrms = {math.sqrt(sum(parts)) * 1e6:.2f}")
            print(f"transistor_{name}_uvrms = {math.sqrt(variances[name]) * 1e6:.2f}")
        model = {samples: row_noise(found, samples) for samples in (16, 1)}
        for samples in (16, 1):
            print(f"model_{samples}x_uvrms = {model[samples] * 1e6:.2f}")
            print(f"transistor_{samples}x_uvrms = {rows[samples] * 1e6:.2f}")
        print(f"noise16_error_pct = {noise_error_pct(model[16], rows[16]):.2f}")
    except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"model.py: {error}")


if __name__ == "__main__":
    main()
