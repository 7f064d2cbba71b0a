# ------------------------------------------------------------------------------
# test_bodies.py   Resistor body capacitance moved onto its terminals
# ------------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))
import bodies  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases" / "bodies"
EXTRACTED = CASES / "extracted.spice"
RESISTORS = CASES / "resistors.txt"


def run(tmp_path, extracted=EXTRACTED, resistors=RESISTORS):
    output = tmp_path / "out.spice"
    bodies.main([str(extracted), str(resistors), str(output)])
    return output.read_text().splitlines()


def pairs(lines):
    """Capacitance between each pair of nets, in fF."""
    found = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("C"):
            key = frozenset(fields[1:3])
            found[key] = found.get(key, 0.0) + 1e15 * float(fields[3])
    return found


def rewritten(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

def test_known_split(tmp_path):
    found = pairs(run(tmp_path))
    expected = {
        ("trk", "vss"): 1.0 + 3.0 + 1.5,
        ("trk_ni", "vss"): 3.0,
        ("trk_nq", "vss"): 1.5,
        ("hld", "vss"): 2.5,
        ("hld_ni", "vss"): 2.5,
        ("hld", "vdd"): 0.05,
        ("hld_ni", "vdd"): 0.2 + 0.05,
        ("trk", "hld"): 1.0,
        ("trk", "hld_ni"): 1.0,
        ("trk_ni", "hld"): 1.0,
        ("trk_ni", "hld_ni"): 1.0,
        ("clk", "trk"): 0.001,
        ("clk", "trk_ni"): 0.001,
    }
    assert set(found) == {frozenset(key) for key in expected}
    for key, value in expected.items():
        assert found[frozenset(key)] == pytest.approx(value, rel=1e-9), key


def test_bodies_leave_the_netlist(tmp_path):
    lines = run(tmp_path)
    assert not [line for line in lines if "_m2" in line and "res_generic_m2" not in line]
    assert lines[0].endswith("moved to their terminals by layout/bodies.py")
    assert lines[-1] == ".ends crosh_iq"
    assert "X0 trk_ni hld_ni vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15" in lines


def test_total_less_own_terminal(tmp_path):
    before = bodies.total(EXTRACTED.read_text().splitlines())
    after = bodies.total(run(tmp_path))
    # only the trk body's 8 aF to trk_ni goes
    assert before - after == pytest.approx(8e-18, rel=1e-6)


def test_corner_names():
    assert bodies.corners("net_8_53_108_37_m2") == [(8.53, 108.37)]
    assert bodies.corners("net_8_53_n107_77_m2") == [(8.53, -107.77)]
    assert bodies.corners("net_9_73_n9_m2") == [(9.73, -9.0)]
    assert bodies.corners("net_62_66_143_105") == []
    assert bodies.corners("vss") == []


# ------------------------------------------------------------------------------
# Order of the inputs
# ------------------------------------------------------------------------------

def test_record_in_either_order(tmp_path):
    lines = RESISTORS.read_text().splitlines()
    flipped = [" ".join(line.split()[:4] + line.split()[:3:-1]) for line in reversed(lines)]
    record = rewritten(tmp_path, "flipped.txt", "\n".join(flipped) + "\n")
    assert pairs(run(tmp_path, resistors=record)) == pytest.approx(pairs(run(tmp_path)), rel=1e-12)


def test_capacitors_in_either_order(tmp_path):
    lines = []
    for line in EXTRACTED.read_text().splitlines():
        fields = line.split()
        lines.append(" ".join([fields[0], fields[2], fields[1], fields[3]]) if line.startswith("Cw") else line)
    extracted = rewritten(tmp_path, "flipped.spice", "\n".join(lines) + "\n")
    assert pairs(run(tmp_path, extracted=extracted)) == pytest.approx(pairs(run(tmp_path)), rel=1e-12)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_garbled_record_fails(tmp_path):
    with pytest.raises(SystemExit, match="can't read '9.730 6.500 9.870 hld hld_ni'"):
        run(tmp_path, resistors=CASES / "resistors_garbled.txt")


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(SystemExit, match="can't read"):
        run(tmp_path, resistors=tmp_path / "none.txt")
    with pytest.raises(SystemExit, match="can't read"):
        run(tmp_path, extracted=tmp_path / "none.spice")


def test_unrecorded_body_fails(tmp_path):
    record = rewritten(tmp_path, "short.txt", "".join(RESISTORS.read_text().splitlines(True)[:2]))
    with pytest.raises(SystemExit, match="net_8_53_n107_77_m2 is named like .* lies in no recorded resistor"):
        run(tmp_path, resistors=record)


def test_resistor_without_body_fails(tmp_path):
    text = "".join(line for line in EXTRACTED.read_text().splitlines(True) if "net_8_53_n107_77_m2" not in line)
    extracted = rewritten(tmp_path, "no_body.spice", text)
    with pytest.raises(SystemExit, match="between trk and trk_nq at 8.530 -107.770 has no body net"):
        run(tmp_path, extracted=extracted)


def test_record_on_wrong_nets_fails(tmp_path):
    text = RESISTORS.read_text().replace("trk trk_ni", "hld hld_ni", 1)
    with pytest.raises(SystemExit, match="no 101.27 um .* between hld and hld_ni"):
        run(tmp_path, resistors=rewritten(tmp_path, "wrong.txt", text))


def test_garbled_capacitor_fails(tmp_path):
    text = EXTRACTED.read_text().replace("Cw4 net_8_53_6_5_m2 vss 6e-15", "Cw4 net_8_53_6_5_m2 vss 6f-15")
    with pytest.raises(SystemExit, match="can't read '6f-15'"):
        run(tmp_path, extracted=rewritten(tmp_path, "garbled.spice", text))


def test_body_on_a_device_fails(tmp_path):
    text = EXTRACTED.read_text().replace("X0 trk_ni hld_ni", "X0 trk_ni net_9_73_6_5_m2")
    with pytest.raises(SystemExit, match="net_9_73_6_5_m2 is on a device"):
        run(tmp_path, extracted=rewritten(tmp_path, "device.spice", text))
