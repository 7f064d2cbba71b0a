# ------------------------------------------------------------------------------
# iq.py   Image rejection and matching of the I/Q pair
# ------------------------------------------------------------------------------
import argparse
import math
import pathlib
import sys

import numpy as np

from crosh.spectrum import RecordError, locate, read_elapsed

PAIR_FREQUENCY = 63 / 128 * 1e6   # Hz, the pair's quadrature sine
RECORD_POINTS = 16
RECORD_BIN = 7                    # 7/16 MHz at 1 MS/s


class UnboundedError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Image rejection
# ------------------------------------------------------------------------------

def image_rejection_db(g, phi):
    """IRR = 10 log10[(1 + 2 g cos phi + g^2) / (1 - 2 g cos phi + g^2)], in dB.

    g is the Q/I gain ratio and phi the phase error in radians.
    """
    if not (math.isfinite(g) and g > 0):
        raise ValueError(f"gain ratio {g} is not a positive number")
    if not math.isfinite(phi):
        raise ValueError(f"phase error {phi} is not a number")

    wanted = 1 + 2 * g * math.cos(phi) + g**2
    image = 1 - 2 * g * math.cos(phi) + g**2
    if image <= 0:
        raise UnboundedError(f"no image at g = {g}, phi = {phi} rad, so the rejection is unbounded")
    return 10 * math.log10(wanted / image)


def image_dbc(g, phi):
    """Image level relative to the wanted signal, dBc."""
    return -image_rejection_db(g, phi)


def skew_phase(skew, frequency=PAIR_FREQUENCY):
    """Phase error in radians of a sampling skew in seconds."""
    return 2 * math.pi * frequency * skew


# ------------------------------------------------------------------------------
# Figures of one mismatch run
# ------------------------------------------------------------------------------

def channel_gains(levels, held_i, held_q):
    """Gain of each channel from two held DC levels."""
    if len(levels) != 2 or len(held_i) != 2 or len(held_q) != 2:
        raise RecordError("the gain needs exactly two held levels a channel")
    span = levels[0] - levels[1]
    if span == 0:
        raise RecordError("the two input levels are the same")

    gain_i = (held_i[0] - held_i[1]) / span
    gain_q = (held_q[0] - held_q[1]) / span
    if gain_i <= 0 or gain_q <= 0:
        raise RecordError(f"channel gains {gain_i:.4g} (I) and {gain_q:.4g} (Q) are not both positive")
    return gain_i, gain_q


def gain_mismatch_pct(gain_i, gain_q):
    """Signed Q/I gain mismatch, %."""
    return (gain_q / gain_i - 1) * 100


def tone(record, bin_index=RECORD_BIN):
    """Complex amplitude of one bin of a coherent record."""
    record = np.asarray(record, dtype=float)
    return 2 / record.size * np.fft.rfft(record)[bin_index]


def crosstalk_dbc(held_i, held_q, bin_index=RECORD_BIN):
    """Q's held output at I's tone relative to I's, dBc."""
    if len(held_i) != RECORD_POINTS or len(held_q) != RECORD_POINTS:
        raise RecordError(f"each channel's record must hold {RECORD_POINTS} samples")

    carrier = abs(tone(held_i, bin_index))
    spectrum_i = np.abs(np.fft.rfft(held_i - np.mean(held_i)))
    if carrier == 0 or int(np.argmax(spectrum_i)) != bin_index:
        raise RecordError(f"the I record does not carry its tone in bin {bin_index}")

    leak = abs(tone(held_q, bin_index))
    if leak == 0:
        raise RecordError(f"the Q record holds exactly nothing in bin {bin_index}")
    return 20 * math.log10(leak / carrier)


# ------------------------------------------------------------------------------
# Files written by the deck
# ------------------------------------------------------------------------------

def read_table(path, names, rows):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"no file at {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0].split() != list(names):
        raise RecordError(f"{path}: header is not {' '.join(names)}")

    table = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise RecordError(f"{path}:{number}: expected {len(names)} columns, read {line[:60]!r}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in {line[:60]!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise RecordError(f"{path}:{number}: value that is not finite in {line[:60]!r}")
        table.append(row)

    if len(table) != rows:
        raise RecordError(f"{path}: {len(table)} rows, not {rows}")
    return np.array(table).T


def read_levels(path):
    return read_table(path, ["level", "held_i", "held_q"], rows=2)


def read_record(path):
    times, held_i, held_q = read_table(path, ["sample_time", "held_i", "held_q"], rows=RECORD_POINTS)
    steps = np.diff(times)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-3 * np.mean(steps):
        raise RecordError(f"{path}: samples are not evenly spaced in time")
    return held_i, held_q


def read_skew(path):
    _, skew = read_table(path, ["edge", "skew"], rows=1)
    return float(skew[0])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Gain mismatch, crosstalk and image of one I/Q mismatch run")
    parser.add_argument("levels", help="held DC levels; relative paths are taken in $SIGNOFF_DIR when set")
    parser.add_argument("record", help="held record with I at full scale and Q idle")
    parser.add_argument("skew", help="signed I-to-Q hold-edge skew, s")
    parser.add_argument("--rusage", help="output of the deck's 'rusage everything'")
    arguments = parser.parse_args(argv)

    try:
        gain_i, gain_q = channel_gains(*read_levels(locate(arguments.levels)))
        crosstalk = crosstalk_dbc(*read_record(locate(arguments.record)))
        skew = read_skew(locate(arguments.skew))
        image = image_dbc(gain_q / gain_i, skew_phase(skew))
        elapsed = read_elapsed(locate(arguments.rusage)) if arguments.rusage else None
    except (ValueError, OSError) as error:
        print(f"iq: {error}", file=sys.stderr)
        return 1

    print(f"gain_i = {gain_i:.6f}")
    print(f"gain_q = {gain_q:.6f}")
    print(f"gain_mismatch_pct = {gain_mismatch_pct(gain_i, gain_q):.5f}")
    print(f"crosstalk_dbc = {crosstalk:.2f}")
    print(f"skew_ps = {1e12 * skew:.3f}")
    print(f"image_dbc = {image:.2f}")
    if elapsed is not None:
        print(f"run_time_s = {elapsed:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
