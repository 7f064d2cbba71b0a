# ------------------------------------------------------------------------------
# power.py   Supply power against sample rate, with sleep
# ------------------------------------------------------------------------------
import argparse
import dataclasses
import json
import math
import os
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from crosh import kit

RATES = [1e6, 500e3, 250e3, 125e3, 62.5e3]   # S/s of the datasheet's table
STANDBY_RATE = 250e3       # Hz, clock of the sleep current benches
AWAKE_RATE = 1e6           # Hz, clock of the power benches
READ_WINDOW = 500e-9       # s, hold edge to sleep rising: 400 ns to the read, 100 ns for the ADC
CHECK_RATE = 250e3         # S/s of the sleep power bench


class PowerError(RuntimeError):
    pass


@dataclasses.dataclass
class Inputs:
    vdd: float             # V
    t_wake: float          # s, sleep falling to the hold edge
    reference: float       # A into the ibias pin
    standby: float         # A from vdd asleep, clock at STANDBY_RATE, one channel
    awake: float           # A from vdd at AWAKE_RATE always awake, one channel
    pair_standby: float    # A, as standby for the pair
    pair_awake: float      # A, as awake for the pair


# ------------------------------------------------------------------------------
# Equations
# ------------------------------------------------------------------------------

def duty(rate, t_wake, read_window=READ_WINDOW):
    """Fraction of each sample period with the tails on."""
    if rate <= 0 or t_wake < 0 or read_window < 0:
        raise PowerError("rate, T_wake and read window must be positive")
    return min(1.0, (t_wake + read_window) * rate)


def power(rate, vdd, t_wake, reference, standby, awake):
    """P = vdd (I_ref + I_sb f / f_sb + I_buf d(f)), where the clock's share of the standby current scales
    with the rate and I_buf is the awake current less the clock's share at the power bench's rate."""
    clock = standby / STANDBY_RATE
    buffer = awake - clock * AWAKE_RATE
    if buffer <= 0:
        raise PowerError("awake current is not above the clock's share of it")
    return vdd * (reference + clock * rate + buffer * duty(rate, t_wake))


def always_awake(rate, vdd, reference, standby, awake):
    clock = standby / STANDBY_RATE
    return vdd * (reference + awake + clock * (rate - AWAKE_RATE))


def table(inputs):
    rows = []
    for rate in RATES:
        rows.append({
            "rate": rate,
            "duty": duty(rate, inputs.t_wake),
            "channel": power(rate, inputs.vdd, inputs.t_wake, inputs.reference, inputs.standby, inputs.awake),
            "channel_awake": always_awake(rate, inputs.vdd, inputs.reference, inputs.standby, inputs.awake),
            "pair": power(rate, inputs.vdd, inputs.t_wake, inputs.reference, inputs.pair_standby,
                          inputs.pair_awake),
            "pair_awake": always_awake(rate, inputs.vdd, inputs.reference, inputs.pair_standby,
                                       inputs.pair_awake),
        })
    return rows


# ------------------------------------------------------------------------------
# Bench inputs
# ------------------------------------------------------------------------------

def wake_lead(path=None):
    """T_wake as the sleep wake bench sets it."""
    path = pathlib.Path(path or kit.ROOT / "benches" / "sleep_wake.spice")
    found = re.findall(r"^\.param\s+t_wake\s*=\s*([0-9.]+)n\s*$", path.read_text(), re.M)
    if len(found) != 1:
        raise PowerError(f"{path}: no single '.param t_wake = N n' line")
    return float(found[0]) * 1e-9


def read_value(log, name):
    """One 'name = value' line that a deck echoed."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise PowerError(f"{name}: {len(found)} lines in the log, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise PowerError(f"{name}: garbled value {found[0]!r}") from None
    if not math.isfinite(value):
        raise PowerError(f"{name}: value not finite")
    return value


def bench_deck(name, header, netlist):
    """A bench deck with the netlist of the run in place of its include of a top's schematic."""
    title, _, body = (kit.ROOT / "benches" / f"{name}.spice").read_text().partition("\n")
    include = re.search(r"^\.include \$ROOT/spice/crosh_(th|iq)\.spice\n", body, re.M)
    if not include:
        raise PowerError(f"the {name} bench includes no top")
    body = body.replace(include.group(0), "").replace("$ROOT", str(kit.ROOT))
    return f"{title}\n.include {header}\n.include {netlist}\n" + body


def run_decks(names, header, netlist, folder):
    logs = {}
    for name in names:
        logs[name] = kit.run(bench_deck(name, header, netlist), folder / name)
    return logs


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise PowerError(f"${name} is not set")
    return value


def bench():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))

    with ThreadPoolExecutor(max_workers=2) as pool:
        pair = pool.submit(run_decks, ["iq_power", "iq_sleep_current"], header, netlist, folder)
        logs = run_decks(["power", "sleep_current", "sleep_power"], header, netlist, folder)
        logs.update(pair.result())

    inputs = Inputs(
        vdd=vdd,
        t_wake=wake_lead(),
        reference=1e-6 * read_value(logs["sleep_current"], "pin_ua"),
        standby=1e-6 * read_value(logs["sleep_current"], "supply_ua"),
        awake=1e-6 * read_value(logs["power"], "supply_ua"),
        pair_standby=1e-6 * read_value(logs["iq_sleep_current"], "supply_ua"),
        pair_awake=1e-6 * read_value(logs["iq_power"], "supply_ua"),
    )
    (folder / "power.json").write_text(json.dumps(dataclasses.asdict(inputs), indent=1))

    measured = read_value(logs["sleep_power"], "power_uw")
    modelled = 1e6 * power(CHECK_RATE, vdd, inputs.t_wake, inputs.reference, inputs.standby, inputs.awake)
    print(f"t_wake_ns = {1e9 * inputs.t_wake:.1f}")
    print(f"model_power_uw = {modelled:.4f}")
    print(f"bench_power_uw = {measured:.4f}")
    print(f"power_error_pct = {100 * abs(modelled - measured) / measured:.4f}")
    for row in table(inputs):
        rate = f"{row['rate'] / 1e3:g}k".replace(".", "p")
        print(f"channel_{rate}_uw = {1e6 * row['channel']:.4f}")
        print(f"pair_{rate}_uw = {1e6 * row['pair']:.4f}")


# ------------------------------------------------------------------------------
# Curve
# ------------------------------------------------------------------------------

def read_inputs(path):
    path = pathlib.Path(path)
    try:
        return Inputs(**json.loads(path.read_text()))
    except (OSError, ValueError, TypeError) as error:
        raise PowerError(f"{path}: {error}") from None


def curve(path, out, run):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = table(read_inputs(path))
    rates = [row["rate"] / 1e3 for row in rows]
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for key, label, style in (("pair", "pair, sleep between reads", "-o"),
                              ("pair_awake", "pair, always awake", "--"),
                              ("channel", "one channel, sleep between reads", "-s"),
                              ("channel_awake", "one channel, always awake", ":")):
        axes.plot(rates, [1e6 * row[key] for row in rows], style, markersize=4, label=label)
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("sample rate (kS/s)")
    axes.set_ylabel("supply power (uW)")
    axes.set_title(f"Power model, tt, {run}")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="supply power against sample rate")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="power benches at $SIGNOFF_CORNER and the model at 250 kS/s")
    drawing = commands.add_parser("curve", help="power against sample rate from a bench run's power.json")
    drawing.add_argument("inputs")
    drawing.add_argument("--out", default="doc/power_sample_rate.png")
    drawing.add_argument("--run", default="", help="run named in the title")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "bench":
            bench()
        else:
            curve(arguments.inputs, arguments.out, arguments.run)
    except (PowerError, RuntimeError, OSError, ValueError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
