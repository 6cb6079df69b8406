# ==============================================================================
# test_track.py  time constants of the sampling paths
# ==============================================================================
from collections import defaultdict
from pathlib import Path

import pytest

from bidfront import track
from bidfront.coupling import capacitors

CASES = Path(__file__).parent / "cases"


def case_paths(density=1.5e-15):
    text = track.sampler_text((CASES / "track_cells.spice").read_text())
    wiring = defaultdict(float)
    for (a, b), farads in capacitors(text).items():
        wiring[a] += farads
        wiring[b] += farads
    ohms = track.resistances((CASES / "track_run.log").read_text())
    return track.paths(ohms, track.mim_pairs(text, density), wiring, "p")


def test_mdac_path_is_rs_and_rtop_times_its_capacitance():
    mdac, _ = case_paths()
    # four 10 um units of 151.6 fF, four 400 ohm quarters and a 50 ohm top switch
    assert mdac["rs"] == pytest.approx(100.0)
    assert mdac["cs"] == pytest.approx(606.4)
    assert mdac["design"] * 1e-3 == pytest.approx(90.96)
    assert mdac["loaded"] * 1e-3 == pytest.approx(100 * 616.4e-3 + 50 * 626.4e-3)


def test_flash_path_takes_each_branch_with_its_own_plate():
    _, flash = case_paths()
    assert flash["cs"] == pytest.approx(6 * 24.64)
    assert flash["design"] * 1e-3 == pytest.approx(55.44)
    # the loaded worst branch is TP1, which carries 5 fF of wiring
    assert flash["loaded"] * 1e-3 == pytest.approx(66.69)


def test_passive_corner_scales_the_mims(tmp_path):
    deck = f".lib {CASES / 'track_cornerCAP.lib'} cap_wcs\n"
    assert track.area_density(deck) == pytest.approx(1.65e-15)
    mdac, _ = case_paths(track.area_density(deck))
    assert mdac["cs"] == pytest.approx(4 * (165.0 + 1.6))


def test_missing_side_and_garbled_figures_fail(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "track_run.log").read_text())
    (tmp_path / "run.sp").write_text(f".lib {CASES / 'track_cornerCAP.lib'} cap_typ\n")
    (tmp_path / "cells.spice").write_text((CASES / "track_cells.spice").read_text())
    assert track.main([str(tmp_path)]) == 1
    with pytest.raises(track.TrackError, match="unreadable"):
        track.resistances("ron_bp1 = nan_x\n")
    with pytest.raises(track.TrackError, match="no positive"):
        track.resistances("ron_bp1 = -3\n")
    with pytest.raises(track.TrackError, match="no cornerCAP"):
        track.area_density(".lib models.lib mos_tt\n")
