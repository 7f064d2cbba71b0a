# ------------------------------------------------------------------------------
# budget.py   Error budget of the track-and-hold
# ------------------------------------------------------------------------------
import argparse
import math
import sys
import tomllib

import numpy as np
from scipy import integrate, optimize

from crosh import kit
from crosh.sizing.core import AVT_NFET_DEVICE

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

FULL_SCALE = 0.4          # V peak-to-peak, differential
SAMPLE_RATE = 1e6         # Hz
INPUT_BIN = 63            # of a 128-point record
SETTLE_TIME = 895e-9      # s from the start of track to hold + 400 ns
HOLD_READ = 400e-9        # s after the hold edge
DROOP_TIME = 1e-6         # s
NOISE_FLOOR = 1e3         # Hz, lower end of the noise integral
NOISE_CEILING = 100e6     # Hz, upper end of the noise integral
OXIDE = 3.9 * 8.854e-12 / 4.148e-9   # F/m2, kit toxe of the 1.8 V devices
AVT_SWITCH = AVT_NFET_DEVICE * math.sqrt(2)   # mV um, two nfet_01v8 devices


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def four_kt(temp_c):
    return 4 * BOLTZMANN * (temp_c + KELVIN)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def ktc_noise(capacitance, temp_c):
    """Sampled noise of one capacitor, V rms."""
    return math.sqrt(BOLTZMANN * (temp_c + KELVIN) / capacitance)


def differential_ktc_noise(capacitance, temp_c):
    """Sampled noise of the two hold capacitors, differential, V rms."""
    return math.sqrt(2) * ktc_noise(capacitance, temp_c)


def tail_current_density(gm_tail, gamma_tail, r_tail, temp_c):
    """Output noise current of a degenerated tail (device and R_T), A^2/Hz."""
    loop = 1 + gm_tail * r_tail
    return four_kt(temp_c) * gm_tail * (gamma_tail + gm_tail * r_tail) / loop**2


def buffer_thermal_density(design, temp_c):
    """Differential input-referred thermal density of the buffer, V^2/Hz, by source."""
    half = design["r_s"] / 2
    gm = design["gm_pair"]
    tail = tail_current_density(design["gm_tail"], design["gamma_tail"], design["r_t"], temp_c)
    return {
        "r_s": four_kt(temp_c) * design["r_s"],
        "pair": 2 * four_kt(temp_c) * design["gamma_pair"] / gm,
        "loads": 2 * four_kt(temp_c) * (half + 1 / gm) ** 2 / design["r_l"],
        "tails": 2 * tail * half**2,
    }


def output_capacitance(design, load=150e-15):
    """Capacitance on one output in differential mode, F."""
    return load + 2 * design["c_bw"]


def noise_bandwidth(r_load, c_out):
    return 1 / (4 * r_load * c_out)


def band_power(density, low=NOISE_FLOOR, high=NOISE_CEILING):
    """Integral of a density in V^2/Hz, a function of frequency, from low to high, V^2."""

    def per_log_frequency(log_f):
        f = math.exp(log_f)
        return f * density(f)

    value, _ = integrate.quad(per_log_frequency, math.log(low), math.log(high), limit=400)
    return value


def flicker_power(density_1k, exponent, pole, low=NOISE_FLOOR, high=NOISE_CEILING):
    """Integral of density_1k (1 kHz / f)^exponent through a one-pole roll-off, V^2."""
    return band_power(lambda f: density_1k * (1e3 / f) ** exponent / (1 + (f / pole) ** 2), low, high)


def flicker_density_1k(design):
    """Differential input-referred flicker density at 1 kHz, V^2/Hz."""
    half = design["r_s"] / 2
    loop = 1 + design["gm_tail"] * design["r_t"]
    tails = 2 * design["flicker_tail_1k"] * half**2 / loop**2
    pair = 2 * design["flicker_pair_1k"] / design["gm_pair"] ** 2
    return tails + pair


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------

def ekv_current(overdrive, slope, temp_c):
    """EKV forward current over the specific current, against (V_GS - V_T)."""
    u = overdrive / (2 * slope * thermal_voltage(temp_c))
    return np.logaddexp(0.0, u) ** 2


def ekv_overdrive(gm_over_id, slope, temp_c):
    """V_GS - V_T at which the EKV device has this gm/ID."""
    ut = thermal_voltage(temp_c)
    target = gm_over_id * slope * ut
    if not 0 < target < 1:
        raise ValueError(f"gm/ID of {gm_over_id:.2f} is beyond weak inversion for n = {slope}")

    def error(u):
        return math.exp(u) / (1 + math.exp(u)) / math.log1p(math.exp(u)) - target

    return 2 * slope * ut * optimize.brentq(error, -40.0, 60.0)


def pair_transfer(v_id, i_tail, r_s, gm_over_id, slope, temp_c):
    """Drain current difference of the pair with two tails and R_S between the sources."""
    overdrive = ekv_overdrive(gm_over_id, slope, temp_c)
    specific = i_tail / ekv_current(overdrive, slope, temp_c)

    def gate_source(current):
        ut2n = 2 * slope * thermal_voltage(temp_c)
        root = math.sqrt(current / specific)
        return ut2n * math.log(math.expm1(root))

    def balance(i_1):
        i_2 = 2 * i_tail - i_1
        return gate_source(i_1) - gate_source(i_2) + r_s * (i_1 - i_tail) - v_id

    span = 2 * i_tail * 1e-12
    i_1 = optimize.brentq(balance, span, 2 * i_tail - span, xtol=1e-18)
    return 2 * i_1 - 2 * i_tail


def harmonic_dbc(transfer, amplitude, order=3, points=64):
    """Harmonic of a static transfer for a sine of this amplitude, dBc."""
    phase = 2 * np.pi * np.arange(points) / points
    output = [transfer(amplitude * math.sin(p)) for p in phase]
    spectrum = np.abs(np.fft.rfft(output))
    return 20 * math.log10(spectrum[order] / spectrum[1])


def pair_hd3(amplitude, i_tail, r_s, gm_over_id, slope, temp_c, points=64):
    """Third harmonic of the pair's output current for a differential sine, dBc."""
    return harmonic_dbc(lambda v_id: pair_transfer(v_id, i_tail, r_s, gm_over_id, slope, temp_c), amplitude, 3, points)


# ------------------------------------------------------------------------------
# Offset, settling, droop
# ------------------------------------------------------------------------------

def offset_terms(design, pedestal_mismatch=0.0):
    """Input-referred offset sigma by source, V."""
    half = design["r_s"] / 2
    gm = design["gm_pair"]
    units = design["units_per_tail"]
    pair_area = design["pair_w"] * design["pair_l"] * 1e12
    tail_area = design["unit_w"] * design["unit_l"] * 1e12 * units
    loop = 1 + design["gm_tail"] * design["r_t"]
    tail_gm_over_id = design["gm_tail"] / design["i_tail"]

    pair = design["avt_pair_mv_um"] * 1e-3 / math.sqrt(pair_area)
    tail_vt = design["avt_unit_mv_um"] * 1e-3 / math.sqrt(tail_area)
    tail_share = math.hypot(tail_gm_over_id * tail_vt, (loop - 1) * design["r_t_sigma_pct"] / 100) / loop
    tails = design["i_tail"] * half * tail_share
    loads = design["i_tail"] * (half + 1 / gm) * design["r_l_sigma_pct"] / 100
    return {"pair": pair, "tails": tails, "loads": loads, "switches": pedestal_mismatch}


def pedestal_mismatch(switch_w, switch_l, c_hold):
    """Differential pedestal from the two switches' V_T mismatch, half the channel charge to C_H."""
    area = switch_w * switch_l
    vt_sigma = AVT_SWITCH * 1e-3 / math.sqrt(area * 1e12)
    return OXIDE * area * vt_sigma / 2 / c_hold


def settle_residual(step, tau, time=SETTLE_TIME):
    """What is left of a step at the output after this time, V."""
    return step * math.exp(-time / tau)


def droop(leakage_difference, c_hold, time=DROOP_TIME):
    return leakage_difference * time / c_hold


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def limits():
    with open(kit.LIMITS, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return {row["name"]: row for row in rows}


def report(corner_name):
    from crosh.sizing import bootsw, core

    corner = kit.corners()[corner_name]
    temp = corner["temp"]
    design = core.design(corner_name)
    switch = bootsw.design(corner_name)
    bounds = limits()
    lines = []

    def row(name, value, unit, limit=""):
        lines.append(f"{name:<34} {value:>10.3f} {unit:<4} {limit}")

    c_hold = design["c_h"]
    c_out = output_capacitance(design)
    tau = design["r_l"] * c_out
    half = design["r_s"] / 2
    gm = design["gm_pair"]
    gain = gm * design["r_l"] / (1 + design["slope_n"] * gm * half)

    lines.append(f"corner {corner_name}: {corner['process']}, {corner['vdd']:g} V, {temp:g} C")
    lines.append("")
    lines.append("noise (differential, uV rms)")
    ktc = differential_ktc_noise(c_hold, temp)
    thermal = buffer_thermal_density(design, temp)
    bandwidth = noise_bandwidth(design["r_l"], c_out)
    pole = 1 / (2 * math.pi * tau)
    flicker = flicker_power(flicker_density_1k(design), design.get("flicker_exponent", 1.0), pole)
    for name, density in thermal.items():
        row(f"  buffer thermal, {name}", 1e6 * math.sqrt(density * bandwidth), "uV")
    row("  2kT/C", 1e6 * ktc, "uV")
    row("  flicker, 1 kHz up", 1e6 * math.sqrt(flicker), "uV")
    total = math.sqrt(ktc**2 + sum(thermal.values()) * bandwidth + flicker)
    row("  total", 1e6 * total, "uV", f"limit {bounds['noise']['max']:g}")

    lines.append("")
    lines.append("linearity (dBc at full scale)")
    gm_over_id = design["gm_pair"] / design["i_tail"]
    hd3 = pair_hd3(FULL_SCALE / 2, design["i_tail"], design["r_s"], gm_over_id, design["slope_n"], temp)
    row("  buffer HD3", hd3, "dBc", f"SFDR limit {bounds['sfdr']['min']:g} dB")
    row("  gm*R", design["gm_pair"] * half, "")

    lines.append("")
    lines.append("offset (sigma, mV)")
    terms = offset_terms(design, pedestal_mismatch(switch["switch_w"], switch["switch_l"], c_hold))
    for name, value in terms.items():
        row(f"  {name}", 1e3 * value, "mV")
    row("  total", 1e3 * math.sqrt(sum(v**2 for v in terms.values())), "mV", f"limit {bounds['offset']['max']:g}")

    lines.append("")
    lines.append("charge injection")
    pedestal = switch["q_channel"] / 2 / c_hold
    row("  pedestal, common mode", 1e3 * pedestal, "mV")

    lines.append("")
    lines.append("settling and droop")
    row("  gain, with body effect", gain, "")
    row("  output time constant", 1e9 * tau, "ns")
    row("  step residual", 1e3 * settle_residual(FULL_SCALE, tau), "mV", f"limit {bounds['settling']['max']:g}")
    row("  droop per pA of leakage difference", 1e3 * droop(1e-12, c_hold), "mV", f"limit {bounds['droop']['max']:g}")

    lines.append("")
    lines.append("power (uW)")
    core_power = 2 * design["i_tail"] * corner["vdd"]
    bias_power = design["i_tail"] / design["units_per_tail"] * corner["vdd"]
    switching = 2 * switch["c_b"] * corner["vdd"] ** 2 * SAMPLE_RATE
    row("  tails", 1e6 * core_power, "uW")
    row("  bias", 1e6 * bias_power, "uW")
    row("  boost capacitors", 1e6 * switching, "uW")
    row("  total", 1e6 * (core_power + bias_power + switching), "uW", f"limit {bounds['power']['max']:g}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="error budget from the chosen sizes")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)
    print(report(arguments.corner))
    return 0


if __name__ == "__main__":
    sys.exit(main())
