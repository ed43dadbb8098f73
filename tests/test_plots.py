import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import plots  # noqa: E402
from plots import PlotError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TAU_AMPLIFY = 30e-9
TAU_SAMPLE = 60e-9


def noise_run(root, log="plots_noise_tt.log"):
    corner = root / "spec" / "noise" / "tt"
    corner.mkdir(parents=True)
    shutil.copy(CASES / "plots_values.csv", root / "spec" / "values.csv")
    shutil.copy(CASES / "plots_cells.spice", corner / "cells.spice")
    if log:
        shutil.copy(CASES / log, corner / "command.log")
    return root


def transfer_run(root, cases=("plots_transfer.csv", "plots_transfer.csv")):
    (root / "spec").mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / "plots_values.csv", root / "spec" / "values.csv")
    for corner, case in zip(("tt", "ss_cold"), cases):
        (root / "spec" / "model" / corner).mkdir(parents=True)
        if case:
            shutil.copy(CASES / case, root / "spec" / "model" / corner / "transfer.csv")
    return root


def settling_wave():
    """OUT falls 0.3 V in the amplify phase at 18 us and rises 2 mV in the sample phase at 20 us."""
    times = np.arange(0, 27001) * 1e-9
    outs = np.full_like(times, 1.6)
    amplify = (times >= 18e-6) & (times < 20e-6)
    outs[amplify] = 1.3 + 0.3 * np.exp(-(times[amplify] - 18e-6) / TAU_AMPLIFY)
    sample = times >= 20e-6
    outs[sample] = 1.3 - 0.002 * np.exp(-(times[sample] - 20e-6) / TAU_SAMPLE)
    return times, outs


def expected_residues_mv():
    tail = np.exp(-250 / np.array([30.0, 60.0])) - np.exp(-1950 / np.array([30.0, 60.0]))
    return {"amplify1": 300 * tail[0], "sample1": 2 * tail[1]}


# NOISE LOGS
def test_noise_log_known_answer():
    figures = plots.noise_figures((CASES / "plots_noise_tt.log").read_text(), "tt")
    assert figures["dark_16x_uvrms"] == 82.01
    assert figures["dark_1x_uvrms"] == 318.22
    assert figures["ktc_16x_uvrms"] == 69.87
    assert figures["conv_sample_total_uvrms"] == 118.09
    assert figures["azr_ktc_uvrms"] == 64.39
    assert len(figures) == 2 * len(plots.noise.EVENTS) + 4


def test_garbled_noise_log_fails():
    with pytest.raises(PlotError, match="unparsed line 'conv_sample_total_uvrms = 118.O9'"):
        plots.noise_figures((CASES / "plots_noise_garbled.log").read_text(), "tt")


def test_noise_log_without_a_figure_fails():
    text = (CASES / "plots_noise_tt.log").read_text().replace("dark_1x_uvrms = 318.22\n", "")
    with pytest.raises(PlotError, match="no dark_1x_uvrms"):
        plots.noise_figures(text, "tt")


def test_noise_run_known_answer(tmp_path):
    values = plots.read_values(noise_run(tmp_path))
    data = plots.read_noise(tmp_path, values)
    assert list(data["corners"]) == ["tt"]
    assert data["corners"]["tt"]["dark_16x_uvrms"] == 82.01
    assert data["netlist"] == "schematic"
    assert data["views"] == {"misca_ota": "extracted", "misca_capsw": "extracted", "misca_bias": "schematic"}


def test_missing_noise_log_fails(tmp_path):
    with pytest.raises(PlotError, match="missing noise log"):
        plots.read_noise(tmp_path, plots.read_values(noise_run(tmp_path, log=None)))


def test_log_from_another_run_fails(tmp_path):
    noise_run(tmp_path)
    log = tmp_path / "spec" / "noise" / "tt" / "command.log"
    log.write_text(log.read_text().replace("dark_16x_uvrms = 82.01", "dark_16x_uvrms = 82.51"))
    with pytest.raises(PlotError, match="mixes two runs"):
        plots.read_noise(tmp_path, plots.read_values(tmp_path))


def test_cells_without_comments_fail():
    text = "".join(line for line in (CASES / "plots_cells.spice").open() if not line.startswith("* misca"))
    with pytest.raises(PlotError, match="netlist kind is unknown"):
        plots.cell_views(text, "cells.spice")


# SETTLING DECK
def test_measure_times_known_answer():
    times = plots.measure_times((CASES / "plots_settle.sp").read_text(), "deck")
    assert times["amplify1_end"] == pytest.approx(18.25e-6)
    assert times["amplify1_final"] == pytest.approx(19.95e-6)
    assert times["sample1_end"] == pytest.approx(20.25e-6)
    assert times["sample1_final"] == pytest.approx(21.95e-6)


def test_deck_without_a_measure_fails():
    text = (CASES / "plots_settle.sp").read_text().replace("meas tran sample1_final", "* meas tran sample1_final")
    with pytest.raises(PlotError, match="no measure of sample1_final"):
        plots.measure_times(text, "deck")


def test_deck_paths_and_wrdata():
    deck = plots.settle_deck((CASES / "plots_settle.sp").read_text(), CASES, "wave.txt").splitlines()
    assert f".include {CASES / 'plots_cells.spice'}" in deck
    assert any(f'input_file="{CASES}/../../benches/core_settle.vec"' in line for line in deck)
    tran = deck.index("tran 1n 27u")
    assert deck[tran + 1:tran + 4] == ["set wr_singlescale", "set wr_vecnames", "wrdata wave.txt v(out)"]
    assert deck[tran + 4].startswith("meas tran amplify1_end")


def test_deck_with_a_missing_include_fails():
    text = (CASES / "plots_settle.sp").read_text().replace("plots_cells.spice", "cells.spice")
    with pytest.raises(PlotError, match="missing: .*cells.spice"):
        plots.settle_deck(text, CASES, "wave.txt")


def test_deck_without_one_thread_fails():
    text = (CASES / "plots_settle.sp").read_text().replace("set num_threads=1\n", "")
    with pytest.raises(PlotError, match="num_threads"):
        plots.settle_deck(text, CASES, "wave.txt")


# SETTLING WAVE
def test_wave_known_answer():
    times, outs = plots.read_wave((CASES / "plots_wave.txt").read_text(), "wave")
    assert len(times) == 120
    assert times[0] == 0 and times[-1] == pytest.approx(1.1228e-7)
    assert outs[0] == pytest.approx(1.5000222)


def test_garbled_wave_fails():
    lines = (CASES / "plots_wave.txt").read_text().splitlines()
    lines[50] = " 5.0e-08  1.5000x"
    with pytest.raises(PlotError, match="wave:51: unparsed line"):
        plots.read_wave("\n".join(lines), "wave")


def test_residue_known_answer():
    measures = plots.measure_times((CASES / "plots_settle.sp").read_text(), "deck")
    residues = plots.residues_mv(*settling_wave(), measures)
    expected = expected_residues_mv()
    assert residues["amplify1"] == pytest.approx(expected["amplify1"], rel=1e-3)
    assert residues["sample1"] == pytest.approx(expected["sample1"], rel=1e-3)


def test_echoed_residues_known_answer():
    residues = plots.echoed_residues((CASES / "plots_settle_run.log").read_text(), "log")
    assert residues == {"amplify1": 0.123, "sample1": 0.08}


# SETTLING RUN, WITH NGSPICE REPLACED
def fake_ngspice(monkeypatch, echoed, returncode=0):
    def run(command, cwd, **options):
        times, outs = settling_wave()
        rows = "".join(f" {time:.8e}  {out:.8e}\n" for time, out in zip(times, outs))
        (Path(cwd) / plots.WAVE_FILE).write_text(" time            v(out)\n" + rows)
        log = "".join(f"{step}_residue_mv = {value:.3g}\n" for step, value in echoed.items())
        return subprocess.CompletedProcess(command, returncode, log, "")
    monkeypatch.setattr(plots.subprocess, "run", run)


def prepared_deck():
    return {"deck": "", "spiceinit": "",
            "measures": plots.measure_times((CASES / "plots_settle.sp").read_text(), "deck")}


def test_settling_run_that_agrees_with_its_measures(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, expected_residues_mv())
    result = plots.run_settle(prepared_deck(), tmp_path)
    assert result["residues"]["amplify1"] == pytest.approx(expected_residues_mv()["amplify1"], rel=1e-3)


def test_settling_run_that_disagrees_with_its_measures_fails(tmp_path, monkeypatch):
    echoed = expected_residues_mv()
    echoed["amplify1"] *= 2
    fake_ngspice(monkeypatch, echoed)
    with pytest.raises(PlotError, match="amplify1: .* mV from the wave"):
        plots.run_settle(prepared_deck(), tmp_path)


def test_failed_settling_run_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, expected_residues_mv(), returncode=1)
    with pytest.raises(PlotError, match="settling run failed"):
        plots.run_settle(prepared_deck(), tmp_path)


# TRANSFER
def test_transfer_known_answer():
    table = plots.read_transfer_csv((CASES / "plots_transfer.csv").read_text(), "csv")
    assert table[:, 0].tolist() == [-400.0, 0.0, 400.0, 799.8]
    assert table[:, 1].tolist() == [-2048, 0, 2047, 4095]
    assert table[:, 2].tolist() == [-0.12, 0.05, 0.31, -0.4]


def test_transfer_without_inl_outside_the_fit():
    text = "input_mv,code,inl_mv\n-12.5,-76,\n0.0,0,0.05\n400.0,2047,-0.3\n812.5,4082,\n"
    table = plots.read_transfer_csv(text, "csv")
    assert table[:, 1].tolist() == [-76, 0, 2047, 4082]
    assert np.isnan(table[0, 2]) and np.isnan(table[3, 2])
    assert table[2, 2] == -0.3


@pytest.mark.parametrize("text", ["input_mv,code,inl_mv\n-12.5,-76,\n812.5,4082,\n",
                                  "input_mv,code,inl_mv\n-12.5,,0.1\n812.5,4082,0.2\n",
                                  "input_mv,code,inl_mv\n-12.5,-76\n812.5,4082,0.2\n"])
def test_transfer_without_inl_or_code_fails(text):
    with pytest.raises(PlotError):
        plots.read_transfer_csv(text, "csv")


def test_garbled_transfer_fails():
    with pytest.raises(PlotError, match="csv:3: unparsed line"):
        plots.read_transfer_csv((CASES / "plots_transfer_garbled.csv").read_text(), "csv")


def test_transfer_with_another_header_fails():
    text = (CASES / "plots_transfer.csv").read_text().replace("input_mv,code,inl_mv", "input_v,code,inl_mv")
    with pytest.raises(PlotError, match="header"):
        plots.read_transfer_csv(text, "csv")


def test_missing_transfer_of_one_corner_fails(tmp_path):
    run = transfer_run(tmp_path, cases=("plots_transfer.csv", None))
    with pytest.raises(PlotError, match="missing input .*ss_cold/transfer.csv"):
        plots.read_transfer(run, plots.read_values(run))


# WHOLE SCRIPT
def test_noise_and_transfer_plots_are_drawn(tmp_path, capsys):
    run = transfer_run(noise_run(tmp_path / "run"))
    out = tmp_path / "out"
    out.mkdir()
    assert plots.main([str(run), str(out), "--only", "noise", "transfer"]) == 0
    for name in ("noise", "transfer"):
        assert 5_000 < (out / f"{name}.png").stat().st_size < plots.MAX_PNG_BYTES
    printed = capsys.readouterr().out
    assert "Extracted misca_ota and misca_capsw, other cells schematic" in printed
    assert "Python model" in printed


def test_garbled_input_draws_nothing(tmp_path, capsys):
    run = noise_run(tmp_path / "run", log="plots_noise_garbled.log")
    transfer_run(run)
    out = tmp_path / "out"
    out.mkdir()
    assert plots.main([str(run), str(out), "--only", "transfer", "noise"]) == 1
    assert "unparsed line" in capsys.readouterr().err
    assert list(out.iterdir()) == []


def test_missing_run_folder_fails(tmp_path, capsys):
    assert plots.main([str(tmp_path / "nothing"), str(tmp_path)]) == 1
    assert "missing run folder" in capsys.readouterr().err
