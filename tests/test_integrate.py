# ------------------------------------------------------------------------------
# test_integrate.py   Stock-flow placement script with a planted slip
# ------------------------------------------------------------------------------
import os
import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "integrate.tcl"
LEF = ROOT / "build" / "lef" / "crosh_th.lef"
PLATFORM = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "sky130hd"
CASES = pathlib.Path(__file__).parent / "cases" / "integrate"


def place(script, folder):
    """Runs one placement of crosh_th at R0 and returns its exit status and printed figures."""
    assert shutil.which("openroad"), "no openroad on the PATH"
    assert (PLATFORM / "pdn.tcl").is_file(), f"no stock platform at {PLATFORM}"
    assert LEF.is_file(), f"no {LEF}, which make views writes"
    environment = dict(os.environ, PLATFORM=str(PLATFORM), MACRO="crosh_th", LEF=str(LEF), ORIENT="R0",
                       OUT=str(folder))
    run = subprocess.run(["openroad", "-no_init", "-exit", str(script)], env=environment, cwd=folder,
                         stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    figures = [line for line in run.stdout.splitlines() if line.startswith("integrate ")]
    return run.returncode, figures


def test_script_passes(tmp_path):
    status, figures = place(SCRIPT, tmp_path)
    assert status == 0, figures
    assert "integrate crosh_th R0: supply pins joined 2 of 2" in figures
    assert "integrate crosh_th R0: router violations 0" in figures
    assert figures[-1] == "integrate crosh_th R0: PASS"


def test_without_global_connections_fails(tmp_path):
    script = tmp_path / "integrate.tcl"
    shutil.copy(SCRIPT, script)
    subprocess.run(["patch", "-s", str(script), str(CASES / "no_global_connection.patch")], check=True)
    assert "add_global_connection" not in script.read_text()

    status, figures = place(script, tmp_path)
    assert status == 1
    assert "integrate crosh_th R0: supply pins joined 0 of 2" in figures
    assert "integrate crosh_th R0: via4 cuts on vdd 0" in figures
    assert "integrate crosh_th R0: FAIL" in figures
