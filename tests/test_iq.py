# ------------------------------------------------------------------------------
# test_iq.py   Known-answer tests of the I/Q image and matching
# ------------------------------------------------------------------------------
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from crosh import iq
from crosh.spectrum import RecordError

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parent.parent
POINTS = 16
BIN = 7
AMPLITUDE = 0.176


def sine(amplitude=AMPLITUDE, bin_index=BIN, phase=0.3, points=POINTS):
    n = np.arange(points)
    return amplitude * np.sin(2 * np.pi * bin_index * n / points + phase)


def level(dbc, amplitude=AMPLITUDE):
    return amplitude * 10 ** (dbc / 20)


def write_levels(path, gain_i, gain_q, offset_i=1.2e-3, offset_q=-0.4e-3):
    rows = [(0.1, offset_i + 0.1 * gain_i, offset_q + 0.1 * gain_q),
            (-0.1, offset_i - 0.1 * gain_i, offset_q - 0.1 * gain_q)]
    path.write_text(" level held_i held_q\n" + "".join(f" {a:.10e} {b:.10e} {c:.10e}\n" for a, b, c in rows))


def write_record(path, held_i, held_q):
    rows = "".join(f" {(6 + k) * 1e-6:.10e} {a:.10e} {b:.10e}\n" for k, (a, b) in enumerate(zip(held_i, held_q)))
    path.write_text(" sample_time held_i held_q\n" + rows)


def write_skew(path, skew):
    path.write_text(f" edge skew\n 2.6000000000e-06 {skew:.10e}\n")


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


# image rejection against hand-computed values

def test_gain_error_alone():
    # phi = 0: IRR = 20 log10[(1 + g) / (g - 1)]
    assert iq.image_rejection_db(1.003, 0.0) == pytest.approx(56.4912, abs=1e-3)


def test_phase_error_alone():
    # g = 1: IRR = 20 log10[cot(phi / 2)] = 20 log10(199.998)
    assert iq.image_rejection_db(1.0, 0.01) == pytest.approx(46.0205, abs=1e-3)


def test_gain_and_phase_together():
    # (1 + 1.8 cos 0.1 + 0.81) / (1 - 1.8 cos 0.1 + 0.81) = 3.601008 / 0.018993
    assert iq.image_rejection_db(0.9, 0.1) == pytest.approx(22.7784, abs=1e-3)


def test_image_is_minus_rejection():
    assert iq.image_dbc(1.003, 0.0) == pytest.approx(-56.4912, abs=1e-3)


def test_matched_pair_is_unbounded():
    with pytest.raises(iq.UnboundedError):
        iq.image_rejection_db(1.0, 0.0)


@pytest.mark.parametrize("g, phi", [(1.003, 0.0), (1.05, 2e-4), (0.8, 0.3), (1.0001, -0.02)])
def test_either_order_of_gain(g, phi):
    assert iq.image_rejection_db(g, phi) == pytest.approx(iq.image_rejection_db(1 / g, phi), rel=1e-9)
    assert iq.image_rejection_db(g, phi) > 0


@pytest.mark.parametrize("g", [0.0, -1.0, math.nan, math.inf])
def test_gain_ratio_that_is_not_positive_is_refused(g):
    with pytest.raises(ValueError):
        iq.image_rejection_db(g, 0.01)


def test_skew_phase_at_the_pair_frequency():
    assert iq.skew_phase(10e-12) == pytest.approx(3.0925e-5, rel=1e-4)


# gains and crosstalk of a synthetic run

def test_gain_mismatch_read_back():
    levels = np.array([0.1, -0.1])
    gain_i, gain_q = iq.channel_gains(levels, 1e-3 + 0.88 * levels, -2e-3 + 0.8826 * levels)
    assert gain_i == pytest.approx(0.88, rel=1e-9)
    assert gain_q == pytest.approx(0.8826, rel=1e-9)
    assert iq.gain_mismatch_pct(gain_i, gain_q) == pytest.approx(0.295455, abs=1e-5)
    assert iq.gain_mismatch_pct(gain_q, gain_i) == pytest.approx(-0.294584, abs=1e-5)


def test_inverted_channel_fails():
    levels = np.array([0.1, -0.1])
    with pytest.raises(RecordError):
        iq.channel_gains(levels, 0.88 * levels, -0.88 * levels)


def test_crosstalk_read_back():
    held_i = 0.01 + sine()
    held_q = 1.2e-3 + sine(level(-80.0), phase=1.1) + sine(level(-60.0), bin_index=3)
    assert iq.crosstalk_dbc(held_i, held_q) == pytest.approx(-80.0, abs=0.01)


def test_crosstalk_of_half_amplitude():
    held_q = sine(level(-80.0) / 2, phase=1.1)
    assert iq.crosstalk_dbc(sine(), held_q) == pytest.approx(-86.02, abs=0.01)


def test_swapped_channels_read_the_other_way():
    assert iq.crosstalk_dbc(sine(level(-80.0)), sine()) == pytest.approx(80.0, abs=0.01)


def test_swapped_channels_with_a_spur_fail():
    with pytest.raises(RecordError):
        iq.crosstalk_dbc(sine(level(-80.0)) + sine(level(-40.0), bin_index=3), sine())


def test_record_without_tone_fails():
    with pytest.raises(RecordError):
        iq.crosstalk_dbc(np.full(POINTS, 0.1), sine(level(-80.0)))


def test_short_record_fails():
    with pytest.raises(RecordError):
        iq.crosstalk_dbc(sine()[:15], sine(level(-80.0))[:15])


# command line

def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    write_levels(tmp_path / "levels.txt", 0.88, 0.8826)
    write_record(tmp_path / "record.txt", sine(), 1e-3 + sine(level(-90.0), phase=2.0))
    write_skew(tmp_path / "skew.txt", 10e-12)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert iq.main(["levels.txt", "record.txt", "skew.txt"]) == 0

    printed = figures(capsys.readouterr().out)
    assert printed["gain_mismatch_pct"] == pytest.approx(0.295455, abs=1e-4)
    assert printed["crosstalk_dbc"] == pytest.approx(-90.0, abs=0.02)
    assert printed["skew_ps"] == pytest.approx(10.0, abs=1e-3)
    assert printed["image_dbc"] == pytest.approx(-56.62, abs=0.01)


def test_command_prints_run_time(tmp_path, monkeypatch, capsys):
    write_levels(tmp_path / "levels.txt", 0.88, 0.88)
    write_record(tmp_path / "record.txt", sine(), sine(level(-120.0)))
    write_skew(tmp_path / "skew.txt", -0.17e-12)
    (tmp_path / "rusage.txt").write_text("Total elapsed time (seconds) = 37.016 \n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert iq.main(["levels.txt", "record.txt", "skew.txt", "--rusage", "rusage.txt"]) == 0
    assert figures(capsys.readouterr().out)["run_time_s"] == pytest.approx(37.0)


@pytest.mark.parametrize("missing", ["levels.txt", "record.txt", "skew.txt"])
def test_command_with_missing_file_prints_nothing(tmp_path, monkeypatch, capsys, missing):
    write_levels(tmp_path / "levels.txt", 0.88, 0.8826)
    write_record(tmp_path / "record.txt", sine(), sine(level(-90.0)))
    write_skew(tmp_path / "skew.txt", 1e-12)
    (tmp_path / missing).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert iq.main(["levels.txt", "record.txt", "skew.txt"]) == 1
    assert "crosstalk_dbc" not in capsys.readouterr().out


@pytest.mark.parametrize("levels, record", [
    ("iq_levels_garbled.txt", None),
    ("iq_levels_unnamed.txt", None),
    (None, "iq_record_garbled.txt"),
])
def test_command_with_garbled_file_prints_nothing(tmp_path, capsys, levels, record):
    write_levels(tmp_path / "levels.txt", 0.88, 0.8826)
    write_record(tmp_path / "record.txt", sine(), sine(level(-90.0)))
    write_skew(tmp_path / "skew.txt", 1e-12)
    arguments = [str(CASES / levels) if levels else str(tmp_path / "levels.txt"),
                 str(CASES / record) if record else str(tmp_path / "record.txt"),
                 str(tmp_path / "skew.txt")]
    assert iq.main(arguments) == 1
    assert "gain_mismatch_pct" not in capsys.readouterr().out


def test_command_with_empty_skew_prints_nothing(tmp_path, capsys):
    write_levels(tmp_path / "levels.txt", 0.88, 0.8826)
    write_record(tmp_path / "record.txt", sine(), sine(level(-90.0)))
    (tmp_path / "skew.txt").write_text(" edge skew\n")
    assert iq.main([str(tmp_path / name) for name in ("levels.txt", "record.txt", "skew.txt")]) == 1
    assert "image_dbc" not in capsys.readouterr().out


def test_module_exits_non_zero_on_missing_files(tmp_path):
    finished = subprocess.run([sys.executable, "-m", "crosh.iq", "levels.txt", "record.txt", "skew.txt"],
                              cwd=ROOT, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                              capture_output=True, text=True)
    assert finished.returncode != 0
    assert "crosstalk_dbc" not in finished.stdout
