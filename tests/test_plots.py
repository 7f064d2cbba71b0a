# ------------------------------------------------------------------------------
# test_plots.py   Readers and command line of the datasheet plots
# ------------------------------------------------------------------------------
import pathlib
import shutil

import numpy as np
import pytest

from crosh import plots
from crosh.spectrum import RecordError

CASES = pathlib.Path(__file__).parent / "cases"
NOISE_RUN = CASES / "noise_run"


# step record

def test_step_record_reads():
    time, difference = plots.read_step(CASES / "step_record.txt")
    assert time.size == difference.size == 13
    assert time[0] == pytest.approx(3.5e-6)
    assert time[-1] == pytest.approx(4.1e-6)
    assert difference[10] == pytest.approx(0.175865241)


def test_missing_step_record_fails(tmp_path):
    with pytest.raises(RecordError):
        plots.read_step(tmp_path / "step.txt")


def test_garbled_step_record_fails():
    with pytest.raises(RecordError, match=":6:"):
        plots.read_step(CASES / "garbled_step.txt")


def test_step_record_short_of_the_read_fails(tmp_path):
    lines = (CASES / "step_record.txt").read_text().splitlines()
    (tmp_path / "step.txt").write_text("\n".join(lines[:8]) + "\n")
    with pytest.raises(RecordError):
        plots.read_step(tmp_path / "step.txt")


# density and run log

def test_density_reads():
    frequency, density = plots.read_density(NOISE_RUN / "density.txt")
    assert np.allclose(frequency, [1e3, 1e4, 1e5, 1e6])
    assert np.allclose(density, 1.00050038e-7)


def test_missing_density_fails(tmp_path):
    with pytest.raises(RecordError):
        plots.read_density(tmp_path / "density.txt")


def test_garbled_density_fails():
    with pytest.raises(RecordError, match=":3:"):
        plots.read_density(CASES / "garbled_density.txt")


def test_negative_density_fails(tmp_path):
    (tmp_path / "density.txt").write_text("1e3 1e-7\n1e4 -1e-7\n")
    with pytest.raises(RecordError):
        plots.read_density(tmp_path / "density.txt")


def test_run_log_figures_read():
    figures = plots.read_figures(NOISE_RUN / "run.log", plots.NOISE_FIGURES)
    assert figures == {"buffer_noise_uv": 100.0, "ktc_noise_uv": 60.0, "input_noise_uv": 116.619}


def test_run_log_without_a_figure_fails(tmp_path):
    text = (NOISE_RUN / "run.log").read_text().replace("ktc_noise_uv = 60\n", "")
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(RecordError, match="ktc_noise_uv"):
        plots.read_figures(tmp_path / "run.log", plots.NOISE_FIGURES)


# plots

def test_noise_plot_integrates_to_the_printed_figure(tmp_path):
    result = plots.noise_plot(NOISE_RUN / "density.txt", tmp_path / "noise.png", "case")
    assert result["integrated_uv"] == pytest.approx(100.0, rel=1e-6)
    assert (tmp_path / "noise.png").stat().st_size > 0


def test_noise_plot_against_another_run_fails(tmp_path):
    shutil.copy(NOISE_RUN / "density.txt", tmp_path)
    text = (NOISE_RUN / "run.log").read_text().replace("buffer_noise_uv = 100", "buffer_noise_uv = 120")
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(RecordError):
        plots.noise_plot(tmp_path / "density.txt", tmp_path / "noise.png", "case")
    assert not (tmp_path / "noise.png").exists()


def test_step_plot_reads_the_held_value(tmp_path):
    result = plots.step_plot(CASES / "step_record.txt", tmp_path / "step.png", "case")
    assert result["held_v"] == pytest.approx(0.175865241)
    assert (tmp_path / "step.png").stat().st_size > 0


# command line

@pytest.mark.parametrize("kind", ["spectrum", "step", "noise"])
def test_command_on_missing_record_fails(kind, tmp_path, capsys):
    assert plots.main([kind, str(tmp_path / "record.txt"), str(tmp_path / "plot.png")]) == 1
    message = capsys.readouterr().err
    assert message.startswith("plots: ") and message.count("\n") == 1
    assert not (tmp_path / "plot.png").exists()


def test_command_on_garbled_record_fails(tmp_path, capsys):
    assert plots.main(["step", str(CASES / "garbled_step.txt"), str(tmp_path / "step.png")]) == 1
    assert capsys.readouterr().err.count("\n") == 1
    assert not (tmp_path / "step.png").exists()


def test_command_draws_the_noise_plot(tmp_path):
    assert plots.main(["noise", str(NOISE_RUN / "density.txt"), str(tmp_path / "noise.png")]) == 0
    assert (tmp_path / "noise.png").stat().st_size > 0
