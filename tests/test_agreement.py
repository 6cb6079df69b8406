# ==============================================================================
# test_agreement.py  forced points, their sources and the model curve
# ==============================================================================
import re
import shutil

import numpy as np
import pytest

from bidfront import agreement
from bidfront.agreement import AgreementError
from bidfront.measure import MeasureError

PARAMETERS = "tests/cases/calibration_typical.params"


# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------

def test_segments_reach_the_redundancy_and_stop_at_full_scale():
    assert agreement.segment(0) == pytest.approx((-0.5, -0.25))
    assert agreement.segment(3) == pytest.approx((-0.125, 0.125))
    assert agreement.segment(6) == pytest.approx((0.25, 0.5))


def test_every_ideal_residue_lies_within_the_reference():
    for code, value in agreement.points():
        residue = 4 * value - (code - 3) * 0.5
        assert abs(residue) <= 0.5 + 1e-12
    assert len(agreement.points()) == 7 * agreement.PER_CODE


def pwl_pairs(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name))
    pairs = re.findall(r"([-\d.]+)n ([-\d.e]+)", line)
    return [(float(time), float(value)) for time, value in pairs]


def test_codes_change_after_the_rise_and_inputs_after_the_phi2e_fall():
    schedule = [(1, -0.2), (5, 0.3)]
    text = agreement.sources(schedule)
    held = pwl_pairs(text, "vheld")
    assert held[0] == (0.0, -0.2)
    first_move = next(time for time, value in held if value == 0.3)
    assert first_move == pytest.approx(10 + 100 * (agreement.WARM + 1) + 5.1)
    bit2 = pwl_pairs(text, "vfc2")
    code_move = next(time for time, value in bit2 if value == 1)
    assert code_move == pytest.approx(10 + 100 * (agreement.WARM + 1) + 0.4)
    assert pwl_pairs(text, "vfc0")[0] == (0.0, 1)


# ------------------------------------------------------------------------------
# Differences
# ------------------------------------------------------------------------------

def test_rms_difference_has_a_known_answer():
    assert agreement.difference_rms([0.1, 0.2, 0.3], [0.1, 0.2, 0.3]) == 0
    assert agreement.difference_rms([0.0, 0.0], [0.003, -0.004]) == pytest.approx(np.sqrt(12.5e-6))


def test_curves_of_unequal_length_fail():
    with pytest.raises(MeasureError):
        agreement.difference_rms([0.1, 0.2], [0.1])
    with pytest.raises(MeasureError):
        agreement.difference_rms([], [])


# ------------------------------------------------------------------------------
# Model curve
# ------------------------------------------------------------------------------

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs iverilog")
def test_model_curve_follows_four_times_the_input(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    schedule = [(3, -0.1), (3, 0.1), (0, -0.4), (6, 0.4)]
    parameters = agreement.model.ROOT / PARAMETERS
    curve = agreement.model_curve(schedule, parameters)
    ideal = np.array([4 * value - (code - 3) * 0.5 for code, value in schedule])
    assert curve == pytest.approx(ideal, abs=0.02)
    assert curve[1] - curve[0] == pytest.approx(0.8, rel=0.02)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs iverilog")
def test_model_curve_without_parameters_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(AgreementError):
        agreement.model_curve([(3, 0.0)], tmp_path / "missing.params")
