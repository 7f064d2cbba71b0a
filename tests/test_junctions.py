# ------------------------------------------------------------------------------
# test_junctions.py   Kit p-well junction added to the extracted switch
# ------------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))
import junctions  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases" / "junctions"


def added_capacitance(path):
    line = next(line for line in path.read_text().splitlines() if line.startswith("Cwell_junction"))
    return line.split()[1:3], float(line.split()[3])


def test_known_well(tmp_path):
    output = tmp_path / "out.spice"
    junctions.main([str(CASES / "extracted.spice"), str(CASES / "wells.txt"), str(output)])
    nets, value = added_capacitance(output)
    # 0.3824 fF/um2 x (100 x 0.714 + 40 x 0.7636) less 12 fF of Magic's area capacitance
    assert nets == ["bottom", "vdd"]
    assert value == pytest.approx(26.98e-15, rel=1e-3)
    lines = output.read_text().splitlines()
    assert lines[-1] == ".ends crosh_bootsw"
    assert "Cw1 bottom vdd 1.5e-14" in lines


def test_larger_well_adds_more(tmp_path):
    wells = tmp_path / "wells.txt"
    wells.write_text("p_well_area_um2 = 200.000\np_well_perimeter_um = 40.000\n")
    output = tmp_path / "out.spice"
    junctions.main([str(CASES / "extracted.spice"), str(wells), str(output)])
    _, value = added_capacitance(output)
    assert value == pytest.approx(26.98e-15 + 100 * (0.3824 * 0.714 - 0.120) * 1e-15, rel=1e-3)


def test_garbled_wells_fail(tmp_path):
    with pytest.raises(SystemExit):
        junctions.main([str(CASES / "extracted.spice"), str(CASES / "wells_garbled.txt"), str(tmp_path / "out")])


def test_missing_wells_fail(tmp_path):
    with pytest.raises((SystemExit, OSError)):
        junctions.main([str(CASES / "extracted.spice"), str(tmp_path / "none.txt"), str(tmp_path / "out")])


def test_each_named_bottom_plate(tmp_path):
    output = tmp_path / "out.spice"
    junctions.main([str(CASES / "top.spice"), str(CASES / "wells.txt"), str(output),
                    "--bottom", "xswitch_p_bottom", "xswitch_n_bottom"])
    added = [line.split() for line in output.read_text().splitlines() if line.startswith("Cwell_junction")]
    assert [fields[1:3] for fields in added] == [["xswitch_p_bottom", "vdd"], ["xswitch_n_bottom", "vdd"]]
    assert [float(fields[3]) for fields in added] == pytest.approx([26.98e-15] * 2, rel=1e-3)


def test_missing_bottom_plate_fails(tmp_path):
    # a flat top names each switch's plate after its instance, so the leaf's own
    # net name is missing there
    with pytest.raises(SystemExit, match="no net bottom"):
        junctions.main([str(CASES / "top.spice"), str(CASES / "wells.txt"), str(tmp_path / "out")])
    with pytest.raises(SystemExit, match="xswitch_q_bottom"):
        junctions.main([str(CASES / "top.spice"), str(CASES / "wells.txt"), str(tmp_path / "out"),
                        "--bottom", "xswitch_p_bottom", "xswitch_q_bottom"])


def test_netlist_without_subcircuit_fails(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* nothing\n")
    with pytest.raises(SystemExit):
        junctions.main([str(netlist), str(CASES / "wells.txt"), str(tmp_path / "out")])
