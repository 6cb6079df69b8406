# ==============================================================================
# test_overstress.py  sampler device stress on made-up records
# ==============================================================================
import re
from pathlib import Path

import numpy as np
import pytest

from bidfront import overstress
from records import write_raw

CASES = Path(__file__).parent / "cases"
ROOT  = Path(__file__).parent.parent
CELL  = CASES / "overstress_cell.spice"
FLAT  = CASES / "overstress_flat.spice"
DECK  = CASES / "overstress_deck.sp"


def case_record(supply=1.08):
    """xdut.xfirst sees supply + 0.1 V from gate to source at 1 ns, nothing else comes close.

    That is 100 mV over the supply and a peak of 1.18 V at 1.08 V.

    The body sits 3 V away from every terminal, so a parser that reads it as a
    channel terminal gives a far larger figure.
    """
    time = np.array([0.0, 1e-9, 2e-9])
    level = np.full(3, 0.6)
    return {"time": time, "v(vdd)": np.full(3, supply), "v(in)": level,
            "v(out)": np.array([0.6, supply + 0.1, 0.6]), "v(xdut.xpart_mid)": level,
            "v(body)": np.full(3, 3.0)}


def run(raw, capsys, cell=CELL, deck=DECK):
    code = overstress.main(["--raw", str(raw), "--cell", str(cell), "--deck", str(deck), "--top", "outer"])
    out, err = capsys.readouterr()
    return code, out, err


def figure(out, name="stress_margin_mv"):
    return float(re.search(rf"^{name} = (\S+)$", out, re.M).group(1))


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_case_devices_and_nets():
    found, supply = overstress.sampler_devices(CELL, DECK, "outer")
    assert supply == "vdd"
    assert sorted(found) == [
        ("xdut.xfirst", "sg13_lv_nmos", "in", "out", "0"),
        ("xdut.xpart.xhigh", "sg13_lv_pmos", "xdut.xpart_mid", "vdd", "out"),
        ("xdut.xpart.xlow", "sg13_lv_nmos", "in", "out", "xdut.xpart_mid"),
    ]


def test_flattened_names_match_the_extraction():
    hierarchical, _ = overstress.sampler_devices(CELL, DECK, "outer")
    flat, supply = overstress.sampler_devices(FLAT, DECK, "outer")
    assert supply == "vdd"
    assert sorted(nets for _, *nets in flat) == sorted(nets for _, *nets in hierarchical)
    assert overstress.needed(flat, supply) == overstress.needed(hierarchical, supply)


def test_unknown_subcircuit_fails(tmp_path, capsys):
    write_raw(tmp_path / "bench.raw", case_record())
    code, _, err = run(tmp_path / "bench.raw", capsys, cell=CASES / "overstress_unknown.spice")
    assert code == 1 and "missing_cell" in err


def test_sampler_fully_saved_by_its_deck():
    """The deck saves every net of the schematic's devices under its flat extracted name."""
    found, supply = overstress.sampler_devices(ROOT / overstress.SCHEMATIC, ROOT / overstress.DECK)
    cells = overstress.subcircuits(ROOT / overstress.SCHEMATIC)
    boosts = [name for name, _, model in cells["sampler"][1] if model == "sampler_boost"]
    inner = [name for name, _, model in cells["sampler_boost"][1] if model in overstress.MOS]
    paths = {path for path, *_ in found}
    assert boosts and inner
    assert {f"xsample.{boost}.{name}" for boost in boosts for name in inner} <= paths
    nets = set(overstress.needed(found, supply)[1:])
    assert {f"v(xsample.{boost}_boost)" for boost in boosts} <= nets
    assert not [net for net in nets if net.count(".") > 1]
    deck = (ROOT / overstress.DECK).read_text()
    saved = set(re.findall(r"v\([^)]*\)", deck.split("\n.control\n")[1]))
    assert nets <= saved


def test_cell_read_from_the_run_folder(tmp_path, capsys, monkeypatch):
    write_raw(tmp_path / "bench.raw", case_record())
    (tmp_path / "cells.spice").write_text(FLAT.read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = overstress.main(["--deck", str(DECK), "--top", "outer"])
    out, _ = capsys.readouterr()
    assert code == 0 and figure(out) == pytest.approx(100.0, abs=0.5)
    assert "xdut.xm0 (d in, g out, s 0) |vgs|" in out


# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------

def test_known_answer(tmp_path, capsys):
    write_raw(tmp_path / "bench.raw", case_record())
    code, out, _ = run(tmp_path / "bench.raw", capsys)
    assert code == 0
    assert figure(out) == pytest.approx(100.0, abs=0.5)
    assert figure(out, "stress_peak_v") == pytest.approx(1.18, abs=0.005)
    assert "supply of 3 devices: xdut.xfirst (d in, g out, s 0) |vgs| 1.1800 V" in out
    assert "largest of 3 devices: xdut.xfirst (d in, g out, s 0) |vgs| 1.1800 V" in out
    assert "at 1.000 ns on a 1.0800 V supply" in out


@pytest.mark.parametrize("pair", ["gs", "gd", "ds"])
def test_each_terminal_pair(pair):
    levels = {"d": 0.65, "g": 0.65, "s": 0.65}
    levels.update({pair[0]: 1.3, pair[1]: 0.0})
    vectors = {"time": np.array([0.0]), "v(vdd)": np.array([1.2])}
    vectors.update({f"v({terminal})": np.array([level]) for terminal, level in levels.items()})
    over, peak = overstress.stress(vectors, [("a", "sg13_lv_nmos", "d", "g", "s")], "vdd")
    assert over.pair == peak.pair == f"|v{pair}|"
    assert over.value * 1e3 == pytest.approx(100.0, abs=0.5)
    assert peak.value == pytest.approx(1.3, abs=0.005)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two(order):
    time = np.array([0.0, 1e-9])
    found = [("a", "sg13_lv_nmos", "d1", "g1", "s1"), ("b", "sg13_lv_pmos", "d2", "g2", "s2")][::order]
    for big, small in (("1", "2"), ("2", "1")):
        vectors = {"time": time, "v(vdd)": np.full(2, 1.2)}
        vectors.update({f"v(s{big})": np.zeros(2), f"v(g{big})": np.array([0.0, 1.3]),
                        f"v(d{big})": np.zeros(2)})
        vectors.update({f"v(s{small})": np.zeros(2), f"v(g{small})": np.zeros(2),
                        f"v(d{small})": np.array([0.0, 1.23])})
        over, peak = overstress.stress(vectors, found, "vdd")
        assert over.path == peak.path == ("a" if big == "1" else "b")
        assert over.pair == peak.pair == "|vgs|"
        assert over.value * 1e3 == pytest.approx(100.0, abs=0.5)
        assert peak.value == pytest.approx(1.3, abs=0.005)


@pytest.mark.parametrize("order", [1, -1])
def test_peak_and_margin_pick_their_own_worst(order):
    """a sees 1.30 V on a 1.32 V supply, b 1.25 V once the supply has dropped to 1.08 V."""
    time = np.array([0.0, 1e-9])
    found = [("a", "sg13_lv_nmos", "d1", "g1", "s1"), ("b", "sg13_lv_nmos", "d2", "g2", "s2")][::order]
    vectors = {"time": time, "v(vdd)": np.array([1.32, 1.08]),
               "v(d1)": np.zeros(2), "v(g1)": np.array([1.30, 0.0]), "v(s1)": np.array([0.65, 0.0]),
               "v(d2)": np.array([0.0, 1.25]), "v(g2)": np.array([0.0, 0.625]), "v(s2)": np.zeros(2)}
    over, peak = overstress.stress(vectors, found, "vdd")
    assert (over.path, over.pair, over.time) == ("b", "|vds|", 1e-9)
    assert over.value * 1e3 == pytest.approx(170.0, abs=0.5)
    assert (peak.path, peak.pair, peak.time) == ("a", "|vgd|", 0.0)
    assert peak.value == pytest.approx(1.30, abs=0.005)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_raw_fails(tmp_path, capsys):
    code, out, err = run(tmp_path / "none.raw", capsys)
    assert code == 1 and "no such raw file" in err and " = " not in out


def test_garbled_raw_fails(capsys):
    code, out, err = run(CASES / "overstress_garbled_raw.txt", capsys)
    assert code == 1 and "garbled" in err and " = " not in out


def test_missing_node_fails(tmp_path, capsys):
    vectors = case_record()
    del vectors["v(xdut.xpart_mid)"]
    write_raw(tmp_path / "bench.raw", vectors)
    code, out, err = run(tmp_path / "bench.raw", capsys)
    assert code == 1 and "v(xdut.xpart_mid)" in err and " = " not in out


def test_missing_cell_netlist_fails(tmp_path, capsys, monkeypatch):
    write_raw(tmp_path / "bench.raw", case_record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = overstress.main(["--deck", str(DECK), "--top", "outer"])
    out, err = capsys.readouterr()
    assert code == 1 and "cells.spice: no such netlist" in err and " = " not in out


def test_garbled_cell_netlist_fails(tmp_path, capsys):
    (tmp_path / "cells.spice").write_text(".subckt outer IN OUT BODY VDD VSS\n"
                                          "XM0 IN OUT sg13_lv_nmos w=1u l=0.13u\n.ends outer\n")
    write_raw(tmp_path / "bench.raw", case_record())
    code, out, err = run(tmp_path / "bench.raw", capsys, cell=tmp_path / "cells.spice")
    assert code == 1 and "MOS with 2 terminals" in err and " = " not in out


def test_cell_without_the_sampler_fails(tmp_path, capsys):
    write_raw(tmp_path / "bench.raw", case_record())
    code, out, err = run(tmp_path / "bench.raw", capsys, cell=CASES / "overstress_deck.sp")
    assert code == 1 and "no subcircuit outer" in err and " = " not in out


def test_deck_without_the_cell_fails(tmp_path, capsys):
    (tmp_path / "deck.sp").write_text("* empty deck\nvdd vdd 0 1.2\n.end\n")
    write_raw(tmp_path / "bench.raw", case_record())
    code, _, err = run(tmp_path / "bench.raw", capsys, deck=tmp_path / "deck.sp")
    assert code == 1 and "0 instances" in err
