# ==============================================================================
# test_coupling.py  flash plate couplings on made-up netlists
# ==============================================================================
import re
from pathlib import Path

import pytest

from bidfront import coupling
from bidfront.coupling import CouplingError

FIELD = Path(__file__).parent / "cases" / "coupling_field.spice"
PAIRS = Path(__file__).parent / "cases" / "coupling_pairs.spice"


def figure(out, name):
    return float(re.search(rf"^{name} = (\S+)", out, re.M).group(1))


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_parallel_capacitors_add_in_femtofarads():
    pairs = coupling.capacitors("Cw0 TP4 TN1 1e-15\nCw1 TN1 TP4 0.5f\nCw2 TN1 TN1 9e-15\n")
    assert pairs == {("TN1", "TP4"): pytest.approx(1.5)}


def test_garbled_and_empty_netlists_fail():
    with pytest.raises(CouplingError):
        coupling.capacitors("Cw0 TP1 TN4 one\n")
    with pytest.raises(CouplingError):
        coupling.capacitors("Cw0 TP1 TN4\n")
    with pytest.raises(CouplingError):
        coupling.capacitors("Cw0 TP1 TN4 -1e-15\n")
    with pytest.raises(CouplingError):
        coupling.capacitors("* no capacitor\nX0 TP1 FINP cap_cmim l=1.24u w=1.24u\n")


# ------------------------------------------------------------------------------
# Couplings
# ------------------------------------------------------------------------------

def test_only_different_comparators_and_opposite_sides_count():
    pairs = coupling.capacitors("C0 HP1 TP1 2e-15\nC1 HP1 TN4 3e-16\nC2 FINP TP1 1e-15\n"
                                "C3 FINP TN2 2e-16\nC4 FINN TP3 4e-17\nC5 TN1 VSS 9e-15\n")
    assert coupling.between_comparators(pairs) == [("HP1", "TN4", pytest.approx(0.3))]
    assert coupling.across_inputs(pairs) == [("FINP", "TN2", pytest.approx(0.2)),
                                             ("FINN", "TP3", pytest.approx(0.04))]


@pytest.mark.parametrize("first, second", [("3e-16", "5e-16"), ("5e-16", "3e-16")])
def test_worst_drive_coupling_in_both_orders(first, second):
    pairs = coupling.capacitors(f"C0 HP1 TN4 {first}\nC1 HN2 TP5 {second}\nC2 TN1 TP4 9e-16\n")
    rows = coupling.between_comparators(pairs)
    expected = ("HN2", "TP5") if second == "5e-16" else ("HP1", "TN4")
    assert coupling.worst(rows, ("HP", "HN")) == (*expected, pytest.approx(0.5))
    assert coupling.worst(rows, ("TP", "TN")) == ("TN1", "TP4", pytest.approx(0.9))


def test_missing_plate_net_fails():
    pairs = coupling.capacitors("C0 TP1 VSS 2e-14\n")
    with pytest.raises(CouplingError):
        coupling.totals(pairs, ["TP1", "TN1"])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_field_figures(capsys):
    assert coupling.main([str(FIELD)]) == 0
    out = capsys.readouterr().out
    assert figure(out, "worst_drive_ff") == pytest.approx(0.5)
    assert figure(out, "worst_plate_ff") == pytest.approx(1.5)
    assert figure(out, "plate_imbalance_ff") == pytest.approx(-1.2)
    assert re.search(r"^FINP\s+131\.20 fF total$", out, re.M)
    assert re.search(r"^TP1\s+27\.70 fF total$", out, re.M)


def test_unloaded_plate_and_missing_file_fail(tmp_path, capsys):
    netlist = tmp_path / "short.spice"
    lines = FIELD.read_text().splitlines()
    netlist.write_text("\n".join(line for line in lines if not (line.startswith("C") and "TN6" in line)))
    assert coupling.main([str(netlist)]) == 1
    assert coupling.main([str(tmp_path / "absent.spice")]) == 1
    assert "no capacitance on TN6" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# P and N halves
# ------------------------------------------------------------------------------

def row(rows, p_net, neighbour):
    return [r for r in rows if r[0] == p_net and r[2] == neighbour][0]


def test_mirror_names():
    assert coupling.mirror("BN3") == "BP3"
    assert coupling.mirror("gate_tp") == "gate_tn"
    assert coupling.mirror("xboost_smp_boost") == "xboost_smn_boost"
    assert coupling.mirror("xboost_tn_control") == "xboost_tp_control"
    assert coupling.mirror("VDD") == "VDD"


def test_pair_rows_hold_known_couplings():
    rows = coupling.pair_table(coupling.capacitors(PAIRS.read_text()))
    assert row(rows, "INP", "BP1")[3:] == ("BN1", pytest.approx(3.0), pytest.approx(1.0),
                                           pytest.approx(-2.0))
    assert row(rows, "INP", "BN2")[4:] == (pytest.approx(0.4), 0.0, pytest.approx(-0.4))
    assert row(rows, "BP2", "INN")[4:] == (0.0, pytest.approx(0.4), pytest.approx(0.4))
    assert row(rows, "gate_smp", "VDD")[4:] == pytest.approx((5.0, 5.0, 0.0), abs=1e-9)
    assert row(rows, "gate_smp", "xboost_smp_boost")[3:] == (
        "xboost_smn_boost", pytest.approx(2.0), pytest.approx(2.5), pytest.approx(0.5))
    assert row(rows, "gate_tp", "VDD")[4:] == (0.0, pytest.approx(1.5), pytest.approx(1.5))


def test_swapped_pair_flips_the_difference():
    text = PAIRS.read_text().replace("INP BP1 3e-15", "INP BP1 1e-15").replace(
        "INN BN1 1e-15", "INN BN1 3e-15")
    rows = coupling.pair_table(coupling.capacitors(text))
    assert row(rows, "INP", "BP1")[4:] == (pytest.approx(1.0), pytest.approx(3.0),
                                           pytest.approx(2.0))


def test_pair_table_figures(capsys):
    assert coupling.main(["--pairs", str(PAIRS)]) == 0
    out = capsys.readouterr().out
    assert figure(out, "worst_pair_difference_ff") == pytest.approx(2.0)
    assert re.search(r"^pair INP/INN: total 23\.90 / 21\.50 fF", out, re.M)


def test_missing_and_garbled_pair_nets_fail(capsys, tmp_path):
    lines = PAIRS.read_text().splitlines()
    with pytest.raises(CouplingError, match="HN6"):
        coupling.pair_table(coupling.capacitors(
            "\n".join(line for line in lines if "HN6" not in line)))
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("\n".join(lines).replace("INP BP1 3e-15", "INP BP1 3ef-"))
    assert coupling.main(["--pairs", str(garbled)]) == 1
    assert "unreadable capacitance" in capsys.readouterr().err
