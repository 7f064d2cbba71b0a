# ------------------------------------------------------------------------------
# test_xschem.py   xschem symbols netlisted against their subcircuits, and simulated
# ------------------------------------------------------------------------------
import pathlib
import re
import shutil
import subprocess

import pytest

from crosh import kit

ROOT = pathlib.Path(__file__).resolve().parent.parent
SYMBOLS = ROOT / "xschem"
SPICE = ROOT / "spice"
CASES = pathlib.Path(__file__).parent / "cases" / "xschem"
LEAVES = ["crosh_clkgen", "crosh_bootsw", "crosh_core", "crosh_bias"]
MODELS = kit.PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

# +0.1 V differential input; held output at tt read 0.0880 V (gain 0.880) in
# the bench below, against 0.883 with the leaves extracted (datasheet, 4.3)
INPUT = 0.1
GAIN = 0.88
TOLERANCE = 0.05

# the held value 400 ns after the first hold edge (0.6 us), by point at 1 ns
DECK = """CROSH xschem testbench crosh_th_tb
.lib {models} tt
{includes}
{netlist}
.control
save voutp voutn
tran 1n 1.05u 0 1n
linearize voutp voutn
let output = v(voutp) - v(voutn)
let held = output[1000]
let when = time[1000]
echo "held_v = $&held"
echo "held_time = $&when"
.endc
.end
"""

DIRECTIONS = {
    "crosh_th": {"out": ["voutp", "voutn"], "inout": ["vdd", "vss"]},
    "crosh_iq": {"out": ["voutp_i", "voutn_i", "voutp_q", "voutn_q"], "inout": ["vdd", "vss"]},
}


class CheckFailed(Exception):
    """A netlist or a simulation that does not match the subcircuit."""


def subckt_ports(name):
    """The port names of .subckt name in spice/name.spice, continuation lines joined."""
    text = (SPICE / f"{name}.spice").read_text()
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return fields[2:]
    raise CheckFailed(f"no .subckt {name} in spice/{name}.spice")


def symbol_pins(path):
    """Each pin of a symbol as (name, direction, x, y), in the file's order."""
    pins = []
    for line in pathlib.Path(path).read_text().splitlines():
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}$", line)
        if match:
            x1, y1, x2, y2 = (float(value) for value in match.group(1, 2, 3, 4))
            props = dict(re.findall(r"(\w+)=(\S+)", match.group(5)))
            pins.append((props["name"], props["dir"], (x1 + x2) / 2, (y1 + y2) / 2))
    return pins


def xschem_library():
    """xschem's own library, beside the binary's install prefix."""
    binary = shutil.which("xschem")
    if binary is None:
        raise FileNotFoundError("no xschem on PATH")
    library = pathlib.Path(binary).resolve().parent.parent / "share" / "xschem" / "xschem_library"
    if not (library / "devices").is_dir():
        raise FileNotFoundError(f"no xschem devices library under {library}")
    return library


def run_xschem(schematic, folder, library=True):
    """Netlist a schematic in batch; return xschem's exit code and the netlist's text.

    xschem exits non-zero on its own electrical rule check (an undriven node,
    an open net) as well as on errors.
    The library path holds xschem's own library and the schematic's folder;
    library=False loads no rc file, so no library path is set."""
    folder = pathlib.Path(folder)
    command = ["xschem"]
    if library:
        rcfile = folder / "xschemrc"
        rcfile.write_text(
            "set XSCHEM_LIBRARY_PATH {}\n"
            f"append XSCHEM_LIBRARY_PATH :{xschem_library()}\n"
            f"append XSCHEM_LIBRARY_PATH :{pathlib.Path(schematic).resolve().parent}\n")
        command += ["--rcfile", str(rcfile)]
    else:
        command += ["-i"]
    command += ["-n", "-s", "-q", "-x", "-o", str(folder), "--netlist_filename", "netlist.spice",
                "-l", str(folder / "xschem.log"), str(schematic)]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)
    netlist = folder / "netlist.spice"
    if not netlist.is_file():
        raise CheckFailed(f"xschem wrote no netlist (exit {result.returncode}): {result.stderr[-500:]}")
    return result.returncode, netlist.read_text()


def netlist(schematic, folder):
    """The netlist of a schematic; an xschem error fails."""
    code, text = run_xschem(schematic, folder)
    if code != 0:
        log = (pathlib.Path(folder) / "xschem.log").read_text().splitlines()
        found = [line for line in log if line.startswith(("Error", "Warning"))]
        raise CheckFailed(f"xschem exited {code} on {pathlib.Path(schematic).name}: {'; '.join(found[:5])}")
    return text


def instance_nets(text, cell):
    """The nets of the one instance of cell in a netlist, in order."""
    missing = [line for line in text.splitlines() if "IS MISSING" in line]
    if missing:
        raise CheckFailed(f"{len(missing)} symbols missing from the netlist, first: {missing[0].strip()}")
    defined = [line for line in text.splitlines() if line.lower().split()[:2] == [".subckt", cell]]
    if defined:
        raise CheckFailed(f"the netlist defines {cell} itself, over spice/{cell}.spice")
    # an instance line is its name, its nets and its cell, then any parameters
    lines = [line.split() for line in text.splitlines() if line[:1].lower() == "x"]
    lines = [fields for fields in lines if [field for field in fields if "=" not in field][-1] == cell]
    if len(lines) != 1:
        raise CheckFailed(f"{len(lines)} instances of {cell} in the netlist, not one")
    fields = lines[0]
    extra = [field for field in fields if "=" in field]
    if extra:
        raise CheckFailed(f"instance {fields[0]} of {cell} carries {' '.join(extra)}")
    return fields[1:-1]


def check_pins(text, cell="crosh_th"):
    """Each net on the instance is named as the port of the subcircuit that it reaches."""
    nets = instance_nets(text, cell)
    ports = subckt_ports(cell)
    if nets != ports:
        wrong = [f"{port} gets {net}" for port, net in zip(ports, nets) if port != net]
        raise CheckFailed(f"{cell} pins against its ports: {len(nets)} nets for {len(ports)} ports; "
                          + ", ".join(wrong))


def simulate(text, folder):
    """The held differential output of the bench netlist at tt, in V."""
    if not MODELS.is_file():
        raise FileNotFoundError(f"no kit models at {MODELS}")
    body = "\n".join(line for line in text.splitlines() if line.strip().lower() != ".end")
    includes = "\n".join(f".include {SPICE / name}.spice" for name in LEAVES + ["crosh_th"])
    log = kit.run(DECK.format(models=MODELS, includes=includes, netlist=body), folder, "bench")
    held = re.search(r"^held_v = (\S+)", log, re.M)
    when = re.search(r"^held_time = (\S+)", log, re.M)
    if held is None or when is None:
        raise CheckFailed("no held value in the ngspice log")
    if abs(float(when.group(1)) - 1e-6) > 1e-12:
        raise CheckFailed(f"held value read at {when.group(1)} s, not 1 us")
    return float(held.group(1))


def check_gain(held):
    """The held output over the input: its sign, and its size near GAIN."""
    gain = held / INPUT
    if gain <= 0:
        raise CheckFailed(f"held output {1e3 * held:.1f} mV against a +{1e3 * INPUT:.0f} mV input: sign flipped")
    if abs(gain - GAIN) > TOLERANCE:
        raise CheckFailed(f"gain {gain:.3f}, not {GAIN} +- {TOLERANCE}")
    return gain


def bench_copy(folder, patch=None):
    """The bench and the crosh_th symbol copied into folder, the symbol patched."""
    folder = pathlib.Path(folder)
    shutil.copy(SYMBOLS / "crosh_th_tb.sch", folder)
    shutil.copy(SYMBOLS / "crosh_th.sym", folder)
    if patch is not None:
        result = subprocess.run(["patch", "--batch", "--no-backup-if-mismatch", "-p0", "-d", str(folder),
                                 "-i", str(CASES / patch)], capture_output=True, text=True)
        if result.returncode != 0:
            raise RuntimeError(f"{patch} did not apply: {result.stdout}{result.stderr}")
    return folder / "crosh_th_tb.sch"


def check(folder, patch=None):
    """Netlist the bench, compare the pins, simulate at tt; return the gain."""
    text = netlist(bench_copy(folder, patch), folder)
    check_pins(text)
    return check_gain(simulate(text, folder))


@pytest.mark.parametrize("cell", ["crosh_th", "crosh_iq"])
def test_symbol_pins(cell):
    pins = symbol_pins(SYMBOLS / f"{cell}.sym")
    assert [pin[0] for pin in pins] == subckt_ports(cell)
    for name, direction, x, y in pins:
        expected = next((kind for kind, names in DIRECTIONS[cell].items() if name in names), "in")
        assert direction == expected, name
        side = {"in": x < 0, "out": x > 0, "inout": y < 0 if name == "vdd" else y > 0}
        assert side[direction], f"{name} drawn on the wrong side"
    format_line = re.search(r'^format="(.*)"$', (SYMBOLS / f"{cell}.sym").read_text(), re.M)
    assert format_line.group(1) == "@name @pinlist @symname"


def test_pair_netlists_in_port_order(tmp_path):
    # one crosh_iq with a label on each pin, named as the pin; xschem's rule
    # check finds its inputs undriven, so its exit code is not read here
    shutil.copy(SYMBOLS / "crosh_iq.sym", tmp_path)
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "C {crosh_iq.sym} 0 0 0 0 {name=xpair}"]
    for number, (name, _, x, y) in enumerate(symbol_pins(SYMBOLS / "crosh_iq.sym")):
        lines.append(f"C {{devices/lab_pin.sym}} {x:g} {y:g} 0 0 {{name=p{number} lab={name}}}")
    schematic = tmp_path / "pair.sch"
    schematic.write_text("\n".join(lines) + "\n")
    _, text = run_xschem(schematic, tmp_path)
    check_pins(text, "crosh_iq")


def test_bench_gain(tmp_path):
    gain = check(tmp_path)
    assert gain == pytest.approx(GAIN, abs=TOLERANCE)


def test_vin_swapped_fails(tmp_path):
    with pytest.raises(CheckFailed, match="vinp gets vinn, vinn gets vinp"):
        check(tmp_path, "crosh_th_vin_swapped.patch")
    # the same netlist simulated flips the held output's sign
    with pytest.raises(CheckFailed, match="sign flipped"):
        check_gain(simulate((tmp_path / "netlist.spice").read_text(), tmp_path))


def test_pd_sleep_swapped_fails(tmp_path):
    with pytest.raises(CheckFailed, match="pd gets sleep, sleep gets pd"):
        check(tmp_path, "crosh_th_pd_sleep_swapped.patch")


def test_no_library_path_fails(tmp_path):
    # xschem with no library path lists every device as missing
    _, text = run_xschem(bench_copy(tmp_path), tmp_path, library=False)
    with pytest.raises(CheckFailed, match="symbols missing"):
        check_pins(text)


def test_garbled_netlist_fails(tmp_path):
    text = netlist(bench_copy(tmp_path), tmp_path)
    line = next(line for line in text.splitlines() if line.startswith("xdut "))
    with pytest.raises(CheckFailed, match="0 instances"):
        check_pins(text.replace(line, "* " + line))
    with pytest.raises(CheckFailed, match="2 instances"):
        check_pins(text.replace(line, line + "\n" + line.replace("xdut", "xdut2")))
    with pytest.raises(CheckFailed, match="carries m=1"):
        check_pins(text.replace(line, line + " m=1"))
    with pytest.raises(CheckFailed, match="9 nets for 10 ports"):
        check_pins(text.replace(line, line.replace(" vss ", " ")))
    with pytest.raises(CheckFailed, match="0 instances"):
        check_pins("* nothing\n.end\n")
    # a symbol without spice_sym_def has xschem write an empty definition
    with pytest.raises(CheckFailed, match="defines crosh_th itself"):
        check_pins(text + ".subckt crosh_th " + " ".join(subckt_ports("crosh_th")) + "\n.ends\n")


def test_bench_without_models_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(globals(), "MODELS", tmp_path / "none.lib.spice")
    with pytest.raises(FileNotFoundError):
        simulate(netlist(bench_copy(tmp_path), tmp_path), tmp_path)
