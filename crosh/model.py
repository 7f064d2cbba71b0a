# ------------------------------------------------------------------------------
# model.py   Error model of the track-and-hold from block runs
# ------------------------------------------------------------------------------
import argparse
import dataclasses
import json
import math
import os
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from crosh import budget, kit, spectrum

COMMON_MODE = 0.9          # V at the input pins
SPAN = 2 * budget.FULL_SCALE   # V peak to peak differential, twice full scale
SWITCH_LEVELS = 11
SWITCH_ORDER = 5           # eleven held levels carry no more terms than this
BUFFER_STEP = 0.01         # V of the DC sweep
BUFFER_ORDER = 9
TAU_STEP = 0.01            # V differential, small enough to stay linear
RECORD_POINTS = 4096
RECORD_BIN = 2015          # 0.492 MHz, beside the sine bench's 63/128 MHz
SEED = 1


class BlockRunError(RuntimeError):
    pass


@dataclasses.dataclass
class Parameters:
    corner: str
    temp: float
    switch: list           # held difference against input difference, ascending powers
    buffer: list           # output difference against hold difference, ascending powers
    tau: float             # s, output time constant
    c_hold: float          # F on each hold node
    buffer_noise: float    # V rms on the output difference, buffer alone
    cm_pedestal: float     # V, held common mode less input common mode


# ------------------------------------------------------------------------------
# Equations
# ------------------------------------------------------------------------------

def fit_transfer(inputs, outputs, order):
    """Least-squares polynomial, ascending powers with their signs."""
    inputs = np.asarray(inputs, dtype=float)
    if inputs.size <= order:
        raise BlockRunError(f"{inputs.size} points can't fit order {order}")
    return list(np.polynomial.polynomial.polyfit(inputs, outputs, order))


def transfer(coefficients, inputs):
    return np.polynomial.polynomial.polyval(inputs, coefficients)


def settle_memory(settled, tau):
    """Output read at hold + 400 ns, still carrying the last sample's residue."""
    residue = budget.settle_residual(1.0, tau)
    output = np.empty_like(settled)
    previous = settled[-1]
    # two passes over the coherent record reach its periodic state
    for _ in range(2):
        for index, value in enumerate(settled):
            previous = value + residue * (previous - value)
            output[index] = previous
    return output


def held_record(parameters, amplitude, fundamental=RECORD_BIN, points=RECORD_POINTS, seed=SEED):
    """Held output difference of a coherent sine record."""
    phase = 2 * np.pi * fundamental * np.arange(points) / points
    inputs = amplitude * np.sin(phase)
    held = transfer(parameters.switch, inputs)
    if seed is not None:
        generator = np.random.default_rng(seed)
        sampled = budget.differential_ktc_noise(parameters.c_hold, parameters.temp)
        held = held + generator.normal(0.0, sampled, points)
    output = settle_memory(transfer(parameters.buffer, held), parameters.tau)
    if seed is not None:
        output = output + generator.normal(0.0, parameters.buffer_noise, points)
    return output


def figures(parameters, level_dbfs=0.0, fundamental=RECORD_BIN, points=RECORD_POINTS, seed=SEED):
    """SFDR and THD of the noiseless record, SNDR of the record with noise."""
    amplitude = budget.FULL_SCALE / 2 * 10 ** (level_dbfs / 20)
    quiet = spectrum.analyse(held_record(parameters, amplitude, fundamental, points, None),
                             points=points, fundamental=fundamental)
    if seed is None:
        return quiet
    noisy = spectrum.analyse(held_record(parameters, amplitude, fundamental, points, seed),
                             points=points, fundamental=fundamental)
    return dict(quiet, sndr_db=noisy["sndr_db"])


def spur_error_dbc(model_sfdr_db, transistor_sfdr_db):
    """Difference of the two largest spur amplitudes, relative to the fundamental."""
    difference = abs(10 ** (-model_sfdr_db / 20) - 10 ** (-transistor_sfdr_db / 20))
    if difference == 0:
        raise BlockRunError("the model's and the transistors' spurs are equal to the last bit")
    return 20 * math.log10(difference)


def buffer_noise(frequency, density):
    """Output noise of the buffer from its .noise density, V rms."""
    log_frequency = np.log(frequency)
    log_power = np.log(np.asarray(density) ** 2)

    def power(f):
        return math.exp(np.interp(math.log(f), log_frequency, log_power))

    return math.sqrt(budget.band_power(power, frequency[0], frequency[-1]))


# ------------------------------------------------------------------------------
# Block-run decks
# ------------------------------------------------------------------------------

SUPPLIES = """Vdd       vdd      0       {vdd}
Vss       vss      0       0
Vrail     rail     0       {vdd}
Ibias     rail     ibias   1u
Vpd       pd       0       0
Vsleep    sleep    0       0
Cadcp     voutp    0       150f
Cadcn     voutn    0       150f
"""

BUFFER = """Xcore     holdp holdn voutp voutn nbias sleep vdd vss crosh_core
Xbias     ibias pd nbias vdd vss crosh_bias
"""


def opening(title, header, netlist):
    return f"CROSH model, {title}\n.include {header}\n.include {netlist}\n"


def switch_levels():
    return np.linspace(-SPAN / 2, SPAN / 2, SWITCH_LEVELS)


def level_source(name, node, sign):
    """Input level j from 1.05 us + j us, so track j + 1 and its read at 2 us + j us see it."""
    levels = COMMON_MODE + sign * switch_levels() / 2
    points = [f"0 {levels[0]:.6f}"]
    for index in range(1, levels.size):
        edge = (index + 1.05) * 1e-6
        points.append(f"{edge:.6e} {levels[index - 1]:.6f} {edge + 1e-9:.6e} {levels[index]:.6f}")
    return f"{name}  {node}  0  PWL({' '.join(points)})\n"


def switch_deck(header, netlist):
    reads = switch_levels().size
    return (
        opening("switch held-value transfer", header, netlist)
        + SUPPLIES
        + "Vclk      clk_src  0       PULSE(0 {vdd} 99.9n 200p 200p 499.8n 1u)\n"
        + "Rclk      clk_src  clk     100\n"
        + level_source("Vlevelp", "level_p", 1)
        + level_source("Vleveln", "level_n", -1)
        + "Rinp      level_p  vinp    500\n"
        + "Rinn      level_n  vinn    500\n"
        + "Xdut      vinp vinn voutp voutn clk pd sleep ibias vdd vss crosh_th\n"
        + f"""
.option reltol=1e-6
.control
save xdut.holdp xdut.holdn level_p level_n
tran 1n {reads + 1.01:.2f}u 0 1n
linearize
let k = 0
while k < {reads}
  let index = 2000 + k * 1000
  let input = v(level_p)[index] - v(level_n)[index]
  let held = v(xdut.holdp)[index] - v(xdut.holdn)[index]
  let error_uv = 1e6 * (held - input)
  let cm_uv = 1e6 * ((v(xdut.holdp)[index] + v(xdut.holdn)[index]) - (v(level_p)[index] + v(level_n)[index])) / 2
  echo "switch_point $&k $&input $&error_uv $&cm_uv"
  let k = k + 1
end
.endc
.end
"""
    )


def balun(common_mode, source):
    return (
        f"Vcm       cm       0       {common_mode:.6f}\n"
        + f"Vdiff     diff     0       {source}\n"
        + "Ep        drivep   cm      diff     0    0.5\n"
        + "En        driven   cm      diff     0    -0.5\n"
        + "Vsensep   drivep   holdp   0\n"
        + "Vsensen   driven   holdn   0\n"
    )


def buffer_deck(header, netlist, common_mode):
    return (
        opening("buffer DC transfer", header, netlist)
        + SUPPLIES + balun(common_mode, "0") + BUFFER
        + f"""
.option reltol=1e-7
.control
set wr_singlescale
dc vdiff {-SPAN / 2:.3f} {SPAN / 2:.3f} {BUFFER_STEP}
let out = v(voutp) - v(voutn)
wrdata buffer.txt out
.endc
.end
"""
    )


def noise_deck(header, netlist, common_mode):
    return (
        opening("buffer noise and hold capacitance", header, netlist)
        + SUPPLIES + balun(common_mode, "dc 0 ac 1") + BUFFER
        + f"""
.control
set wr_singlescale
tf v(voutp, voutn) vdiff
let gain = transfer_function
echo "noise_gain $&gain"
ac lin 1 100k 100k
let c_side_p = imag(i(vsensep) / v(holdp)) / (2 * pi * frequency)
let c_side_n = imag(i(vsensen) / v(holdn)) / (2 * pi * frequency)
let c_hold = real(0.5 * (c_side_p + c_side_n))
echo "noise_c_hold $&c_hold"
noise v(voutp, voutn) vdiff dec 20 {budget.NOISE_FLOOR:g} {budget.NOISE_CEILING:g}
setplot noise1
wrdata density.txt onoise_spectrum
.endc
.end
"""
    )


def tau_deck(header, netlist, common_mode):
    half = TAU_STEP / 2
    return (
        opening("output time constant", header, netlist)
        + SUPPLIES + balun(common_mode, f"PWL(0 {-half} 100n {-half} 100.2n {half})") + BUFFER
        + """
.option reltol=1e-6
.control
save voutp voutn
tran 0.1n 1.1u 0 0.1n
let out = v(voutp) - v(voutn)
meas tran start find out at=99n
meas tran end find out at=1.1u
let first = end - (end - start) * exp(-1)
let third = end - (end - start) * exp(-3)
meas tran t_first when out=first rise=1
meas tran t_third when out=third rise=1
echo "tau_point $&start $&end $&t_first $&t_third"
.endc
.end
"""
    )


def sine_deck(header, netlist):
    """The sine bench itself, through the same header and netlist, which carries the drawn crosh_th in place
    of the bench's own include of its schematic."""
    title, _, body = (kit.ROOT / "benches" / "sine.spice").read_text().partition("\n")
    include = ".include $ROOT/spice/crosh_th.spice\n"
    if include not in body:
        raise BlockRunError(f"the sine bench no longer reads '{include.strip()}'")
    body = body.replace(include, "").replace("$ROOT", str(kit.ROOT))
    return f"{title}\n.include {header}\n.include {netlist}\n" + body


# ------------------------------------------------------------------------------
# Block-run readers
# ------------------------------------------------------------------------------

def read_points(log, tag, columns, count=None):
    """Rows of numbers that a deck echoed after its tag."""
    rows = []
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != columns + 1:
            raise BlockRunError(f"{tag}: expected {columns} numbers, read {line!r}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise BlockRunError(f"{tag}: garbled line {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise BlockRunError(f"{tag}: value not finite in {line!r}")
        rows.append(values)
    if not rows:
        raise BlockRunError(f"{tag}: no lines in the log")
    if count is not None and len(rows) != count:
        raise BlockRunError(f"{tag}: {len(rows)} lines, not {count}")
    return np.array(rows)


def read_table(path, rows=None):
    """Two columns as wrdata writes them."""
    try:
        scale, values = spectrum.read_columns(path)
    except spectrum.RecordError as error:
        raise BlockRunError(str(error)) from None
    if rows is not None and scale.size != rows:
        raise BlockRunError(f"{path}: {scale.size} rows, not {rows}")
    return np.column_stack([scale, values])


def switch_transfer(log):
    points = read_points(log, "switch_point", 4, SWITCH_LEVELS)
    inputs = points[:, 1]
    held = inputs + 1e-6 * points[:, 2]
    if not np.allclose(inputs, switch_levels(), atol=1e-6):
        raise BlockRunError("switch_point: input levels are not those of the deck")
    return fit_transfer(inputs, held, SWITCH_ORDER), 1e-6 * float(np.mean(points[:, 3]))


def buffer_transfer(path):
    steps = int(round(SPAN / BUFFER_STEP)) + 1
    table = read_table(path, steps)
    return fit_transfer(table[:, 0], table[:, 1], BUFFER_ORDER)


def noise_figures(log, path):
    gain = read_points(log, "noise_gain", 1, 1)[0, 0]
    c_hold = read_points(log, "noise_c_hold", 1, 1)[0, 0]
    table = read_table(path)
    if gain <= 0 or c_hold <= 0 or np.any(table <= 0):
        raise BlockRunError("noise run: gain, capacitance or density not positive")
    return c_hold, buffer_noise(table[:, 0], table[:, 1]), gain


def output_tau(log):
    start, end, first, third = read_points(log, "tau_point", 4, 1)[0]
    if not (end - start > TAU_STEP / 4 and third > first > 100e-9):
        raise BlockRunError("tau_point: the step did not settle as expected")
    return (third - first) / 2


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def block_runs(header, netlist, folder, corner, temp):
    """Switch, buffer, noise and time constant at the run's corner."""
    log = kit.run(switch_deck(header, netlist), folder / "switch")
    switch, cm_pedestal = switch_transfer(log)
    common_mode = COMMON_MODE + cm_pedestal

    kit.run(buffer_deck(header, netlist, common_mode), folder / "buffer")
    buffer = buffer_transfer(folder / "buffer" / "buffer.txt")

    log = kit.run(noise_deck(header, netlist, common_mode), folder / "noise")
    c_hold, noise, _ = noise_figures(log, folder / "noise" / "density.txt")

    log = kit.run(tau_deck(header, netlist, common_mode), folder / "tau")
    tau = output_tau(log)
    return Parameters(corner, temp, switch, buffer, tau, c_hold, noise, cm_pedestal)


def transistor_sine(header, netlist, folder):
    kit.run(sine_deck(header, netlist), folder / "sine")
    return spectrum.analyse(spectrum.read_record(folder / "sine" / "held.txt"))


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BlockRunError(f"${name} is not set")
    return value


def bench():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")
    temp = float(environment("SIGNOFF_TEMP"))

    with ThreadPoolExecutor(max_workers=2) as pool:
        sine = pool.submit(transistor_sine, header, netlist, folder)
        parameters = block_runs(header, netlist, folder, corner, temp)
        transistor = sine.result()

    (folder / "model.json").write_text(json.dumps(dataclasses.asdict(parameters), indent=1))
    model = figures(parameters)
    amplitude = budget.FULL_SCALE / 2
    lines = {
        "sfdr_db": model["sfdr_db"],
        "thd_db": model["thd_db"],
        "sndr_db": model["sndr_db"],
        "transistor_sfdr_db": transistor["sfdr_db"],
        "sfdr_error_db": abs(model["sfdr_db"] - transistor["sfdr_db"]),
        "spur_error_dbc": spur_error_dbc(model["sfdr_db"], transistor["sfdr_db"]),
        "switch_gain": parameters.switch[1],
        "switch_hd3_dbc": budget.harmonic_dbc(lambda x: transfer(parameters.switch, x), amplitude),
        "buffer_gain": parameters.buffer[1],
        "buffer_hd3_dbc": budget.harmonic_dbc(lambda x: transfer(parameters.buffer, x), amplitude),
        "cm_pedestal_mv": 1e3 * parameters.cm_pedestal,
        "tau_ns": 1e9 * parameters.tau,
        "c_hold_pf": 1e12 * parameters.c_hold,
        "ktc_noise_uv": 1e6 * budget.differential_ktc_noise(parameters.c_hold, temp),
        "buffer_noise_uv": 1e6 * parameters.buffer_noise / parameters.buffer[1],
    }
    for name, value in lines.items():
        if not math.isfinite(value):
            raise BlockRunError(f"{name} is not finite")
    for name, value in lines.items():
        print(f"{name} = {value:.4f}")


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

LEVELS_DBFS = np.arange(-40.0, 0.1, 2.0)
FREQUENCY_BINS = [15, 31, 63, 127, 255, 383, 511, 767, 1023, 1279, 1535, 1791, 1919, 2015, 2047]


def read_parameters(path):
    path = pathlib.Path(path)
    try:
        values = json.loads(path.read_text())
        parameters = Parameters(**values)
    except (OSError, ValueError, TypeError) as error:
        raise BlockRunError(f"{path}: {error}") from None
    return parameters


def curves(paths, folder):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    sets = [read_parameters(path) for path in paths]
    folder = pathlib.Path(folder)

    def plot(name, x_values, sweep, x_label, log_x):
        figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
        for parameters, colour in zip(sets, ["tab:blue", "tab:red", "tab:green", "tab:purple"]):
            results = [sweep(parameters, x) for x in x_values]
            axes.plot(x_values, [r["sfdr_db"] for r in results], "-o", color=colour, markersize=3,
                      label=f"SFDR, {parameters.corner}")
            axes.plot(x_values, [r["sndr_db"] for r in results], "--s", color=colour, markersize=3,
                      label=f"SNDR, {parameters.corner}")
        if log_x:
            axes.set_xscale("log")
        axes.set_xlabel(x_label)
        axes.set_ylabel("dB")
        axes.set_title("Error model, held output")
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7, ncol=2)
        figure.tight_layout()
        figure.savefig(folder / name)
        plt.close(figure)

    plot("model_sfdr_level.png", LEVELS_DBFS, lambda p, level: figures(p, level_dbfs=level),
         "input level (dBFS, 0.4 Vpp differential full scale)", False)
    frequencies = [budget.SAMPLE_RATE * b / RECORD_POINTS / 1e3 for b in FREQUENCY_BINS]
    by_bin = dict(zip(frequencies, FREQUENCY_BINS))
    plot("model_sfdr_frequency.png", frequencies, lambda p, f: figures(p, fundamental=by_bin[f]),
         "input frequency (kHz, 1 MS/s, full scale)", True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="error model of the track-and-hold")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="block runs and one transistor sine at $SIGNOFF_CORNER")
    drawing = commands.add_parser("curves", help="SFDR and SNDR against level and frequency")
    drawing.add_argument("parameters", nargs="+", help="model.json of a bench run, one a corner")
    drawing.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "bench":
            bench()
        else:
            curves(arguments.parameters, arguments.out)
    except (BlockRunError, RuntimeError, spectrum.RecordError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
