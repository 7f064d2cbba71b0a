# ------------------------------------------------------------------------------
# runtimes.py   Wall time of each bench run of a sign-off
# ------------------------------------------------------------------------------
import pathlib
import re
import sys


def natural(path):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", str(path))]


def runs(folder):
    """Seconds from each run's deck being written to its log's last line."""
    spec = pathlib.Path(folder) / "spec"
    for deck in sorted(spec.rglob("run.sp"), key=natural):
        log = deck.with_name("run.log")
        if log.is_file():
            parts = deck.parent.relative_to(spec).parts
            yield parts[0], "/".join(parts[1:]), log.stat().st_mtime - deck.stat().st_mtime


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m crosh.runtimes build/signoff/NAME", file=sys.stderr)
        return 2
    found = list(runs(argv[0]))
    if not found:
        print(f"runtimes: no bench runs under {argv[0]}", file=sys.stderr)
        return 1
    print(f"{'bench':<12} {'run':<16} {'seconds':>8}")
    for bench, run, seconds in found:
        print(f"{bench:<12} {run:<16} {seconds:>8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
