# ------------------------------------------------------------------------------
# test_power.py   Known-answer tests of the power model
# ------------------------------------------------------------------------------
import pathlib

import pytest

from crosh import power

CASES = pathlib.Path(__file__).parent / "cases" / "power"


# duty cycle

def test_duty_at_250k():
    assert power.duty(250e3, 600e-9) == pytest.approx(0.275)


def test_duty_clipped_at_full_rate():
    assert power.duty(1e6, 600e-9) == 1.0


def test_duty_refuses_zero_rate():
    with pytest.raises(power.PowerError):
        power.duty(0.0, 600e-9)


# power against rate

def test_power_at_awake_rate_is_the_awake_power():
    # at 1 MS/s the buffer never sleeps, so the model gives the power bench back
    result = power.power(1e6, 1.8, 600e-9, 1e-6, 0.125e-6, 27.9e-6)
    assert result == pytest.approx(1.8 * (1e-6 + 27.9e-6))


def test_power_of_a_known_duty():
    # clock 0.5 nA/kHz, buffer 27.4 uA, duty 0.275 at 250 kS/s
    result = power.power(250e3, 1.8, 600e-9, 1e-6, 0.125e-6, 27.9e-6)
    assert result == pytest.approx(1.8 * (1e-6 + 0.125e-6 + 27.4e-6 * 0.275))


def test_power_refuses_standby_above_awake():
    with pytest.raises(power.PowerError):
        power.power(250e3, 1.8, 600e-9, 1e-6, 10e-6, 27.9e-6)


# inputs

def test_missing_pin_current():
    log = (CASES / "sleep_current_no_pin.log").read_text()
    assert power.read_value(log, "supply_ua") == pytest.approx(0.12544)
    with pytest.raises(power.PowerError, match="pin_ua"):
        power.read_value(log, "pin_ua")


def test_missing_wake_lead():
    with pytest.raises(power.PowerError, match="t_wake"):
        power.wake_lead(CASES / "wake_lead_missing.spice")


def test_wake_lead_of_the_bench():
    assert power.wake_lead() == pytest.approx(600e-9)
