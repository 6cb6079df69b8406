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
DECK  = CASES / "overstress_deck.sp"


def case_record(supply=1.08):
    """xdut.xfirst sees supply + 0.1 V from gate to source at 1 ns, nothing else comes close.

    The body sits 3 V away from every terminal, so a parser that reads it as a
    channel terminal gives a far larger figure.
    """
    time = np.array([0.0, 1e-9, 2e-9])
    level = np.full(3, 0.6)
    return {"time": time, "v(vdd)": np.full(3, supply), "v(in)": level,
            "v(out)": np.array([0.6, supply + 0.1, 0.6]), "v(xdut.xpart.mid)": level,
            "v(body)": np.full(3, 3.0)}


def run(raw, capsys, cell=CELL, deck=DECK):
    code = overstress.main(["--raw", str(raw), "--cell", str(cell), "--deck", str(deck), "--top", "outer"])
    out, err = capsys.readouterr()
    return code, out, err


def figure(out):
    return float(re.search(r"^stress_margin_mv = (\S+)$", out, re.M).group(1))


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_case_devices_and_nets():
    found, supply = overstress.sampler_devices(CELL, DECK, "outer")
    assert supply == "vdd"
    assert sorted(found) == [
        ("xdut.xfirst", "sg13_lv_nmos", "in", "out", "0"),
        ("xdut.xpart.xhigh", "sg13_lv_pmos", "xdut.xpart.mid", "vdd", "out"),
        ("xdut.xpart.xlow", "sg13_lv_nmos", "in", "out", "xdut.xpart.mid"),
    ]


def test_unknown_subcircuit_fails(tmp_path, capsys):
    write_raw(tmp_path / "bench.raw", case_record())
    code, _, err = run(tmp_path / "bench.raw", capsys, cell=CASES / "overstress_unknown.spice")
    assert code == 1 and "missing_cell" in err


def test_sampler_fully_saved_by_its_deck():
    found, supply = overstress.sampler_devices(ROOT / overstress.CELL, ROOT / overstress.DECK)
    cells = overstress.subcircuits(ROOT / overstress.CELL)
    boosts = [name for name, _, model in cells["sampler"][1] if model == "sampler_boost"]
    inner = [name for name, _, model in cells["sampler_boost"][1] if model in overstress.MOS]
    paths = {path for path, *_ in found}
    assert boosts and inner
    assert {f"xsample.{boost}.{name}" for boost in boosts for name in inner} <= paths
    deck = (ROOT / overstress.DECK).read_text()
    saved = set(re.findall(r"v\([^)]*\)", deck.split("\n.control\n")[1]))
    assert set(overstress.needed(found, supply)[1:]) <= saved


# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------

def test_known_answer(tmp_path, capsys):
    write_raw(tmp_path / "bench.raw", case_record())
    code, out, _ = run(tmp_path / "bench.raw", capsys)
    assert code == 0
    assert figure(out) == pytest.approx(100.0, abs=0.5)
    assert "xdut.xfirst |vgs|" in out
    assert "at 1.000 ns on a 1.0800 V supply" in out


@pytest.mark.parametrize("pair", ["gs", "gd", "ds"])
def test_each_terminal_pair(pair):
    levels = {"d": 0.65, "g": 0.65, "s": 0.65}
    levels.update({pair[0]: 1.3, pair[1]: 0.0})
    vectors = {"time": np.array([0.0]), "v(vdd)": np.array([1.2])}
    vectors.update({f"v({terminal})": np.array([level]) for terminal, level in levels.items()})
    margin, _, name, *_ = overstress.stress(vectors, [("a", "sg13_lv_nmos", "d", "g", "s")], "vdd")
    assert name == f"|v{pair}|"
    assert margin * 1e3 == pytest.approx(100.0, abs=0.5)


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
        margin, path, pair, *_ = overstress.stress(vectors, found, "vdd")
        assert path == ("a" if big == "1" else "b")
        assert pair == "|vgs|"
        assert margin * 1e3 == pytest.approx(100.0, abs=0.5)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_raw_fails(tmp_path, capsys):
    code, out, err = run(tmp_path / "none.raw", capsys)
    assert code == 1 and "no such raw file" in err and "stress_margin_mv" not in out


def test_garbled_raw_fails(capsys):
    code, out, err = run(CASES / "overstress_garbled_raw.txt", capsys)
    assert code == 1 and "garbled" in err and "stress_margin_mv" not in out


def test_missing_node_fails(tmp_path, capsys):
    vectors = case_record()
    del vectors["v(xdut.xpart.mid)"]
    write_raw(tmp_path / "bench.raw", vectors)
    code, out, err = run(tmp_path / "bench.raw", capsys)
    assert code == 1 and "v(xdut.xpart.mid)" in err and "stress_margin_mv" not in out


def test_deck_without_the_cell_fails(tmp_path, capsys):
    (tmp_path / "deck.sp").write_text("* empty deck\nvdd vdd 0 1.2\n.end\n")
    write_raw(tmp_path / "bench.raw", case_record())
    code, _, err = run(tmp_path / "bench.raw", capsys, deck=tmp_path / "deck.sp")
    assert code == 1 and "0 instances" in err
