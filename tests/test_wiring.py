# ------------------------------------------------------------------------------
# test_wiring.py   Drawn wiring figures of a macro
# ------------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))
import wiring  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases" / "wiring"


def run(capsys, top="top_extracted.spice", leaf_a="leaf_a_extracted.spice"):
    wiring.main([str(CASES / top), str(CASES / "top.spice"),
                 f"leaf_a={CASES / 'leaf_a.spice'}:{CASES / leaf_a}",
                 f"leaf_b={CASES / 'leaf_b.spice'}:{CASES / 'leaf_b_extracted.spice'}"])
    return {name: float(number) for name, _, number in
            (line.partition(" = ") for line in capsys.readouterr().out.splitlines())}


def test_known_wiring(capsys):
    figures = run(capsys)
    # 10 fF to vss and 0.14 fF to trk on the top, less the leaves' 2.1 and 5 fF
    assert figures["holdp_wiring_ff"] == pytest.approx(3.04)
    assert figures["holdp_from_clock_ff"] == pytest.approx(0.04)
    assert figures["holdp_from_output_ff"] == 0
    assert figures["holdn_wiring_ff"] == pytest.approx(2.03)
    assert figures["holdn_from_output_ff"] == pytest.approx(0.03)
    assert figures["hold_difference_ff"] == pytest.approx(1.01)
    assert figures["trk_i_route_um"] == pytest.approx(135)
    assert figures["trk_q_route_um"] == pytest.approx(133)
    assert figures["trk_route_mismatch_pct"] == pytest.approx(100 * 2 / 135, abs=1e-3)
    assert "hld_route_mismatch_pct" not in figures


def test_route_mismatch_in_both_orders(capsys, tmp_path):
    text = (CASES / "top_extracted.spice").read_text()
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(text.replace("trk trk_ni", "trk trk_nx").replace("trk trk_nq", "trk trk_ni")
                       .replace("trk trk_nx", "trk trk_nq").replace("trk_ni trk_pi", "trk_nq trk_px")
                       .replace("trk_nq trk_pq", "trk_ni trk_pi").replace("trk_nq trk_px", "trk_nq trk_pq"))
    figures = run(capsys, top=swapped)
    assert figures["trk_i_route_um"] == pytest.approx(133)
    assert figures["trk_q_route_um"] == pytest.approx(135)
    assert figures["trk_route_mismatch_pct"] == pytest.approx(100 * 2 / 135, abs=1e-3)


def test_hold_difference_in_both_orders(capsys, tmp_path):
    heavier = tmp_path / "heavier.spice"
    heavier.write_text((CASES / "top_extracted.spice").read_text().replace("C4 holdn vss 2e-15", "C4 holdn vss 5e-15"))
    figures = run(capsys, top=heavier)
    assert figures["holdn_wiring_ff"] == pytest.approx(5.03)
    assert figures["hold_difference_ff"] == pytest.approx(1.99)


def test_route_through_its_own_nodes(capsys, tmp_path):
    folded = tmp_path / "folded.spice"
    folded.write_text((CASES / "top_extracted.spice").read_text().replace(
        "R3 trk trk_nq sky130_fd_pr__res_generic_m2 w=0.14 l=98",
        "R3 trk trk_nq_fold0 sky130_fd_pr__res_generic_m2 w=0.14 l=300\n"
        "R5 trk_nq_fold0 trk_nq sky130_fd_pr__res_generic_m2 w=0.14 l=92"))
    figures = run(capsys, top=folded)
    assert figures["trk_q_route_um"] == pytest.approx(427)
    assert figures["trk_i_route_um"] == pytest.approx(135)


def test_garbled_value_fails(capsys, tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text((CASES / "top_extracted.spice").read_text().replace("1.4e-16", "1.4e-1x"))
    with pytest.raises(SystemExit, match="can't read the value"):
        run(capsys, top=garbled)


def test_missing_leaf_extraction_fails(capsys):
    with pytest.raises((SystemExit, OSError)):
        run(capsys, leaf_a="none.spice")


def test_resistor_off_a_clock_route_fails(capsys, tmp_path):
    stray = tmp_path / "stray.spice"
    stray.write_text((CASES / "top_extracted.spice").read_text().replace("trk trk_ni", "vin trk_x"))
    with pytest.raises(SystemExit, match="on no clock route"):
        run(capsys, top=stray)
