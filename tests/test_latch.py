# ==============================================================================
# test_latch.py  input pair resizing of the latch sizing sweep
# ==============================================================================
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

import latch                                                        # noqa: E402

CASES = Path(__file__).parent / "cases"


def size_of(text, device):
    line = re.search(rf"^{device}\s.*$", text, flags=re.M).group(0)
    return dict(re.findall(r"(w|l|ng)=(\S+)", line))


def test_pair_goes_into_fingers_of_two_microns_with_half_width_dummies():
    text = latch.latch_netlist(16.0, 0.26)
    assert size_of(text, "xm1") == {"w": "16.0u", "l": "0.26u", "ng": "8"}
    assert size_of(text, "xm2") == {"w": "16.0u", "l": "0.26u", "ng": "8"}
    assert size_of(text, "xm35") == {"w": "8.0u", "l": "0.13u", "ng": "1"}
    assert size_of(text, "xm36") == {"w": "8.0u", "l": "0.13u", "ng": "1"}


def test_narrow_pair_keeps_one_finger_and_other_devices_stay():
    text = latch.latch_netlist(2.0, 0.5)
    assert size_of(text, "xm1")["ng"] == "1"
    assert size_of(text, "xm3") == size_of(Path(latch.CELL).read_text(), "xm3")


def test_pelgrom_sigma_of_the_drawn_pair():
    # 3.82 mV from the threshold and 0.34 mV from the current factor at 2.08 um2
    assert latch.pelgrom_sigma(8.0, 0.26) == pytest.approx(3.84e-3, abs=0.01e-3)
    assert latch.pelgrom_sigma(16.0, 0.26) == pytest.approx(3.84e-3 / 2 ** 0.5, abs=0.01e-3)


def test_cell_without_dummies_is_refused(monkeypatch):
    monkeypatch.setattr(latch, "CELL", str(CASES / "comparator_no_dummy.spice"))
    with pytest.raises(SystemExit, match="xm35"):
        latch.latch_netlist(8.0, 0.26)
