# ==============================================================================
# test_field.py  trip shifts and path delays on made-up plate readings
# ==============================================================================
import numpy as np
import pytest

from bidfront import field
from bidfront.field import COLUMNS, FieldError
from bidfront.measure import THRESHOLDS

SLOPE = 13.7e6


def readings(shifts, delay_mdac, delay_flash, gains=None, offset=0.0):
    """Three cycles of a field whose lines and delays are known."""
    gains = np.full(6, 0.55) if gains is None else np.asarray(gains)
    trips = THRESHOLDS + np.asarray(shifts)
    source = 0.0049
    early = source - SLOPE * 1e-9
    held = [-0.1, -0.1, 0.1]
    rows = []
    for cycle, value in enumerate(held):
        rows.append([cycle, 60.65 + 100 * cycle, value, value, 3.99 * (value + offset)]
                    + list(gains * (value - trips)))
    rows[0][4] += 0.008
    mdac = source - SLOPE * delay_mdac
    flash = source - SLOPE * delay_flash
    rows.append([3, 360.65, source, early, 3.99 * (mdac + offset)] + list(gains * (flash - trips)))
    return np.array(rows)


def write(path, values, header=COLUMNS):
    lines = [",".join(header)] + [",".join(f"{v:.9g}" for v in row) for row in values]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_shifts_and_delays_come_back(tmp_path):
    shifts = [-0.004, 0.001, 0.0, 0.002, -0.003, 0.006]
    write(tmp_path / "field.csv", readings(shifts, 0.35e-9, 0.47e-9))
    figures = field.read(tmp_path)
    for k, shift in enumerate(shifts, 1):
        assert figures[f"shift{k}"] == pytest.approx(shift, abs=1e-6)
    assert figures["delay_mdac"] == pytest.approx(0.35e-9, rel=1e-3)
    assert figures["delay_flash"] == pytest.approx(0.47e-9, rel=1e-3)


def test_mdac_offset_keeps_its_sign(tmp_path):
    write(tmp_path / "field.csv", readings(np.zeros(6), 0.35e-9, 0.47e-9, offset=0.002))
    figures = field.read(tmp_path)
    assert figures["offset"] == pytest.approx(0.002, abs=1e-7)
    assert figures["delay_mdac"] == pytest.approx(0.35e-9, rel=1e-3)


def test_a_late_flash_path_is_not_read_as_early(tmp_path):
    write(tmp_path / "field.csv", readings(np.zeros(6), 0.47e-9, 0.35e-9))
    figures = field.read(tmp_path)
    assert figures["delay_flash"] < figures["delay_mdac"]


def test_inverted_plate_lines_give_the_same_trips(tmp_path):
    shifts = [0.002, -0.001, 0.003, -0.002, 0.001, -0.004]
    write(tmp_path / "field.csv", readings(shifts, 0.3e-9, 0.3e-9, gains=np.full(6, -0.6)))
    figures = field.read(tmp_path)
    assert [figures[f"shift{k}"] for k in range(1, 7)] == pytest.approx(shifts, abs=1e-6)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def test_missing_result_fails(tmp_path):
    with pytest.raises(FieldError):
        field.read(tmp_path)


def test_garbled_or_short_results_fail(tmp_path):
    values = readings(np.zeros(6), 0.3e-9, 0.3e-9)
    write(tmp_path / "field.csv", values[:3])
    with pytest.raises(FieldError):
        field.read(tmp_path)
    write(tmp_path / "field.csv", values, header=COLUMNS[:-1] + ["flash7_v"])
    with pytest.raises(FieldError):
        field.read(tmp_path)
    (tmp_path / "field.csv").write_text(",".join(COLUMNS) + "\n0,1,2,3,x,5,6,7,8,9,10\n")
    with pytest.raises(FieldError):
        field.read(tmp_path)


def test_held_input_in_the_ramp_cycle_fails(tmp_path):
    values = readings(np.zeros(6), 0.3e-9, 0.3e-9)
    values[3, 3] = values[3, 2]
    write(tmp_path / "field.csv", values)
    with pytest.raises(FieldError):
        field.read(tmp_path)
