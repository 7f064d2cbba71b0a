# ------------------------------------------------------------------------------
# kit.py   SKY130 corner includes and ngspice runner
# ------------------------------------------------------------------------------
import os
import pathlib
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "crosh.limits.toml"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set numdgt=10
"""

RESCAP_NAMES = {"nom": "typical", "high": "high", "low": "low"}


def corners():
    """The locked corners, by name."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    found = {}
    for entry in table["corner"]:
        found[entry["name"]] = {
            "process": entry["process"],
            "vdd": float(entry["vdd"]),
            "temp": float(entry["temp"]),
            "res": entry.get("res", "nom"),
            "cap": entry.get("cap", "nom"),
        }
    return found


def model_lines(corner):
    """The kit's combined-model includes of one corner, as its .lib section lists them."""
    if not COMBINED.is_dir():
        raise FileNotFoundError(f"no combined models under {COMBINED}")
    process = corner["process"]
    res = corner["res"]
    cap = corner["cap"]
    rescap = f"res_{RESCAP_NAMES[res]}__cap_{RESCAP_NAMES[cap]}"
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{cap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    lines += [f".include {COMBINED / name}" for name in files]
    lines += [f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}"]
    return "\n".join(lines) + "\n"


def run(deck, folder, name="run"):
    """Run one deck in batch mode on one thread; return its log, or raise on any error."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", path.name],
        cwd=folder,
        capture_output=True,
        text=True,
        env={**os.environ, "OMP_NUM_THREADS": "1"},
    )
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or failed:
        raise RuntimeError(f"ngspice failed on {path}:\n{log[-2000:]}")
    return log
