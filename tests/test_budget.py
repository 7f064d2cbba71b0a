# ------------------------------------------------------------------------------
# test_budget.py   Known-answer tests of the error budget equations
# ------------------------------------------------------------------------------
import math

import pytest

from crosh import budget

ROOM = 26.85
SLOPE = 1.3


def design(**changes):
    values = {
        "i_tail": 10e-6, "r_s": 70e3, "r_l": 40e3, "r_t": 6e3, "c_h": 2e-12, "c_bw": 1.1e-12,
        "pair_w": 10e-6, "pair_l": 2e-6, "unit_w": 3e-6, "unit_l": 2.5e-6, "units_per_tail": 10,
        "gm_pair": 200e-6, "gm_tail": 140e-6, "gamma_pair": 1.4, "gamma_tail": 1.6,
        "flicker_pair_1k": 0.0, "flicker_tail_1k": 0.0,
        "avt_pair_mv_um": 7.72, "avt_unit_mv_um": 4.75, "r_l_sigma_pct": 0.0, "r_t_sigma_pct": 0.0,
    }
    values.update(changes)
    return values


# noise

def test_ktc_of_two_picofarads():
    assert budget.ktc_noise(2e-12, ROOM) == pytest.approx(45.5e-6, abs=0.05e-6)


def test_ktc_doubles_for_a_quarter_capacitance():
    assert budget.ktc_noise(0.5e-12, ROOM) == pytest.approx(2 * budget.ktc_noise(2e-12, ROOM))


def test_source_resistor_density():
    terms = budget.buffer_thermal_density(design(), ROOM)
    assert terms["r_s"] == pytest.approx(4 * 1.380649e-23 * 300 * 70e3, rel=1e-6)
    assert math.sqrt(terms["r_s"]) == pytest.approx(34.0e-9, rel=0.01)


def test_pair_density_uses_both_devices():
    terms = budget.buffer_thermal_density(design(gamma_pair=1.0), ROOM)
    assert terms["pair"] == pytest.approx(2 * 4 * 1.380649e-23 * 300 / 200e-6, rel=1e-6)


def test_undegenerated_tail_is_plain_channel_noise():
    density = budget.tail_current_density(100e-6, 1.6, 0.0, ROOM)
    assert density == pytest.approx(4 * 1.380649e-23 * 300 * 1.6 * 100e-6, rel=1e-6)


def test_tail_degeneration_divides_noise():
    plain = budget.tail_current_density(100e-6, 1.6, 0.0, ROOM)
    degenerated = budget.tail_current_density(100e-6, 1.6, 10e3, ROOM)
    assert plain / degenerated == pytest.approx(4 * 1.6 / 2.6, rel=1e-6)


def test_noise_bandwidth_of_one_pole():
    assert budget.noise_bandwidth(40e3, 2.5e-12) == pytest.approx(2.5e6)


def test_flicker_integral_without_pole():
    value = budget.flicker_power(1e-12, 1.0, pole=1e15, low=1e3, high=1e6)
    assert value == pytest.approx(1e-12 * 1e3 * math.log(1e3), rel=1e-4)


# linearity

def test_weak_inversion_pair_follows_tanh():
    ut = budget.thermal_voltage(ROOM)
    amplitude = 0.005
    expected = 20 * math.log10(amplitude**2 / (48 * SLOPE**2 * ut**2))
    hd3 = budget.pair_hd3(amplitude, 10e-6, 0.0, 0.9999 / (SLOPE * ut), SLOPE, ROOM)
    assert hd3 == pytest.approx(expected, abs=0.2)


def test_strong_inversion_pair_follows_square_law():
    overdrive = 1.0
    amplitude = 0.1
    expected = 20 * math.log10(amplitude**2 / (32 * overdrive**2))
    hd3 = budget.pair_hd3(amplitude, 10e-6, 0.0, 2 / overdrive, SLOPE, ROOM)
    assert hd3 == pytest.approx(expected, abs=0.5)


def test_degeneration_lowers_hd3():
    plain = budget.pair_hd3(0.2, 10e-6, 0.0, 20.0, SLOPE, ROOM)
    degenerated = budget.pair_hd3(0.2, 10e-6, 70e3, 20.0, SLOPE, ROOM)
    assert degenerated < plain - 40


def test_pair_transfer_is_odd():
    forward = budget.pair_transfer(0.1, 10e-6, 70e3, 20.0, SLOPE, ROOM)
    backward = budget.pair_transfer(-0.1, 10e-6, 70e3, 20.0, SLOPE, ROOM)
    assert forward > 0
    assert backward == pytest.approx(-forward, rel=1e-6)


def test_pair_transfer_small_signal_gain():
    gm = 20.0 * 10e-6
    current = budget.pair_transfer(1e-4, 10e-6, 70e3, 20.0, SLOPE, ROOM)
    assert current == pytest.approx(2 * 1e-4 / (70e3 + 2 / gm), rel=1e-3)


# offset, settling, droop

def test_pair_offset_from_two_device_constant():
    terms = budget.offset_terms(design())
    assert terms["pair"] == pytest.approx(7.72e-3 / math.sqrt(20), rel=1e-6)


def test_load_offset():
    terms = budget.offset_terms(design(r_l_sigma_pct=1.0))
    assert terms["loads"] == pytest.approx(10e-6 * (35e3 + 5e3) * 0.01, rel=1e-6)


def test_tail_offset_divided_by_degeneration():
    plain = budget.offset_terms(design(r_t=0.0))["tails"]
    degenerated = budget.offset_terms(design(r_t=1 / 140e-6))["tails"]
    assert plain / degenerated == pytest.approx(2.0, rel=1e-6)


def test_settling_residual():
    assert budget.settle_residual(0.4, 100e-9, 895e-9) == pytest.approx(0.4 * math.exp(-8.95))


def test_droop_of_one_picoampere():
    assert budget.droop(1e-12, 2e-12) == pytest.approx(0.5e-6)


def test_pedestal_mismatch_of_a_small_switch():
    oxide = 3.9 * 8.854e-12 / 4.148e-9
    expected = oxide * 0.6e-12 * (3.356e-3 * math.sqrt(2) / math.sqrt(0.6)) / 4e-12
    assert budget.pedestal_mismatch(4e-6, 0.15e-6, 2e-12) == pytest.approx(expected, rel=1e-6)
