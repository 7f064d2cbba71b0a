# ------------------------------------------------------------------------------
# gmid.py   gm/ID tables of the core's NMOS devices
# ------------------------------------------------------------------------------
import argparse
import pathlib

import numpy as np

from crosh import kit

TABLES = pathlib.Path(__file__).resolve().parent / "tables"
BOLTZMANN = 1.380649e-23

# Each device is biased near its own operating point. The pair's source sits
# near 0.3 V and its drain near 1.3 V, and the tail unit's source near I_T R_T.
DEVICES = {
    "nfet_01v8_lvt": {
        "model": "sky130_fd_pr__nfet_01v8_lvt",
        "width": 20.0,
        "lengths": (0.5, 1.0, 2.0, 4.0),
        "vds": 1.0,
        "vsb": 0.3,
    },
    "nfet_01v8": {
        "model": "sky130_fd_pr__nfet_01v8",
        "width": 4.0,
        "lengths": (1.0, 2.0, 4.0, 8.0),
        "vds": 0.3,
        "vsb": 0.06,
    },
}

VGS_START = 0.10
VGS_STOP = 1.00
VGS_STEP = 0.01
GM_ID_GRID = np.arange(4.0, 30.5, 0.5)
WHITE_HZ = 1e8

COLUMNS = ("l_um", "gm_id", "id_w", "vgs", "vds_sat", "gds_id", "gmb_gm",
           "gamma", "flicker_1k_w")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def mos_line(name, drain, gate, source, bulk, model, width, length):
    diffusion = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return (f"{name} {drain} {gate} {source} {bulk} {model} w={width:g} l={length:g} "
            f"ad={diffusion:.4g} as={diffusion:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def sweep_deck(device, corner):
    spec = DEVICES[device]
    model = spec["model"]
    lines = [f"* gm/ID sweep of {device}", kit.model_lines(corner)]
    lines.append(f"vsb s 0 {spec['vsb']:g}")
    lines.append(f"vg g s dc {VGS_START:g} ac 1")
    queries = []
    for index, length in enumerate(spec["lengths"]):
        lines.append(f"vd{index} d{index} s {spec['vds']:g}")
        lines.append(mos_line(f"xm{index}", f"d{index}", "g", "s", "0", model,
                              spec["width"], length))
        lines.append(f"hsense{index} out{index} 0 vd{index} 1")
        queries.append(f"@m.xm{index}.m{model}")

    # Operating point, then drain-current noise sensed as 1 V/A
    body = [".control", f"let vgs = {VGS_START:g}", f"while vgs < {VGS_STOP + VGS_STEP / 2:g}",
            "  alter vg dc = vgs", "  op"]
    for index, query in enumerate(queries):
        fields = " ".join(f"$&{query}[{key}]" for key in ("id", "gm", "gds", "gmbs", "vdsat"))
        body.append(f"  echo OP {index} $&vgs {fields}")
    for index in range(len(queries)):
        body += [
            f"  noise v(out{index}) vg dec 1 1e3 {WHITE_HZ:g}",
            "  setplot previous",
            "  let density = onoise_spectrum",
            f"  echo NOISE {index} $&vgs $&density",
            "  destroy all",
        ]
    body += [f"  let vgs = vgs + {VGS_STEP:g}", "end", ".endc", ".end"]
    return "\n".join(lines + body) + "\n"


# ------------------------------------------------------------------------------
# Parsing and tabulation
# ------------------------------------------------------------------------------

def parse(log, count):
    points = [dict() for _ in range(count)]
    for line in log.splitlines():
        words = line.split()
        if len(words) < 3 or words[0] not in ("OP", "NOISE"):
            continue
        index = int(words[1])
        key = round(float(words[2]), 4)
        values = [float(word) for word in words[3:]]
        entry = points[index].setdefault(key, {})
        if words[0] == "OP":
            entry["op"] = values
        else:
            entry["noise"] = values
    return points


def tabulate(device, corner, log):
    spec = DEVICES[device]
    kt = BOLTZMANN * (corner["temp"] + 273.15)
    width = spec["width"]
    rows = []
    for length, points in zip(spec["lengths"], parse(log, len(spec["lengths"]))):
        sweep = []
        for vgs in sorted(points):
            entry = points[vgs]
            if "op" not in entry or "noise" not in entry:
                raise RuntimeError(f"{device} L={length}: incomplete point at vgs={vgs}")
            drain, gm, gds, gmbs, vdsat = entry["op"]
            density = np.asarray(entry["noise"]) ** 2
            white = density[-1]
            sweep.append((vgs, drain, gm, gds, gmbs, vdsat, white, density[0] - white))
        sweep = np.array(sweep)
        vgs, drain, gm, gds, gmbs, vdsat, white, flicker = sweep.T
        gm_id = gm / drain

        # Keep the falling branch above the subthreshold peak
        start = int(np.argmax(gm_id))
        order = slice(None, start - 1 if start > 0 else None, -1)
        x = gm_id[order]
        if np.any(np.diff(x) <= 0):
            raise RuntimeError(f"{device} L={length}: gm/ID not monotonic at {corner}")
        quantities = {
            "id_w": drain / width,
            "vgs": vgs,
            "vds_sat": vdsat,
            "gds_id": gds / drain,
            "gmb_gm": gmbs / gm,
            "gamma": white / (4 * kt * gm),
            "flicker_1k_w": flicker / width,
        }
        for target in GM_ID_GRID:
            if target < x[0] or target > x[-1]:
                continue
            row = {"l_um": length, "gm_id": target}
            for key, values in quantities.items():
                row[key] = float(np.interp(target, x, values[order]))
            rows.append(row)
    return rows


def write_table(device, name, corner, rows):
    spec = DEVICES[device]
    path = TABLES / f"gmid_{device}_{name}.csv"
    header = (f"# generated by crosh/sizing/gmid.py: {spec['model']} W={spec['width']:g} um, "
              f"VDS={spec['vds']:g} V, VSB={spec['vsb']:g} V, {corner['process']} "
              f"{corner['vdd']:g} V {corner['temp']:g} C; per-um columns are per um of width")
    lines = [header, ",".join(COLUMNS)]
    for row in rows:
        lines.append(",".join(f"{row[key]:.6g}" for key in COLUMNS))
    path.write_text("\n".join(lines) + "\n")
    return path


def load(device, name):
    """One table as a dict of numpy columns."""
    path = TABLES / f"gmid_{device}_{name}.csv"
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    names = lines[0].split(",")
    values = np.array([[float(word) for word in line.split(",")] for line in lines[1:]])
    return {name: values[:, index] for index, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Sweep gm/ID tables in ngspice")
    parser.add_argument("--corner", action="append", help="corner name (default: all)")
    parser.add_argument("--device", action="append", choices=sorted(DEVICES))
    args = parser.parse_args()

    corners = kit.corners()
    names = args.corner or list(corners)
    devices = args.device or list(DEVICES)
    TABLES.mkdir(parents=True, exist_ok=True)
    work = kit.ROOT / "build" / "work" / "crosh_core" / "gmid"
    for name in names:
        for device in devices:
            log = kit.run(sweep_deck(device, corners[name]), work / name, device)
            rows = tabulate(device, corners[name], log)
            path = write_table(device, name, corners[name], rows)
            print(f"{path.relative_to(kit.ROOT)}: {len(rows)} rows")


if __name__ == "__main__":
    main()
