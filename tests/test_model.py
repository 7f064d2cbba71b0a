# ------------------------------------------------------------------------------
# test_model.py   Known-answer tests of the error model
# ------------------------------------------------------------------------------
import math
import pathlib

import numpy as np
import pytest

from crosh import budget, kit, model, spectrum

CASES = pathlib.Path(__file__).parent / "cases"
ROOM = 26.85
AMPLITUDE = budget.FULL_SCALE / 2


def parameters(switch=(0.0, 1.0), buffer=(0.0, 1.0), tau=1e-12, c_hold=2e-12, buffer_noise=0.0):
    return model.Parameters("tt", ROOM, list(switch), list(buffer), tau, c_hold, buffer_noise, 0.0)


def cubic_hd3_dbc(a1, a3, amplitude):
    """a1 x + a3 x^3 on a sine: the third harmonic is a3 A^3 / 4 against a1 A + 3 a3 A^3 / 4."""
    return 20 * math.log10(abs(a3) * amplitude**3 / 4 / abs(a1 * amplitude + 0.75 * a3 * amplitude**3))


# equations

def test_cubic_hd3_read_back():
    result = model.figures(parameters(buffer=(0.0, 0.88, 0.0, -0.5)), seed=None)
    expected = cubic_hd3_dbc(0.88, -0.5, AMPLITUDE)
    assert expected == pytest.approx(-44.76, abs=0.01)
    assert result["thd_db"] == pytest.approx(expected, abs=0.1)
    assert result["sfdr_db"] == pytest.approx(-expected, abs=0.1)
    assert result["spur_bin"] == spectrum.fold(3 * model.RECORD_BIN, model.RECORD_POINTS)


def test_cubic_hd3_at_lower_level():
    result = model.figures(parameters(buffer=(0.0, 0.88, 0.0, -0.5)), level_dbfs=-20.0, seed=None)
    assert result["thd_db"] == pytest.approx(cubic_hd3_dbc(0.88, -0.5, AMPLITUDE / 10), abs=0.1)


def test_ktc_of_two_picofarads():
    assert budget.differential_ktc_noise(2e-12, ROOM) == pytest.approx(64.3e-6, abs=0.1e-6)


def test_generated_ktc_matches_two_picofarads():
    quiet = model.held_record(parameters(), AMPLITUDE, seed=None)
    noisy = model.held_record(parameters(), AMPLITUDE, seed=model.SEED)
    assert np.std(noisy - quiet) == pytest.approx(64.3e-6, rel=0.05)


def test_generator_is_seeded():
    first = model.held_record(parameters(buffer_noise=100e-6), AMPLITUDE)
    second = model.held_record(parameters(buffer_noise=100e-6), AMPLITUDE)
    assert np.array_equal(first, second)


def test_noiseless_sndr_equals_sfdr():
    result = model.figures(parameters(buffer=(0.0, 0.88, 0.0, -0.5)), seed=None)
    assert result["sndr_db"] == pytest.approx(result["sfdr_db"], abs=1e-6)


def test_noise_sets_sndr():
    noise = 100e-6
    result = model.figures(parameters(c_hold=1.0, buffer_noise=noise), seed=model.SEED)
    expected = 20 * math.log10(AMPLITUDE / math.sqrt(2) / noise)
    assert result["sndr_db"] == pytest.approx(expected, abs=0.3)


def test_noise_leaves_sfdr_to_the_distortion():
    distorted = parameters(buffer=(0.0, 0.88, 0.0, -0.005), c_hold=1e-15, buffer_noise=1e-3)
    noisy = model.figures(distorted, seed=model.SEED)
    quiet = model.figures(distorted, seed=None)
    assert -cubic_hd3_dbc(0.88, -0.005, AMPLITUDE) == pytest.approx(84.91, abs=0.01)
    assert noisy["sfdr_db"] == pytest.approx(quiet["sfdr_db"], abs=1e-9)
    assert noisy["sfdr_db"] == pytest.approx(84.91, abs=0.01)
    assert noisy["sndr_db"] < quiet["sndr_db"] - 30


def test_spur_error_of_known_spurs():
    # spurs of 1e-3 and 0.5e-3 of the fundamental differ by 0.5e-3, -66.02 dBc
    assert model.spur_error_dbc(60.0, 66.0206) == pytest.approx(-66.02, abs=0.01)
    assert model.spur_error_dbc(66.0206, 60.0) == pytest.approx(-66.02, abs=0.01)
    assert model.spur_error_dbc(72.46, 72.57) == pytest.approx(-110.46, abs=0.01)


def test_equal_spurs_are_refused():
    with pytest.raises(model.BlockRunError):
        model.spur_error_dbc(70.0, 70.0)


def test_settling_memory_of_alternating_samples():
    tau = budget.SETTLE_TIME / math.log(10)
    residue = 0.1
    settled = np.array([1.0, -1.0] * 8)
    output = model.settle_memory(settled, tau)
    assert output[0] == pytest.approx((1 - residue) / (1 + residue))
    assert output[1] == pytest.approx(-(1 - residue) / (1 + residue))


def test_buffer_noise_of_flat_density():
    frequency = np.logspace(3, 8, 101)
    density = np.full(frequency.size, 10e-9)
    assert model.buffer_noise(frequency, density) == pytest.approx(10e-9 * math.sqrt(1e8 - 1e3), rel=1e-3)


def test_fit_keeps_signs():
    inputs = np.linspace(-0.4, 0.4, 11)
    coefficients = model.fit_transfer(inputs, 0.9 * inputs - 0.02 * inputs**3 + 1e-4 * inputs**2, 5)
    assert coefficients[1] == pytest.approx(0.9)
    assert coefficients[2] == pytest.approx(1e-4)
    assert coefficients[3] == pytest.approx(-0.02)


def test_fit_refuses_too_few_points():
    with pytest.raises(model.BlockRunError):
        model.fit_transfer([0.0, 0.1, 0.2], [0.0, 0.1, 0.2], 5)


# worst term, both orders

def test_second_above_third():
    result = model.figures(parameters(buffer=(0.0, 1.0, 0.02, 0.02)), seed=None)
    assert result["spur_bin"] == spectrum.fold(2 * model.RECORD_BIN, model.RECORD_POINTS)


def test_third_above_second():
    result = model.figures(parameters(buffer=(0.0, 1.0, 0.002, 0.2)), seed=None)
    assert result["spur_bin"] == spectrum.fold(3 * model.RECORD_BIN, model.RECORD_POINTS)


def test_switch_and_buffer_third_orders_cancel():
    buffer = (0.0, 0.88, 0.0, -0.02)
    cancelling = model.figures(parameters(switch=(0.0, 1.0, 0.0, 0.02 / 0.88), buffer=buffer), seed=None)
    alone = model.figures(parameters(buffer=buffer), seed=None)
    assert cancelling["sfdr_db"] > alone["sfdr_db"] + 40


def test_switch_and_buffer_third_orders_add():
    buffer = (0.0, 0.88, 0.0, -0.02)
    adding = model.figures(parameters(switch=(0.0, 1.0, 0.0, -0.02 / 0.88), buffer=buffer), seed=None)
    alone = model.figures(parameters(buffer=buffer), seed=None)
    assert adding["sfdr_db"] == pytest.approx(alone["sfdr_db"] - 6.02, abs=0.1)


# block-run outputs

def switch_log(levels=None, error="-156.4"):
    levels = model.switch_levels() if levels is None else levels
    return "\n".join(f"switch_point {k} {x:.6g} {error} -1467.0" for k, x in enumerate(levels))


def test_switch_log_reads():
    coefficients, pedestal = model.switch_transfer(switch_log())
    assert coefficients[1] == pytest.approx(1.0)
    assert pedestal == pytest.approx(-1.467e-3)


def test_missing_switch_lines_fail():
    with pytest.raises(model.BlockRunError):
        model.switch_transfer(switch_log(model.switch_levels()[:-1]))


def test_garbled_switch_log_fails():
    with pytest.raises(model.BlockRunError):
        model.switch_transfer((CASES / "model_switch_garbled.log").read_text())


def test_empty_log_fails():
    with pytest.raises(model.BlockRunError):
        model.output_tau("")


def test_unsettled_step_fails():
    with pytest.raises(model.BlockRunError):
        model.output_tau("tau_point -0.0044 -0.0044 1.9e-07 3.9e-07")


def test_missing_table_fails(tmp_path):
    with pytest.raises(model.BlockRunError):
        model.buffer_transfer(tmp_path / "buffer.txt")


def test_short_table_fails(tmp_path):
    path = tmp_path / "buffer.txt"
    path.write_text("".join(f"{x:.3f} {0.88 * x:.6f}\n" for x in np.linspace(-0.4, 0.3, 71)))
    with pytest.raises(model.BlockRunError):
        model.buffer_transfer(path)


def test_garbled_density_fails():
    with pytest.raises(model.BlockRunError):
        model.read_table(CASES / "model_density_garbled.txt")


def test_garbled_parameters_fail(tmp_path):
    path = tmp_path / "model.json"
    path.write_text('{"corner": "tt"}')
    with pytest.raises(model.BlockRunError):
        model.read_parameters(path)


def test_bench_without_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model.main(["bench"]) == 1
    assert capsys.readouterr().out == ""


def test_bench_with_failed_simulation_prints_nothing(tmp_path, monkeypatch, capsys):
    for name, value in {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice", "SIGNOFF_DIR": str(tmp_path),
                        "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(name, value)

    def failing(deck, folder, name="run"):
        raise RuntimeError(f"ngspice failed in {folder}")

    monkeypatch.setattr(kit, "run", failing)
    assert model.main(["bench"]) == 1
    assert capsys.readouterr().out == ""


# decks on the drawn top

def test_decks_take_the_top_from_the_netlist():
    # crosh_th reaches the model's decks only through the sign-off netlist, which
    # carries the extracted macro
    for deck in (model.sine_deck("header.spice", "netlist.spice"), model.switch_deck("header.spice", "netlist.spice")):
        assert "crosh_th.spice" not in deck
        assert deck.splitlines()[1:3] == [".include header.spice", ".include netlist.spice"]
        assert "crosh_th\n" in deck
