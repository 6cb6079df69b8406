# ==============================================================================
# test_trunks.py  resistor networks of the top-plate gate nets
# ==============================================================================
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import trunks                                                       # noqa: E402

CASES = Path(__file__).parent / "cases"
SHEET = {"metal2": 0.088, "metal3": 0.088, "metal4": 0.088, "via1": 9.0, "via2": 9.0, "via3": 9.0,
         "pc": 15.0}


def test_straight_line_has_its_squares_and_half_its_capacitance():
    boxes = {"metal3": [(-0.15, -0.1, 100.15, 0.1)], "metal4": []}
    network = trunks.Network(boxes, [], (0.0, 0.0), {"xtmp": (100.0, 0.0, 5.0)}, SHEET)
    ohms, delay = network.solve(100e-15)["xtmp"]
    # 500 squares at 88 mOhm/sq and the 5 ohm contact stack
    assert ohms == pytest.approx(49.0, rel=1e-6)
    # a distributed line reaches its far end in R C / 2
    assert delay == pytest.approx(44.0 * 100e-15 / 2, rel=0.01)


def two_branches():
    boxes = {"metal3": [(-0.15, -0.1, 80.15, 0.1), (49.85, 39.9, 100.15, 40.1)],
             "metal4": [(49.8, -0.15, 50.2, 40.15)]}
    vias = [(50.0, 0.0), (50.0, 40.0), (10.0, 40.0)]
    taps = {"xtmp": (80.0, 0.0, 5.0), "xtp1": (100.0, 40.0, 5.0)}
    return trunks.Network(boxes, vias, (0.0, 0.0), taps, SHEET)


def test_far_branch_adds_both_vias_and_its_own_run():
    found = two_branches().solve(100e-15)
    # 250 squares, a via, 100 squares of the wide line, a via, 250 squares
    assert found["xtp1"][0] == pytest.approx(0.088 * 600 + 2 * 9.0 + 5.0, rel=1e-6)
    assert found["xtmp"][0] == pytest.approx(0.088 * 400 + 5.0, rel=1e-6)
    latest, skew = trunks.skew(found, "gate_tp")
    assert latest == "xtp1"
    assert skew > 0


def test_line_without_a_via_to_the_root_fails():
    boxes = {"metal3": [(-0.15, -0.1, 80.15, 0.1), (49.85, 39.9, 100.15, 40.1)], "metal4": []}
    taps = {"xtmp": (80.0, 0.0, 5.0), "xtp1": (100.0, 40.0, 5.0)}
    network = trunks.Network(boxes, [], (0.0, 0.0), taps, SHEET)
    with pytest.raises(trunks.TrunkError, match="not connected"):
        network.solve(100e-15)


def test_switch_is_named_by_its_plate_drop_and_root_found_in_its_bootstrap():
    top = gdstk.Cell("top")
    boost = gdstk.Cell(trunks.BOOTSTRAP)
    boost.add(gdstk.rectangle((0, 0), (10, 10)))
    top.add(gdstk.Reference(boost, (-20, -5)))
    for x, y in ((30.0, 0.0), (30.3, -5.0), (60.0, 0.0), (59.7, -5.0)):
        top.add(gdstk.rectangle((x - 0.095, y - 0.095), (x + 0.095, y + 0.095), layer=29))
    lines = [("metal3", "gate_tp", (-12.0, -0.1, 60.15, 0.1)),
             ("metal3", "TMP", (29.0, -5.1, 31.0, -4.9)),
             ("metal3", "TP4", (59.0, -5.1, 61.0, -4.9))]
    boxes, vias, root, taps = trunks.gate_net(top, lines, "gate_tp", SHEET)
    assert root == (-12.0, 0.0)
    assert sorted(taps) == ["xtmp", "xtp4"]
    assert taps["xtp4"][2] == pytest.approx(9.0 + 9.0 + 15.0)


def test_missing_net_fails():
    with pytest.raises(trunks.TrunkError, match="gate_tn has no drawn line"):
        trunks.gate_net(None, [("metal3", "gate_tp", (0, 0, 1, 0.2))], "gate_tn", SHEET)
    arguments = ["--netlist", str(CASES / "trunks_no_gate_tn.spice"),
                 "--tech", str(CASES / "trunks_extract.tech")]
    assert trunks.main(arguments) == 1


def test_kit_values_by_corner_and_a_missing_one_fails():
    kit = trunks.kit_values((CASES / "trunks_extract.tech").read_text())
    assert kit["typical"]["metal3"] == pytest.approx(0.088)
    assert kit["high"]["metal4"] == pytest.approx(0.103)
    assert kit["high"]["via3"] == pytest.approx(20.0)
    with pytest.raises(trunks.TrunkError, match="no typical value for metal2"):
        trunks.kit_values("variants (),(lvs)\n resist (allm3)/metal3 88\n")


def test_rc_extraction_resistance_from_the_bootstrap_driver():
    found = trunks.extracted((CASES / "trunks_rc.spice").read_text(), "gate_tp")
    assert found == {"xtmp": pytest.approx(60.0), "xtp1": pytest.approx(90.0)}
    with pytest.raises(trunks.TrunkError, match="no resistor network of gate_tn"):
        trunks.extracted((CASES / "trunks_rc.spice").read_text(), "gate_tn")
