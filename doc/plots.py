import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import noise  # noqa: E402

PLOTS = ("noise", "settling", "transfer")
NOISE_LIMITS_UVRMS = {"16x": 120.0, "1x": 450.0}
INL_LIMIT_MV = 1.56
BAND_MV = 0.1
ERROR_SCALE_MV = 1.0
SETTLE_CORNER = "tt"
SETTLE_STEPS = ("amplify1", "sample1")  # the 0.3 V amplify step of the second row and the sample after it
PHASE_S = 250e-9
NOISE_LOGS = ("command.log", "run.log")
WAVE_FILE = "out_wave.txt"
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
MAX_PNG_BYTES = 100_000
FIGURE_INCHES = (8, 5)
DPI = 100
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PlotError(Exception):
    pass


# COMMON INPUTS
def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing input {path}")
    return path.read_text(errors="replace")


def corner_order(names, values):
    """Corners in the order of the values table, any others after them by name."""
    listed = list(dict.fromkeys(where.split()[0] for _, where in values if where))
    return sorted(names, key=lambda name: (listed.index(name) if name in listed else len(listed), name))


def read_values(run):
    """{(row, where): (value, netlist)} from the values.csv that signoff leaves."""
    path = Path(run) / "spec" / "values.csv"
    rows = list(csv.reader(read_text(path).splitlines()))
    if not rows or rows[0] != ["row", "where", "value", "unit", "netlist"]:
        raise PlotError(f"{path}: the header is not row,where,value,unit,netlist")
    values = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != 5:
            raise PlotError(f"{path}:{number}: {len(row)} fields, not 5")
        try:
            value = float(row[2])
        except ValueError:
            raise PlotError(f"{path}:{number}: value {row[2]!r} is not a number") from None
        values[(row[0], row[1])] = (value, row[4])
    return values


def cell_views(text, source):
    """{cell: view} from the comment that signoff writes above each subcircuit of cells.spice."""
    views = {}
    for match in re.finditer(r"(?im)^\* (\S+?)(, extracted by \w+)?[ \t]*\n\.subckt[ \t]+(\S+)", text):
        if match[1].lower() == match[3].lower():
            views[match[1]] = "extracted" if match[2] else "schematic"
    if not views:
        raise PlotError(f"{source}: no cell comments above the subcircuits, so the netlist kind is unknown")
    return views


def netlist_label(views):
    extracted = [cell for cell, view in views.items() if view == "extracted"]
    if not extracted:
        return "Every cell schematic"
    return f"Extracted {' and '.join(extracted)}, other cells schematic"


def source_line(run, bench, views):
    return f"From the {bench} bench of {Path(run).resolve()}. {netlist_label(views)}."


# NOISE
def noise_figures(text, source):
    """Figures of one noise bench log, every line of which is 'name = number'."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", line)
        if not match:
            raise PlotError(f"{source}:{number}: unparsed line {line.strip()!r}")
        if match[1] in figures:
            raise PlotError(f"{source}:{number}: {match[1]} is printed twice")
        figures[match[1]] = float(match[2])

    names = [f"{event.name}_{part}_uvrms" for event in noise.EVENTS for part in ("ktc", "total")]
    names += [f"{kind}_{gain}_uvrms" for kind in ("dark", "ktc") for gain in NOISE_LIMITS_UVRMS]
    if missing := [name for name in names if name not in figures]:
        raise PlotError(f"{source}: no {', '.join(missing)}")
    if bad := [name for name in names if not math.isfinite(figures[name]) or figures[name] <= 0]:
        raise PlotError(f"{source}: {', '.join(bad)} not a positive noise")
    return {name: figures[name] for name in names}


def read_noise(run, values):
    folder = Path(run) / "spec" / "noise"
    if not folder.is_dir():
        raise PlotError(f"missing folder {folder}")
    corners = corner_order((path.name for path in folder.iterdir() if path.is_dir()), values)
    if not corners:
        raise PlotError(f"{folder} holds no corner")

    data, netlists = {}, set()
    for corner in corners:
        logs = [folder / corner / name for name in NOISE_LOGS if (folder / corner / name).is_file()]
        if not logs:
            raise PlotError(f"missing noise log in {folder / corner} (looked for {', '.join(NOISE_LOGS)})")
        figures = noise_figures(read_text(logs[0]), logs[0])

        # The log and the table must come from the same run.
        for gain in NOISE_LIMITS_UVRMS:
            key = (f"dark_noise_{gain}", corner)
            if key not in values:
                raise PlotError(f"values.csv has no row {key[0]} at {corner}")
            if abs(values[key][0] - figures[f"dark_{gain}_uvrms"]) > 0.011:
                raise PlotError(f"{logs[0]}: dark_{gain}_uvrms {figures[f'dark_{gain}_uvrms']} differs from "
                                f"values.csv {values[key][0]}, so the folder mixes two runs")
            netlists.add(values[key][1])
        data[corner] = figures

    views = cell_views(read_text(folder / corners[0] / "cells.spice"), folder / corners[0] / "cells.spice")
    return {"corners": data, "views": views, "netlist": ", ".join(sorted(netlists))}


def draw_noise(noise_data, run, path):
    corners = list(noise_data["corners"])
    colors = {corner: f"C{index}" for index, corner in enumerate(corners)}
    figure, (events_axis, row_axis) = plt.subplots(1, 2, figsize=FIGURE_INCHES, dpi=DPI,
                                                   gridspec_kw={"width_ratios": [2.2, 1]})
    width = 0.8 / len(corners)

    # PER OPENING
    names = [event.name for event in noise.EVENTS]
    for index, corner in enumerate(corners):
        figures = noise_data["corners"][corner]
        x = np.arange(len(names)) + (index - (len(corners) - 1) / 2) * width
        events_axis.bar(x, [figures[f"{name}_total_uvrms"] for name in names], width, color=colors[corner],
                        label=corner)
        events_axis.hlines([figures[f"{name}_ktc_uvrms"] for name in names], x - width / 2, x + width / 2,
                           color="black", linewidth=1.5, label="kT/C part" if index == 0 else None)
    events_axis.set_xticks(np.arange(len(names)), names, rotation=35, ha="right", fontsize=8)
    events_axis.set_ylabel("noise on the frozen capacitor (µVrms)")
    events_axis.set_xlabel("switch opening")
    events_axis.legend(fontsize=8, loc="upper left")

    # ROW
    for group, gain in enumerate(NOISE_LIMITS_UVRMS):
        for index, corner in enumerate(corners):
            figures = noise_data["corners"][corner]
            x = group + (index - (len(corners) - 1) / 2) * width
            row_axis.bar(x, figures[f"dark_{gain}_uvrms"], width, color=colors[corner])
            row_axis.hlines(figures[f"ktc_{gain}_uvrms"], x - width / 2, x + width / 2, color="black",
                            linewidth=1.5)
        limit = NOISE_LIMITS_UVRMS[gain]
        row_axis.hlines(limit, group - 0.45, group + 0.45, color="red", linestyles="dashed")
        row_axis.text(group, limit * 1.02, f"limit {limit:g}", ha="center", va="bottom", fontsize=8, color="red")
    row_axis.set_xticks(range(len(NOISE_LIMITS_UVRMS)), list(NOISE_LIMITS_UVRMS))
    row_axis.set_xlabel("row gain")
    row_axis.set_ylabel("dark noise, column-referred (µVrms)")
    row_axis.set_ylim(0, max(NOISE_LIMITS_UVRMS.values()) * 1.15)

    note = ".noise estimate with kT/C for each switch opening, combined over the row. " + \
        source_line(run, "noise", noise_data["views"])
    return save(figure, path, note)


# SETTLING
def measure_times(text, source):
    """{name: seconds} of the 'meas tran NAME find v(out) at=T' lines of a deck."""
    times = {}
    pattern = rf"(?im)^\s*meas\s+tran\s+(\w+)\s+find\s+v\(out\)\s+at\s*=\s*({NUMBER})([unp]?)\s*$"
    for name, value, unit in re.findall(pattern, text):
        times[name.lower()] = float(value) * {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12}[unit.lower()]
    wanted = [f"{step}_{point}" for step in SETTLE_STEPS for point in ("end", "final")]
    if missing := [name for name in wanted if name not in times]:
        raise PlotError(f"{source}: no measure of {', '.join(missing)}")
    return times


def local_path(name, folder):
    path = Path(name.strip("'\""))
    return path if path.is_absolute() else Path(folder) / path


def settle_deck(text, folder, wave):
    """The deck with its relative paths made absolute and a wrdata of OUT after its tran."""
    folder = Path(folder).resolve()
    lines, missing, trans = [], [], 0
    for line in text.splitlines():
        include = re.match(r"(?i)^(\s*\.(?:include|inc|lib)\s+)(\S+)(.*)$", line)
        if include:
            path = local_path(include[2], folder)
            if not path.is_file():
                missing.append(str(path))
            line = f"{include[1]}{path}{include[3]}"
        data_file = re.search(r"(?i)input_file\s*=\s*\"([^\"]+)\"", line)
        if data_file:
            path = local_path(data_file[1], folder)
            if not path.is_file():
                missing.append(str(path))
            line = line.replace(data_file[0], f'input_file="{path}"')
        lines.append(line)
        if re.match(r"(?i)^\s*tran\s", line):
            trans += 1
            lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata {wave} v(out)"]
    if missing:
        raise PlotError(f"the settling deck reads files that are missing: {', '.join(missing)}")
    if trans != 1:
        raise PlotError(f"the settling deck has {trans} tran lines, not one")
    if not re.search(r"(?im)^\s*set\s+num_threads\s*=\s*1\s*$", text):
        raise PlotError("the settling deck does not set num_threads=1")
    return "\n".join(lines) + "\n"


def read_wave(text, source):
    """Time and OUT columns of a wrdata file with its vector names."""
    rows = text.splitlines()
    if not rows or rows[0].split() != ["time", "v(out)"]:
        raise PlotError(f"{source}: the header is not 'time v(out)'")
    times, outs = [], []
    for number, line in enumerate(rows[1:], 2):
        fields = line.split()
        try:
            time, out = (float(field) for field in fields)
        except ValueError:
            raise PlotError(f"{source}:{number}: unparsed line {line.strip()!r}") from None
        times.append(time)
        outs.append(out)
    times, outs = np.array(times), np.array(outs)
    if len(times) < 100 or not np.all(np.isfinite(outs)) or np.any(np.diff(times) < 0):
        raise PlotError(f"{source}: {len(times)} points, non-finite values or time running backwards")
    return times, outs


def residues_mv(times, outs, measures):
    """{step: |OUT at the end of the phase - OUT at its final point|} in mV, as the deck measures it."""
    if measures and max(measures.values()) > times[-1]:
        raise PlotError(f"the wave ends at {times[-1]:.3g} s, before the last measure")
    return {step: 1000 * abs(np.interp(measures[f"{step}_end"], times, outs)
                             - np.interp(measures[f"{step}_final"], times, outs)) for step in SETTLE_STEPS}


def echoed_residues(text, source):
    found = dict(re.findall(rf"(?m)^(\w+)_residue_mv\s*=\s*({NUMBER})\s*$", text))
    if missing := [step for step in SETTLE_STEPS if step not in found]:
        raise PlotError(f"{source}: no {', '.join(step + '_residue_mv' for step in missing)}")
    return {step: float(found[step]) for step in SETTLE_STEPS}


def prepare_settle(run):
    folder = Path(run) / "spec" / "core_settle" / SETTLE_CORNER
    text = read_text(folder / "run.sp")
    measures = measure_times(text, folder / "run.sp")
    deck = settle_deck(text, folder, WAVE_FILE)
    views = cell_views(read_text(folder / "cells.spice"), folder / "cells.spice")

    osdi_folder = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    if not os.environ.get("PDK_ROOT") or not all((osdi_folder / f"{name}.osdi").is_file() for name in OSDI):
        raise PlotError(f"the kit's compiled device models are not in {osdi_folder} (is PDK_ROOT set?)")
    spiceinit = "".join(f"osdi {osdi_folder / name}.osdi\n" for name in OSDI)
    return {"deck": deck, "measures": measures, "views": views, "spiceinit": spiceinit}


def run_settle(prepared, work=None):
    keep = work is not None
    work = Path(work) if keep else Path(tempfile.mkdtemp(prefix="misca_settle_"))
    (work / ".spiceinit").write_text(prepared["spiceinit"])
    (work / "run.sp").write_text(prepared["deck"])

    # The transient takes about 75 s on one core, so the limit only catches a hung run.
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True, timeout=1800)
    except subprocess.TimeoutExpired:
        raise PlotError(f"ngspice did not finish the settling run in 30 minutes, see {work}") from None
    log = done.stdout + done.stderr
    (work / "run.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*error\b", log):
        raise PlotError(f"the settling run failed, see {work / 'run.log'}")

    times, outs = read_wave(read_text(work / WAVE_FILE), work / WAVE_FILE)
    residues = residues_mv(times, outs, prepared["measures"])
    # The deck echoes its residues to three digits.
    echoed = echoed_residues(log, work / "run.log")
    for step in SETTLE_STEPS:
        if abs(residues[step] - echoed[step]) > 0.003:
            raise PlotError(f"{step}: {residues[step]:.4f} mV from the wave, {echoed[step]} mV in {work / 'run.log'}")
    if not keep:
        shutil.rmtree(work)
    return {"times": times, "outs": outs, "residues": residues}


def draw_settling(prepared, result, run, path):
    times, outs, measures = result["times"], result["outs"], prepared["measures"]
    figure, (wave_axis, error_axis) = plt.subplots(2, 1, figsize=FIGURE_INCHES, dpi=DPI,
                                                   gridspec_kw={"height_ratios": [1, 1.2]})
    starts = {step: measures[f"{step}_end"] - PHASE_S for step in SETTLE_STEPS}
    first = min(starts.values()) - 0.2e-6
    last = max(measures[f"{step}_final"] for step in SETTLE_STEPS) + 0.2e-6
    shown = (times >= first) & (times <= last)

    # OUT OVER THE TWO PHASES
    wave_axis.plot(times[shown] * 1e6, outs[shown], color="black", linewidth=1)
    for index, step in enumerate(SETTLE_STEPS):
        color = f"C{index}"
        wave_axis.axvspan(starts[step] * 1e6, (starts[step] + PHASE_S) * 1e6, color=color, alpha=0.25)
        end = measures[f"{step}_end"]
        wave_axis.plot(end * 1e6, np.interp(end, times, outs), "o", color=color, markersize=4)
        wave_axis.text(starts[step] * 1e6 + 0.05, 0.92, step.rstrip("0123456789"), color=color,
                       transform=wave_axis.get_xaxis_transform(), va="top", fontsize=9)
    wave_axis.set_xlim(first * 1e6, last * 1e6)
    wave_axis.set_xlabel("time (µs)")
    wave_axis.set_ylabel("OUT (V)")

    # ERROR AGAINST THE FINAL VALUE
    for index, step in enumerate(SETTLE_STEPS):
        start, final = starts[step], measures[f"{step}_final"]
        inside = (times >= start) & (times <= final)
        error = 1000 * (outs[inside] - np.interp(final, times, outs))
        error_axis.plot((times[inside] - start) * 1e9, error, color=f"C{index}",
                        label=f"{step.rstrip('0123456789')}: {result['residues'][step]:.3f} mV at {PHASE_S * 1e9:g} ns")
    error_axis.axhspan(-BAND_MV, BAND_MV, color="green", alpha=0.15, label=f"±{BAND_MV:g} mV")
    error_axis.axvline(PHASE_S * 1e9, color="gray", linestyle=":")
    error_axis.set_ylim(-ERROR_SCALE_MV, ERROR_SCALE_MV)
    error_axis.set_xlim(0, max(measures[f"{step}_final"] - starts[step] for step in SETTLE_STEPS) * 1e9)
    error_axis.set_xlabel("time from the start of the phase (ns)")
    error_axis.set_ylabel("OUT − final (mV)")
    error_axis.legend(fontsize=8, loc="lower right")

    note = f"Transient at {SETTLE_CORNER}, the deck rerun with a wrdata of OUT. " + \
        source_line(run, "core_settle", prepared["views"])
    return save(figure, path, note)


# TRANSFER
TRANSFER_HEADER = ["input_mv", "code", "inl_mv"]


def read_transfer_csv(text, source):
    rows = list(csv.reader(text.splitlines()))
    if not rows or [field.strip() for field in rows[0]] != TRANSFER_HEADER:
        raise PlotError(f"{source}: the header is not {','.join(TRANSFER_HEADER)}")
    table = []
    for number, row in enumerate(rows[1:], 2):
        # INL is left empty outside the levels that the model bench fits
        try:
            values = [float(field) for field in row[:2]] + ([math.nan] if row[2:] == [""] else [float(row[2])])
        except (ValueError, IndexError):
            values = []
        if len(row) != 3 or len(values) != 3 or not all(math.isfinite(value) for value in values[:2]) \
                or math.isinf(values[2]):
            raise PlotError(f"{source}:{number}: unparsed line {','.join(row)!r}")
        table.append(values)
    if len(table) < 2:
        raise PlotError(f"{source}: {len(table)} rows, fewer than two")
    if not any(math.isfinite(values[2]) for values in table):
        raise PlotError(f"{source}: no row carries an INL")
    table = np.array(table)
    return table[np.argsort(table[:, 0])]


def read_transfer(run, values):
    folder = Path(run) / "spec" / "model"
    if not folder.is_dir():
        raise PlotError(f"missing folder {folder}")
    corners = corner_order((path.name for path in folder.iterdir() if path.is_dir()), values)
    if not corners:
        raise PlotError(f"{folder} holds no corner")
    tables = {corner: read_transfer_csv(read_text(folder / corner / "transfer.csv"), folder / corner / "transfer.csv")
              for corner in corners}
    netlists = sorted({netlist for (row, _), (_, netlist) in values.items() if row == "model_inl"})
    return {"corners": tables, "netlist": ", ".join(netlists)}


def draw_transfer(transfer, run, path):
    figure, (code_axis, inl_axis) = plt.subplots(2, 1, figsize=FIGURE_INCHES, dpi=DPI)

    for index, (corner, table) in enumerate(transfer["corners"].items()):
        code_axis.plot(table[:, 0], table[:, 1], color=f"C{index}", linewidth=1, label=corner)
        fitted = np.isfinite(table[:, 2])
        inl_axis.plot(table[fitted, 1], table[fitted, 2], color=f"C{index}", linewidth=1, label=corner)
    code_axis.set_xlabel("input (mV)")
    code_axis.set_ylabel("code")
    code_axis.legend(fontsize=8, loc="upper left")

    for limit in (-INL_LIMIT_MV, INL_LIMIT_MV):
        inl_axis.axhline(limit, color="red", linestyle="dashed", linewidth=1)
    inl_axis.text(0.01, INL_LIMIT_MV, f" limit ±{INL_LIMIT_MV:g} mV", color="red", fontsize=8, va="bottom",
                  transform=inl_axis.get_yaxis_transform())
    largest = max(np.nanmax(np.abs(table[:, 2])) for table in transfer["corners"].values())
    inl_axis.set_ylim(-1.3 * max(largest, INL_LIMIT_MV), 1.3 * max(largest, INL_LIMIT_MV))
    inl_axis.set_xlabel("code")
    inl_axis.set_ylabel("INL (mV)")

    note = f"Python model. From the model bench of {Path(run).resolve()}."
    return save(figure, path, note)


# OUTPUT
def save(figure, path, note):
    figure.text(0.01, 0.01, note, fontsize=6.5, color="dimgray", wrap=True)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > MAX_PNG_BYTES:
        raise PlotError(f"{path} is {size} bytes, over {MAX_PNG_BYTES}")
    return note, size


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a signoff run folder")
    parser.add_argument("run", nargs="?", default="build/signoff/misca")
    parser.add_argument("out", nargs="?", default="doc")
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=list(PLOTS))
    arguments = parser.parse_args(argv)
    run, out = Path(arguments.run), Path(arguments.out)

    # Every input is read and checked before the first plot is drawn.
    try:
        if not run.is_dir():
            raise PlotError(f"missing run folder {run}")
        if not out.is_dir():
            raise PlotError(f"missing output folder {out}")
        values = read_values(run)
        noise_data = read_noise(run, values) if "noise" in arguments.only else None
        transfer = read_transfer(run, values) if "transfer" in arguments.only else None
        settle = prepare_settle(run) if "settling" in arguments.only else None
        settled = run_settle(settle) if settle else None

        drawn = []
        if noise_data:
            drawn.append(("noise", noise_data["netlist"], *draw_noise(noise_data, run, out / "noise.png")))
        if settle:
            netlist = values.get(("ota_residue", SETTLE_CORNER), (0, ""))[1]
            drawn.append(("settling", netlist, *draw_settling(settle, settled, run, out / "settling.png")))
        if transfer:
            drawn.append(("transfer", transfer["netlist"], *draw_transfer(transfer, run, out / "transfer.png")))
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    for name, netlist, note, size in drawn:
        print(f"{out / name}.png ({size // 1000} kB): {note}")
        print(f"  values.csv netlist column: {netlist or 'no row'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
