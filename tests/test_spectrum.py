# ------------------------------------------------------------------------------
# test_spectrum.py   Known-answer tests of the SFDR measurement
# ------------------------------------------------------------------------------
import pathlib

import numpy as np
import pytest

from crosh import spectrum

CASES = pathlib.Path(__file__).parent / "cases"
POINTS = 128
BIN = 63


def tone(order=1, amplitude=0.2, points=POINTS, bin_index=BIN):
    n = np.arange(points)
    return amplitude * np.sin(2 * np.pi * order * bin_index * n / POINTS)


def level(dbc, amplitude=0.2):
    return amplitude * 10 ** (dbc / 20)


def write_record(path, values):
    path.write_text("".join(f"{(index + 3.9) * 1e-6:.9e} {value:.9e}\n" for index, value in enumerate(values)))


# planted harmonics

def test_third_harmonic_read_back():
    record = tone() + tone(order=3, amplitude=level(-60.0))
    result = spectrum.analyse(record)
    assert result["sfdr_db"] == pytest.approx(60.0, abs=0.1)
    assert result["spur_bin"] == 61
    assert result["fundamental_bin"] == BIN


def test_second_above_third():
    record = tone() + tone(order=2, amplitude=level(-50.0)) + tone(order=3, amplitude=level(-65.0))
    result = spectrum.analyse(record)
    assert result["spur_bin"] == 2
    assert result["sfdr_db"] == pytest.approx(50.0, abs=0.1)


def test_third_above_second():
    record = tone() + tone(order=2, amplitude=level(-65.0)) + tone(order=3, amplitude=level(-50.0))
    result = spectrum.analyse(record)
    assert result["spur_bin"] == 61
    assert result["sfdr_db"] == pytest.approx(50.0, abs=0.1)


def test_thd_sums_both_harmonics():
    record = tone() + tone(order=2, amplitude=level(-50.0)) + tone(order=3, amplitude=level(-50.0))
    result = spectrum.analyse(record)
    assert result["thd_db"] == pytest.approx(-50.0 + 10 * np.log10(2), abs=0.1)


# scale and sign

def test_amplitude_scale():
    result = spectrum.analyse(tone(amplitude=0.2))
    assert result["amplitude"] == pytest.approx(0.2, rel=1e-3)


def test_sign_of_fundamental():
    assert spectrum.analyse(tone())["phase_deg"] == pytest.approx(-90.0, abs=0.5)
    assert abs(spectrum.analyse(-tone())["phase_deg"]) == pytest.approx(90.0, abs=0.5)
    assert spectrum.analyse(-tone())["phase_deg"] > 0


def test_sfdr_sign():
    result = spectrum.analyse(tone() + tone(order=3, amplitude=level(-40.0)))
    assert result["sfdr_db"] > 0
    assert result["thd_db"] < 0


# records that must fail

def test_truncated_record_fails():
    with pytest.raises(spectrum.RecordError):
        spectrum.analyse(tone()[:127])


def test_missing_record_fails(tmp_path):
    with pytest.raises(spectrum.RecordError):
        spectrum.read_record(tmp_path / "held.txt")


def test_garbled_record_fails():
    with pytest.raises(spectrum.RecordError):
        spectrum.read_record(CASES / "garbled_record.txt")


def test_uneven_record_fails(tmp_path):
    write_record(tmp_path / "held.txt", tone())
    lines = (tmp_path / "held.txt").read_text().splitlines()
    lines[10], lines[11] = lines[11], lines[10]
    (tmp_path / "held.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(spectrum.RecordError):
        spectrum.read_record(tmp_path / "held.txt")


def test_not_finite_fails():
    record = tone()
    record[5] = np.nan
    with pytest.raises(spectrum.RecordError):
        spectrum.analyse(record)


def test_silent_record_fails():
    with pytest.raises(spectrum.RecordError):
        spectrum.analyse(np.full(POINTS, 0.9))


# command line

def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "held.txt", tone() + tone(order=3, amplitude=level(-55.0)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert spectrum.main(["held.txt"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["sfdr_db"]) == pytest.approx(55.0, abs=0.1)
    assert int(lines["spur_bin"]) == 61


def test_command_on_truncated_record_prints_nothing(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "held.txt", tone()[:127])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert spectrum.main(["held.txt"]) == 1
    assert "sfdr_db" not in capsys.readouterr().out


def test_command_on_garbled_record_prints_nothing(capsys):
    assert spectrum.main([str(CASES / "garbled_record.txt")]) == 1
    assert "sfdr_db" not in capsys.readouterr().out


def test_command_prints_run_time(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "held.txt", tone())
    (tmp_path / "rusage.txt").write_text("Total elapsed time (seconds) = 85.254 \n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert spectrum.main(["held.txt", "--rusage", "rusage.txt"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["run_time_s"]) == pytest.approx(85.3)


def test_command_without_run_time_prints_nothing(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "held.txt", tone())
    (tmp_path / "rusage.txt").write_text("Total analysis time (seconds) = 85.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert spectrum.main(["held.txt", "--rusage", "rusage.txt"]) == 1
    assert "sfdr_db" not in capsys.readouterr().out


# several records, the worse one sets sfdr_db

def quadrature(tmp_path, first_dbc, second_dbc):
    lead = tone(amplitude=0.2, bin_index=BIN)
    n = np.arange(POINTS)
    shifted = 0.2 * np.sin(2 * np.pi * BIN * n / POINTS + np.pi / 2)
    write_record(tmp_path / "held_i.txt", shifted + tone(order=3, amplitude=level(first_dbc)))
    write_record(tmp_path / "held_q.txt", lead + tone(order=3, amplitude=level(second_dbc)))


@pytest.mark.parametrize("first, second", [(-62.0, -54.0), (-54.0, -62.0)])
def test_command_takes_worse_record(tmp_path, monkeypatch, capsys, first, second):
    quadrature(tmp_path, first, second)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert spectrum.main(["held_i.txt", "held_q.txt", "--names", "i,q"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["sfdr_i_db"]) == pytest.approx(-first, abs=0.1)
    assert float(lines["sfdr_q_db"]) == pytest.approx(-second, abs=0.1)
    assert float(lines["sfdr_db"]) == pytest.approx(54.0, abs=0.1)
    assert int(lines["worst_record"]) == (0 if first > second else 1)
    assert float(lines["phase_lead_deg"]) == pytest.approx(90.0, abs=0.01)


def test_command_needs_a_name_per_record(tmp_path, monkeypatch, capsys):
    quadrature(tmp_path, -60.0, -60.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert spectrum.main(["held_i.txt", "held_q.txt"]) == 2
    assert "sfdr_db" not in capsys.readouterr().out


def test_command_with_one_garbled_record_prints_nothing(tmp_path, monkeypatch, capsys):
    quadrature(tmp_path, -60.0, -60.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert spectrum.main(["held_i.txt", str(CASES / "garbled_record.txt"), "--names", "i,q"]) == 1
    assert "sfdr_db" not in capsys.readouterr().out
