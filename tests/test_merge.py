# ==============================================================================
# test_merge.py  fingers of the extracted sampler joined again
# ==============================================================================
import sys
from pathlib import Path

import pytest

from bidfront.measure import spice_number

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import merge                                                        # noqa: E402

CASES = Path(__file__).parent / "cases"


def merged_case():
    text, dropped, fingers, devices = merge.merge((CASES / "extracted_fingers.spice").read_text())
    return text, dropped, fingers, devices


def device_lines(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def test_fingers_of_one_device_join_in_either_orientation():
    text, dropped, fingers, devices = merged_case()
    assert (dropped, fingers, devices) == (1, 3, 2)
    first = device_lines(text)[0]
    assert first[1:6] == ["A", "G", "B", "VSS", "sg13_lv_nmos"]
    values = dict(word.split("=") for word in first[6:])
    assert spice_number(values["w"]) == pytest.approx(0.6e-6)
    assert values["ng"] == "2"
    # drain A carries 57f from X0 and 0.1p from X1, where A is the source
    assert spice_number(values["ad"]) == pytest.approx(157e-15)
    assert spice_number(values["as"]) == pytest.approx(157e-15)
    assert spice_number(values["pd"]) == pytest.approx(1.36e-6)
    assert spice_number(values["ps"]) == pytest.approx(2.4e-6)


def test_another_length_stays_apart_and_wiring_is_kept():
    text, *_ = merged_case()
    lengths = sorted(dict(word.split("=") for word in line[6:])["l"] for line in device_lines(text))
    assert lengths == ["0.13u", "0.2u"]
    assert "Cw0 A VSS 1.5e-15" in text
    assert "X4 A B cap_cmim" in text
    assert "VSS VSS cap_cmim" not in text
    assert text.index("XM0") < text.index(".ends")


def test_garbled_and_empty_netlists_fail():
    with pytest.raises(ValueError, match="unparsed"):
        merge.merge(".subckt pair A B G VSS\nX0 A G B VSS sg13_lv_nmos w=0.3u l=0.13u junk\n.ends\n")
    with pytest.raises(ValueError, match="no .subckt"):
        merge.merge("* nothing here\n")


@pytest.mark.parametrize("text, value", [("57f", 57e-15), ("1.24u", 1.24e-6), ("7.4e-15", 7.4e-15),
                                         ("2meg", 2e6), ("0.1p", 0.1e-12), ("3", 3.0)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


def test_garbled_spice_number_fails():
    with pytest.raises(ValueError):
        spice_number("eight")
