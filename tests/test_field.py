# ==============================================================================
# test_field.py  trip shifts and path delays on made-up plate readings
# ==============================================================================
import numpy as np
import pytest

from bidfront import field
from bidfront.field import COLUMNS, FieldError
from bidfront.measure import THRESHOLDS

SLOPE  = 13.7e6
SHARES = {"tmp": 1.12, "tmn": 1.09}
MDAC   = (0.35e-9, 40e-12, 1.3e-9)      # tau0 s, tau1 s/V, tau2 s/V^2
FLASH  = (0.47e-9, -30e-12, 0.9e-9)
RAMPS  = [(3, 0.0049), (4, -0.1962), (5, 0.2031)]


def tau(delays, v):
    return delays[0] + delays[1] * v + delays[2] * v * v


def row(cycle, source, early, tracked, mdac, flash, gains, trips, offset):
    """One cycle: residue at code 3, MDAC plates and comparator plates.

    The bottom plates still track the input when they are read, and each
    floating top plate has followed them since the MDAC froze its sample.
    """
    top_p = 0.68 + (tracked - mdac) / (2 * SHARES["tmp"])
    top_n = 0.68 - (tracked - mdac) / (2 * SHARES["tmn"])
    bottom_p = 0.6 + (tracked + offset) / 2
    bottom_n = 0.6 - (tracked + offset) / 2
    residue = 3.99 * (mdac + offset)
    return ([cycle, 60.65 + 100 * cycle, source, early, residue, bottom_p, top_p, bottom_n, top_n]
            + list(gains * (flash - trips)))


def readings(shifts=np.zeros(6), mdac=MDAC, flash=FLASH, gains=None, offset=0.0, ramps=RAMPS):
    """Six cycles of a field whose lines and delays are known."""
    gains = np.full(6, 0.55) if gains is None else np.asarray(gains)
    trips = THRESHOLDS + np.asarray(shifts)
    rows = [row(cycle, value, value, value, value, value, gains, trips, offset)
            for cycle, value in enumerate([-0.1, -0.1, 0.1])]
    rows[0][4] += 0.008
    for cycle, source in ramps:
        sampled_mdac = source - SLOPE * tau(mdac, source)
        sampled_flash = source - SLOPE * tau(flash, source)
        rows.append(row(cycle, source, source - SLOPE * 1e-9, source + SLOPE * 1e-9,
                        sampled_mdac, sampled_flash, gains, trips, offset))
    return np.array(rows)


def write(path, values, header=COLUMNS):
    lines = [",".join(header)] + [",".join(f"{v:.12g}" for v in line) for line in values]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_shifts_come_back(tmp_path):
    shifts = [-0.004, 0.001, 0.0, 0.002, -0.003, 0.006]
    write(tmp_path / "field.csv", readings(shifts))
    figures = field.read(tmp_path, SHARES)
    for k, shift in enumerate(shifts, 1):
        assert figures[f"shift{k}"] == pytest.approx(shift, abs=1e-6)


def test_known_quadratic_delays_come_back(tmp_path):
    write(tmp_path / "field.csv", readings())
    figures = field.read(tmp_path, SHARES)
    for path, delays in (("mdac", MDAC), ("flash", FLASH)):
        for order, value in enumerate(delays):
            assert figures[f"delay_{path}{order}"] == pytest.approx(value, rel=1e-3)
    assert figures["delay_mdac_high"] == pytest.approx(tau(MDAC, 0.2031), rel=1e-4)
    assert figures["delay_mdac_low"] == pytest.approx(tau(MDAC, -0.1962), rel=1e-4)
    assert figures["delay_mdac_residue"] == pytest.approx(tau(MDAC, 0.0049), rel=1e-4)


def test_swapped_delay_signs_come_back_swapped(tmp_path):
    mdac = (MDAC[0], -MDAC[1], -MDAC[2])
    write(tmp_path / "field.csv", readings(mdac=mdac, flash=MDAC))
    figures = field.read(tmp_path, SHARES)
    assert figures["delay_mdac1"] == pytest.approx(-40e-12, rel=1e-3)
    assert figures["delay_mdac2"] == pytest.approx(-1.3e-9, rel=1e-3)
    assert figures["delay_flash1"] == pytest.approx(40e-12, rel=1e-3)
    assert figures["delay_flash2"] == pytest.approx(1.3e-9, rel=1e-3)
    assert figures["delay_mdac_low"] > figures["delay_mdac_high"]
    assert figures["delay_flash_low"] < figures["delay_flash_high"]


def test_mdac_offset_keeps_its_sign(tmp_path):
    write(tmp_path / "field.csv", readings(offset=0.002))
    figures = field.read(tmp_path, SHARES)
    assert figures["offset"] == pytest.approx(0.002, abs=1e-7)
    assert figures["delay_mdac0"] == pytest.approx(MDAC[0], rel=1e-3)


def test_outer_ramps_are_read_from_the_held_charge_not_the_residue(tmp_path):
    values = readings()
    values[4:, 4] = [-0.55, 0.55]
    write(tmp_path / "field.csv", values)
    figures = field.read(tmp_path, SHARES)
    assert figures["delay_mdac2"] == pytest.approx(MDAC[2], rel=1e-3)


def test_held_charge_needs_the_plate_shares(tmp_path):
    write(tmp_path / "field.csv", readings())
    figures = field.read(tmp_path, {"tmp": 1.0, "tmn": 1.0})
    assert figures["delay_mdac0"] != pytest.approx(MDAC[0], rel=0.1)
    with pytest.raises(FieldError):
        field.read(tmp_path, {"tmp": 1.12})
    with pytest.raises(FieldError):
        field.read(tmp_path, {"tmp": 0.5, "tmn": 1.1})


def test_inverted_plate_lines_give_the_same_trips(tmp_path):
    shifts = [0.002, -0.001, 0.003, -0.002, 0.001, -0.004]
    write(tmp_path / "field.csv", readings(shifts, gains=np.full(6, -0.6)))
    figures = field.read(tmp_path, SHARES)
    assert [figures[f"shift{k}"] for k in range(1, 7)] == pytest.approx(shifts, abs=1e-6)
    assert figures["delay_flash2"] == pytest.approx(FLASH[2], rel=1e-3)


def test_fit_through_three_points():
    inputs = [-0.2, 0.01, 0.19]
    delays = [tau(MDAC, v) for v in inputs]
    assert field.quadratic(inputs, delays) == pytest.approx(MDAC, rel=1e-9)
    with pytest.raises(FieldError):
        field.quadratic([0.0, 0.01, 0.2], delays)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def test_missing_result_fails(tmp_path):
    with pytest.raises(FieldError):
        field.read(tmp_path, SHARES)


def test_garbled_or_short_results_fail(tmp_path):
    values = readings()
    write(tmp_path / "field.csv", values[:5])
    with pytest.raises(FieldError):
        field.read(tmp_path, SHARES)
    write(tmp_path / "field.csv", values, header=COLUMNS[:-1] + ["flash7_v"])
    with pytest.raises(FieldError):
        field.read(tmp_path, SHARES)
    text = (tmp_path / "field.csv").read_text().splitlines()
    (tmp_path / "field.csv").write_text("\n".join([",".join(COLUMNS)] + text[1:3]
                                                  + ["2,1,2,3,x,5,6,7,8,9,10,11,12,13,14"]))
    with pytest.raises(FieldError):
        field.read(tmp_path, SHARES)
    values[5, 6] = np.nan
    write(tmp_path / "field.csv", values)
    with pytest.raises(FieldError):
        field.read(tmp_path, SHARES)


def test_held_input_in_a_ramp_cycle_fails(tmp_path):
    values = readings()
    values[4, 3] = values[4, 2]
    write(tmp_path / "field.csv", values)
    with pytest.raises(FieldError):
        field.read(tmp_path, SHARES)


def test_ramp_cycles_out_of_order_fail(tmp_path):
    write(tmp_path / "field.csv", readings(ramps=[(3, 0.0049), (4, 0.2031), (5, -0.1962)]))
    with pytest.raises(FieldError, match="crosses"):
        field.read(tmp_path, SHARES)
