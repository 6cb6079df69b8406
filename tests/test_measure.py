# ==============================================================================
# test_measure.py  known answers for the bench measurement code
# ==============================================================================
import numpy as np
import pytest

from bidfront import measure
from bidfront.measure import MeasureError


def quantized_sine(points, cycles, dbfs, bits):
    n = np.arange(points)
    amplitude = 0.5 * 10 ** (dbfs / 20)
    wave = amplitude * np.sin(2 * np.pi * cycles * n / points + 0.3)
    step = 1.0 / 2 ** bits
    return (np.floor(wave / step) + 0.5) * step


# ------------------------------------------------------------------------------
# SNDR
# ------------------------------------------------------------------------------

def test_sndr_of_quantized_10_bit_sine():
    record = quantized_sine(4096, 1499, -1.0, 10)
    assert measure.sndr_db(record, 1499) == pytest.approx(61.0, abs=0.2)


def test_sndr_catches_one_bit_less():
    record = quantized_sine(4096, 1499, -1.0, 9)
    assert measure.sndr_db(record, 1499) == pytest.approx(55.0, abs=0.3)


def test_sndr_wrong_bin_fails_low():
    record = quantized_sine(4096, 1499, -1.0, 10)
    assert measure.sndr_db(record, 1498) < 0


def test_sndr_rejects_empty_and_garbled():
    with pytest.raises(MeasureError):
        measure.sndr_db([], 3)
    with pytest.raises(MeasureError):
        measure.sndr_db([0.1, np.nan, 0.2, 0.3, 0.1], 1)


def test_sndr_rejects_perfect_record():
    n = np.arange(64)
    with pytest.raises(MeasureError):
        measure.sndr_db(np.sin(2 * np.pi * 5 * n / 64), 5)


# ------------------------------------------------------------------------------
# Sine fit with drift, PSRR
# ------------------------------------------------------------------------------

def test_fit_sine_with_drift_and_dc():
    n = np.arange(20)
    values = 0.1 + 2e-4 * n / 20 + 5e-5 * np.sin(2 * np.pi * 2 * n / 20 + 1.0)
    fit = measure.fit_sine(values, 2, drift=True)
    assert fit["amplitude"] == pytest.approx(5e-5, rel=1e-6)
    assert fit["dc"] == pytest.approx(0.1, abs=1e-9)
    assert fit["drift"] == pytest.approx(2e-4, rel=1e-6)


def test_fit_without_drift_is_fooled_by_drift():
    n = np.arange(20)
    values = 1e-3 * n / 20 + 5e-5 * np.sin(2 * np.pi * 2 * n / 20)
    assert measure.fit_sine(values, 2)["amplitude"] > 1e-4


def test_psrr_known_answer_and_gain():
    n = np.arange(20)
    residue = 4 * 50e-6 * np.sin(2 * np.pi * 2 * n / 20)
    assert measure.psrr_db(residue, 2, 10e-3, 4.0) == pytest.approx(46.02, abs=0.01)
    assert measure.psrr_db(residue, 2, 10e-3, 2.0) == pytest.approx(40.0, abs=0.01)


def test_psrr_fit_over_one_period_gives_rejection_and_drift():
    n = np.arange(10)
    residue = 0.3 + 4 * 100e-6 * np.cos(2 * np.pi * n / 10 + 1.0) - 50e-6 * n / 10
    rejection, drift = measure.psrr_fit(residue, 1, 10e-3, 4.0)
    assert rejection == pytest.approx(40.0, abs=0.01)
    assert drift == pytest.approx(-50e-6, rel=1e-6)


def test_psrr_rejects_bad_arguments():
    with pytest.raises(MeasureError):
        measure.psrr_db(np.zeros(20), 2, 0.0, 4.0)
    with pytest.raises(MeasureError):
        measure.psrr_db([1.0, 2.0], 2, 1e-2, 4.0)


# ------------------------------------------------------------------------------
# Forced-code step weights and decoding
# ------------------------------------------------------------------------------

def forced_residues(weights, gain=4.0):
    residues = []
    cumulative = np.concatenate([[0.0], np.cumsum(weights)])
    for j, code in measure.forced_schedule():
        vin = measure.THRESHOLDS[j - 1]
        residues.append(gain * vin - (cumulative[code] - cumulative[3]))
    return np.array(residues)


def test_step_weights_recovered():
    true = np.array([0.49, 0.51, 0.5, 0.502, 0.498, 0.5])
    weights, worst = measure.step_weights(forced_residues(true))
    assert weights == pytest.approx(true, abs=1e-12)
    assert worst == 0.0


def test_step_weights_sign():
    residues = forced_residues(np.full(6, 0.5))
    weights, _ = measure.step_weights(residues)
    assert np.all(weights > 0.4)


def test_step_weights_fail_when_two_cycles_disagree():
    residues = forced_residues(np.full(6, 0.5))
    residues[9] += 2e-4
    with pytest.raises(MeasureError, match="differ"):
        measure.step_weights(residues)


def test_step_weights_need_24():
    with pytest.raises(MeasureError):
        measure.step_weights(np.zeros(23))


def test_decode_inverts_the_stage():
    weights = np.array([0.49, 0.51, 0.5, 0.502, 0.498, 0.5])
    cumulative = np.concatenate([[0.0], np.cumsum(weights)])
    vin = np.array([-0.4, -0.2, 0.0, 0.05, 0.3, 0.44])
    codes = np.array([0, 1, 3, 3, 5, 6])
    residues = 4 * vin - (cumulative[codes] - cumulative[3])
    assert measure.decode(residues, codes, weights) == pytest.approx(vin, abs=1e-12)


def test_decode_with_swapped_weights_is_wrong():
    weights = np.array([0.4, 0.6, 0.5, 0.5, 0.5, 0.5])
    cumulative = np.concatenate([[0.0], np.cumsum(weights)])
    codes = np.array([1])
    residues = 4 * np.array([-0.2]) - (cumulative[codes] - cumulative[3])
    assert measure.decode(residues, codes, weights[::-1])[0] != pytest.approx(-0.2, abs=1e-3)


def test_decode_rejects_bad_codes():
    with pytest.raises(MeasureError):
        measure.decode([0.1], [7], np.full(6, 0.5))
    with pytest.raises(MeasureError):
        measure.decode([0.1, 0.2], [3], np.full(6, 0.5))


def test_thermometer_code_counts_bubbles():
    bits = [[1, 1, 0, 1, 0, 0], [0, 0, 0, 0, 0, 0], [1, 1, 1, 1, 1, 1]]
    assert list(measure.thermometer_code(bits)) == [3, 0, 6]
    with pytest.raises(MeasureError):
        measure.thermometer_code([[1, 0, 1]])


def test_backend_quantizes_and_clips():
    step = 1.0 / 256
    assert measure.backend([0.0])[0] == pytest.approx(step / 2)
    assert measure.backend([-1e-6])[0] == pytest.approx(-step / 2)
    assert measure.backend([0.9])[0] == pytest.approx(0.5 - step / 2)
    assert measure.backend([-0.9])[0] == pytest.approx(-0.5 + step / 2)


def test_line_error_finds_the_bent_point():
    reference = np.linspace(-1, 1, 11)
    values = 2 * reference + 0.1
    values[3] += 0.01
    assert measure.line_error(values, reference) == pytest.approx(0.01, rel=0.15)
    with pytest.raises(MeasureError):
        measure.line_error(values[:5], reference)


# ------------------------------------------------------------------------------
# Edges, settling, offsets and aperture
# ------------------------------------------------------------------------------

def test_crossings_tell_rise_from_fall():
    time = np.linspace(0, 4, 401)
    clock = (np.sin(2 * np.pi * time / 2) > 0).astype(float)
    rises = measure.crossings(time, clock, 0.5, "rise")
    falls = measure.crossings(time, clock, 0.5, "fall")
    assert rises == pytest.approx([0.005, 2.005], abs=0.006)
    assert falls == pytest.approx([1.005, 3.005], abs=0.006)
    with pytest.raises(MeasureError):
        measure.crossings(time, clock, 0.5, "both")


def test_sample_interpolates_and_refuses_outside():
    time = np.array([0.0, 1.0, 2.0])
    signal = np.array([0.0, 2.0, 4.0])
    assert measure.sample(time, signal, [0.5, 1.5]) == pytest.approx([1.0, 3.0])
    with pytest.raises(MeasureError):
        measure.sample(time, signal, [2.5])


def test_settle_check_passes_and_fails():
    ok, step = measure.settle_check([0.1, 0.10002, 0.10001], 1e-4)
    assert ok and step == pytest.approx(2e-5)
    ok, step = measure.settle_check([0.1, 0.1003, 0.1003], 1e-4)
    assert not ok and step == pytest.approx(3e-4)


def test_settle_remainder_of_an_exponential():
    tau, spacing, remainder = 40e-12, 50e-12, 0.3e-3
    readings = [remainder * np.exp(spacing * k / tau) for k in (2, 1, 0)]
    assert measure.settle_remainder(readings) == pytest.approx(remainder)
    assert measure.settle_remainder([0.6 - r for r in readings]) == pytest.approx(remainder)
    assert measure.settle_remainder([0.6 + 2 * r for r in readings]) == pytest.approx(2 * remainder)


def test_settle_remainder_of_motion_that_does_not_decay():
    assert measure.settle_remainder([0.0, 1.0, 3.0]) == pytest.approx(3.0)
    assert measure.settle_remainder([0.0, 1.0, 0.5]) == pytest.approx(1.5)
    assert measure.settle_remainder([0.2, 0.2, 0.2]) == 0.0
    with pytest.raises(measure.MeasureError):
        measure.settle_remainder([0.1, 0.2])
    with pytest.raises(measure.MeasureError):
        measure.settle_remainder([0.1, 0.2, 0.3, 0.4])
    with pytest.raises(measure.MeasureError):
        measure.settle_remainder([0.1, float("nan"), 0.3])


def test_first_settled_index():
    values = np.array([1.0, 0.5, 0.2, 0.1005, 0.1001, 0.1])
    assert measure.first_settled(values, 0.1, 1e-3) == 3
    assert measure.first_settled(values[:3], 0.1, 1e-3) is None


def test_largest_magnitude_in_both_orders():
    assert measure.largest_magnitude([3.0, -7.0, 5.0]) == -7.0
    assert measure.largest_magnitude([-7.0, 3.0, 5.0][::-1]) == -7.0
    assert measure.largest_magnitude([2.0, 9.0]) == 9.0
    assert measure.largest_magnitude([9.0, 2.0]) == 9.0


def test_linear_map_recovers_gain_and_sign():
    inputs = np.array([-0.2, 0.0, 0.3])
    slope, offset = measure.linear_map(inputs, -0.5 * inputs + 0.01)
    assert slope == pytest.approx(-2.0)
    assert offset == pytest.approx(0.02)
    with pytest.raises(MeasureError):
        measure.linear_map(inputs, np.ones(3))


def test_aperture_peak_keeps_sign():
    assert measure.aperture_peak([0.1, 0.2], [0.1, 0.19]) == pytest.approx(0.01)
    assert measure.aperture_peak([0.1, 0.2], [0.12, 0.2]) == pytest.approx(-0.02)
    with pytest.raises(MeasureError):
        measure.aperture_peak([0.1], [0.1, 0.2])
