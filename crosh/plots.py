# ------------------------------------------------------------------------------
# plots.py   Output spectrum plot from a held record
# ------------------------------------------------------------------------------
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from crosh import spectrum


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


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the spectrum of a held record")
    parser.add_argument("record")
    parser.add_argument("output")
    parser.add_argument("--title", default="Held output")
    arguments = parser.parse_args(argv)
    try:
        spectrum_plot(pathlib.Path(arguments.record), pathlib.Path(arguments.output), arguments.title)
    except spectrum.RecordError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
