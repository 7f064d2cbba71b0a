# ------------------------------------------------------------------------------
# plots.py   Spectrum, step and noise plots from run records
# ------------------------------------------------------------------------------
import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from crosh import model, spectrum
from crosh.spectrum import RecordError

# first step of the step bench
HOLD_EDGE = 3.6e-6
READ      = 4.0e-6

NOISE_FIGURES = ("buffer_noise_uv", "ktc_noise_uv", "input_noise_uv")


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_step(path):
    time, difference = spectrum.read_columns(path)
    if time[0] > HOLD_EDGE or time[-1] < READ:
        raise RecordError(f"{path}: record does not span the hold edge and the read")
    return time, difference


def read_density(path):
    frequency, density = spectrum.read_columns(path)
    if frequency[0] <= 0 or np.any(density <= 0):
        raise RecordError(f"{path}: frequency or density not positive")
    return frequency, density


def read_figures(path, names):
    """Figures that a deck echoes into its run log as 'name = value'."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"no run log at {path}")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        found = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not found or found.group(1) not in names:
            continue
        try:
            figures[found.group(1)] = float(found.group(2))
        except ValueError:
            raise RecordError(f"{path}: {found.group(1)} is not a number") from None

    missing = [name for name in names if name not in figures]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    return figures


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def spectrum_plot(record, output, title):
    samples = spectrum.read_record(record)
    result = spectrum.analyse(samples)
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power[0] = np.nan
    level = 10 * np.log10(power / power[result["fundamental_bin"]])

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.vlines(np.arange(level.size), -140, level, color="tab:blue", linewidth=1.5)
    axes.set_ylim(-140, 5)
    axes.set_xlim(-1, level.size)
    axes.set_xlabel("bin (1 MS/s, 128 points)")
    axes.set_ylabel("dBc")
    axes.set_title(f"{title}: SFDR {result['sfdr_db']:.1f} dB, worst spur in bin {result['spur_bin']}")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    return result


def step_plot(record, output, title):
    time, difference = read_step(record)
    held = float(np.interp(READ, time, difference))

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(1e6 * time, 1e3 * difference, color="tab:blue", linewidth=1.5)
    for instant, label in ((HOLD_EDGE, "hold edge"), (READ, "read")):
        axes.axvline(1e6 * instant, color="tab:gray", linestyle="--", linewidth=1)
        axes.annotate(label, (1e6 * instant, 0.5), xycoords=("data", "axes fraction"),
                      xytext=(-4, 0), textcoords="offset points", rotation=90,
                      ha="right", va="center", color="tab:gray")
    axes.set_xlim(1e6 * time[0], 1e6 * time[-1])
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voutp - voutn (mV)")
    axes.set_title(f"{title}: {1e3 * held:.1f} mV at the read")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    return {"held_v": held}


def noise_plot(record, output, title):
    frequency, density = read_density(record)
    log = pathlib.Path(record).with_name("run.log")
    figures = read_figures(log, NOISE_FIGURES)

    # The density and the log must come from one run, so the integral is held
    # against the printed buffer figure before anything is drawn.
    buffer_noise = 1e6 * model.buffer_noise(frequency, density)
    if abs(buffer_noise / figures["buffer_noise_uv"] - 1) > 0.02:
        raise RecordError(f"{record}: integrates to {buffer_noise:.1f} uV, "
                          f"{log} prints {figures['buffer_noise_uv']:.1f} uV")

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.loglog(frequency, 1e9 * density, color="tab:blue", linewidth=1.5)
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(r"input density (nV/$\sqrt{\mathrm{Hz}}$)")
    axes.set_title(f"{title}: buffer {figures['buffer_noise_uv']:.1f}, "
                   f"2kT/C {figures['ktc_noise_uv']:.1f}, total {figures['input_noise_uv']:.1f} uV rms",
                   fontsize="medium")
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    return dict(figures, integrated_uv=buffer_noise)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

PLOTS = {
    "spectrum": (spectrum_plot, "Held output"),
    "step":     (step_plot,     "Step response"),
    "noise":    (noise_plot,    "Buffer noise"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw a datasheet plot from a run record")
    parser.add_argument("kind", choices=list(PLOTS))
    parser.add_argument("record")
    parser.add_argument("output")
    parser.add_argument("--title")
    arguments = parser.parse_args(argv)

    plot, title = PLOTS[arguments.kind]
    try:
        plot(pathlib.Path(arguments.record), pathlib.Path(arguments.output), arguments.title or title)
    except (RecordError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
