# ------------------------------------------------------------------------------
# spectrum.py   SFDR, THD and SNDR of a coherent held record
# ------------------------------------------------------------------------------
import argparse
import os
import pathlib
import re
import sys

import numpy as np

POINTS = 128
HARMONICS = 10


class RecordError(ValueError):
    pass


def fold(bin_index, points):
    """Alias a bin of a real record into 0 .. points/2."""
    bin_index %= points
    return min(bin_index, points - bin_index)


def analyse(samples, points=POINTS, fundamental=None):
    """SFDR, THD, SNDR, worst spur and fundamental of one coherent record, rectangular window."""
    record = np.asarray(samples, dtype=float)
    if record.ndim != 1:
        raise RecordError("record must be one column of samples")
    if record.size != points:
        raise RecordError(f"record holds {record.size} samples, not {points}")
    if not np.all(np.isfinite(record)):
        raise RecordError("record holds a value that is not finite")

    spectrum = np.fft.rfft(record - record.mean())
    power = np.abs(spectrum) ** 2
    power[0] = 0.0
    if fundamental is None:
        fundamental = int(np.argmax(power))
    if not 0 < fundamental < points // 2:
        raise RecordError(f"fundamental bin {fundamental} is out of range")
    if np.gcd(fundamental, points) != 1:
        raise RecordError(f"bin {fundamental} is not coprime with {points} points")

    carrier = power[fundamental]
    if carrier <= 0.0:
        raise RecordError("record has no signal")

    spurs = power.copy()
    spurs[fundamental] = 0.0
    spur_bin = int(np.argmax(spurs))
    spur = spurs[spur_bin]

    # one-sided power, so the Nyquist bin counts once and every other bin twice
    weight = np.full(power.size, 2.0)
    if points % 2 == 0:
        weight[-1] = 1.0
    residue = np.sum(weight * spurs) / 2.0

    harmonic_bins = {fold(order * fundamental, points) for order in range(2, HARMONICS + 1)}
    harmonic_bins.discard(0)
    harmonic_bins.discard(fundamental)
    distortion = sum(power[index] for index in harmonic_bins)

    # full-scale sine of amplitude A gives |X[k]| = A N / 2
    scale = 2.0 / points
    return {
        "sfdr_db": 10.0 * np.log10(carrier / spur) if spur > 0.0 else float("inf"),
        "thd_db": 10.0 * np.log10(distortion / carrier) if distortion > 0.0 else float("-inf"),
        "sndr_db": 10.0 * np.log10(carrier / residue) if residue > 0.0 else float("inf"),
        "spur_bin": spur_bin,
        "fundamental_bin": fundamental,
        "amplitude": scale * np.sqrt(carrier),
        "phase_deg": float(np.degrees(np.angle(spectrum[fundamental]))),
    }


def read_columns(path):
    """Scale and values as wrdata writes one vector: 'scale value' a line."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"no record at {path}")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise RecordError(f"{path}:{number}: expected 'scale value', read {line[:60]!r}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in {line[:60]!r}") from None
        if not np.all(np.isfinite(row)):
            raise RecordError(f"{path}:{number}: value that is not finite in {line[:60]!r}")
        rows.append(row)

    if len(rows) < 2:
        raise RecordError(f"{path}: fewer than two rows")
    scale, values = np.array(rows).T
    if np.any(np.diff(scale) <= 0):
        raise RecordError(f"{path}: first column does not rise")
    return scale, values


def read_record(path):
    """Held samples as wrdata writes them, evenly spaced in time."""
    times, values = read_columns(path)
    steps = np.diff(times)
    if np.ptp(steps) > 1e-3 * np.mean(steps):
        raise RecordError(f"{path}: samples are not evenly spaced in time")
    return values


def read_elapsed(path):
    """Seconds from ngspice's 'Total elapsed time' line."""
    found = re.search(r"^Total elapsed time \(seconds\) = *([0-9.eE+-]+)", path.read_text(), re.MULTILINE)
    if not found:
        raise RecordError(f"{path}: no elapsed time")
    return float(found.group(1))


def locate(name):
    """A relative path is taken in $SIGNOFF_DIR when it is set."""
    path = pathlib.Path(name)
    if not path.is_absolute() and os.environ.get("SIGNOFF_DIR"):
        path = pathlib.Path(os.environ["SIGNOFF_DIR"]) / path
    return path


def report(result, suffix=""):
    print(f"sfdr{suffix}_db = {result['sfdr_db']:.3f}")
    print(f"thd{suffix}_db = {result['thd_db']:.3f}")
    print(f"spur{suffix}_bin = {result['spur_bin']}")
    print(f"fundamental{suffix}_bin = {result['fundamental_bin']}")
    print(f"amplitude{suffix}_mv = {1e3 * result['amplitude']:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="SFDR of coherent held records")
    parser.add_argument("records", nargs="+", help="wrdata files; relative paths are taken in $SIGNOFF_DIR when set")
    parser.add_argument("--names", help="one name a record, with commas, when there are several")
    parser.add_argument("--points", type=int, default=POINTS)
    parser.add_argument("--rusage", help="output of the deck's 'rusage everything'")
    arguments = parser.parse_args(argv)

    names = arguments.names.split(",") if arguments.names else []
    if len(arguments.records) > 1 and len(names) != len(arguments.records):
        print(f"spectrum: {len(arguments.records)} records need as many names", file=sys.stderr)
        return 2

    try:
        results = [analyse(read_record(locate(record)), points=arguments.points) for record in arguments.records]
        elapsed = read_elapsed(locate(arguments.rusage)) if arguments.rusage else None
    except (RecordError, OSError) as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    if len(results) == 1:
        report(results[0])
    else:
        # the worse record sets the row, each is printed for the datasheet
        for name, result in zip(names, results):
            report(result, f"_{name}")
        worst = min(range(len(results)), key=lambda index: results[index]["sfdr_db"])
        print(f"sfdr_db = {results[worst]['sfdr_db']:.3f}")
        print(f"worst_record = {worst}")
        lead = (results[0]["phase_deg"] - results[1]["phase_deg"] + 180.0) % 360.0 - 180.0
        print(f"phase_lead_deg = {lead:.3f}")
    if elapsed is not None:
        print(f"run_time_s = {elapsed:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
