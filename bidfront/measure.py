# ==============================================================================
# measure.py  residue sampling, decoding, SNDR, PSRR and settling figures
# ==============================================================================
import numpy as np

VR          = 0.5                                       # VREFP - VREFN, V
LSB_10      = 1.0 / 1024                                # 10-bit LSB at the input, V
THRESHOLDS  = np.array([-0.3125, -0.1875, -0.0625, 0.0625, 0.1875, 0.3125])


class MeasureError(ValueError):
    """An input that is missing, too short or inconsistent."""


def _array(values, name, least=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < least:
        raise MeasureError(f"{name}: need at least {least} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: not finite")
    return array


# ==============================================================================
# Edges and samples
# ==============================================================================

def crossings(time, signal, level, edge):
    """Times where signal crosses level, edge 'rise' or 'fall', interpolated."""
    time = _array(time, "time", 2)
    signal = _array(signal, "signal", 2)
    if time.size != signal.size:
        raise MeasureError("time and signal differ in length")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    above = signal > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    y0, y1 = signal[index], signal[index + 1]
    return t0 + (level - y0) * (t1 - t0) / (y1 - y0)


def sample(time, signal, at):
    """Signal interpolated at the given times, all inside the record."""
    time = _array(time, "time", 2)
    signal = _array(signal, "signal", 2)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError("sample time outside the record")
    return np.interp(at, time, signal)


# ==============================================================================
# Sine fits
# ==============================================================================

def fit_sine(values, cycles, drift=False):
    """Least-squares sine of known frequency, cycles per record, with DC and drift."""
    values = _array(values, "values", 4)
    n = np.arange(values.size)
    phase = 2 * np.pi * cycles * n / values.size
    columns = [np.ones(values.size), np.cos(phase), np.sin(phase)]
    if drift:
        columns.append(n / values.size)
    basis = np.column_stack(columns)
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise MeasureError("sine fit is singular: too few points for the frequency")
    weights, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ weights
    return {
        "amplitude": float(np.hypot(weights[1], weights[2])),
        "dc":        float(weights[0]),
        "drift":     float(weights[3]) if drift else 0.0,
        "residual":  residual,
    }


def sndr_db(values, cycles):
    """SNDR of a coherent record against its best-fit sine."""
    fit = fit_sine(values, cycles)
    noise = float(np.mean(fit["residual"] ** 2))
    if noise <= 1e-24 * fit["amplitude"] ** 2:
        raise MeasureError("record has no noise or distortion at all")
    return 10 * np.log10(fit["amplitude"] ** 2 / 2 / noise)


def psrr_fit(values, cycles, ripple_amplitude, gain):
    """Input-referred supply rejection and the residue's drift over the record."""
    if ripple_amplitude <= 0 or gain <= 0:
        raise MeasureError("ripple amplitude and gain must be positive")
    fit = fit_sine(values, cycles, drift=True)
    referred = fit["amplitude"] / gain
    if referred <= 0:
        raise MeasureError("no ripple found in the residue")
    return 20 * np.log10(ripple_amplitude / referred), fit["drift"]


def psrr_db(values, cycles, ripple_amplitude, gain):
    """Input-referred supply rejection from the residue samples."""
    return psrr_fit(values, cycles, ripple_amplitude, gain)[0]


# ==============================================================================
# Codes, step weights and decoding
# ==============================================================================

def forced_schedule():
    """Held threshold index and forced code of each of the 24 weight cycles."""
    schedule = []
    for j in range(1, 7):
        schedule += [(j, j - 1), (j, j - 1), (j, j), (j, j)]
    return schedule


def step_weights(residues, tolerance=1e-4):
    """Six step weights from 24 forced residues, two cycles a code."""
    residues = _array(residues, "forced residues", 24)[:24]
    weights, worst = [], 0.0
    for j in range(6):
        low = residues[4 * j: 4 * j + 2]
        high = residues[4 * j + 2: 4 * j + 4]
        worst = max(worst, abs(low[0] - low[1]), abs(high[0] - high[1]))
        weights.append(low.mean() - high.mean())
    if worst > tolerance:
        raise MeasureError(f"two cycles of one forced code differ by {worst * 1e3:.3f} mV")
    return np.array(weights), worst


def thermometer_code(bits):
    """Number of ones in each row of a thermometer code (bubbles count)."""
    bits = np.asarray(bits)
    if bits.ndim != 2 or bits.shape[1] != 6:
        raise MeasureError("thermometer code needs six bits a sample")
    return bits.astype(int).sum(axis=1)


def backend(residues, bits=8, full_scale=2 * VR):
    """Ideal back end: residues quantized to bits over full_scale, clipped."""
    residues = _array(residues, "residues")
    step = full_scale / 2 ** bits
    codes = np.clip(np.floor(residues / step), -2 ** (bits - 1), 2 ** (bits - 1) - 1)
    return (codes + 0.5) * step


def decode(residues, codes, weights, gain=4.0):
    """Stage input from residue, flash code (0 to 6) and step weights."""
    residues = _array(residues, "residues")
    codes = np.asarray(codes, dtype=int)
    weights = _array(weights, "weights", 6)
    if codes.shape != residues.shape:
        raise MeasureError("codes and residues differ in length")
    if codes.min() < 0 or codes.max() > 6:
        raise MeasureError("flash code outside 0 to 6")
    cumulative = np.concatenate([[0.0], np.cumsum(weights)])
    return (residues + cumulative[codes] - cumulative[3]) / gain


def line_error(values, reference):
    """Largest deviation of values from their best straight line against reference."""
    values = _array(values, "values", 3)
    reference = _array(reference, "reference", 3)
    if values.size != reference.size:
        raise MeasureError("values and reference differ in length")
    slope, offset = np.polyfit(reference, values, 1)
    return float(np.max(np.abs(values - (slope * reference + offset))))


# ==============================================================================
# Settling, aperture and offsets
# ==============================================================================

def settle_check(values, tolerance):
    """True and the largest step when successive values agree within tolerance."""
    values = _array(values, "values", 2)
    step = float(np.max(np.abs(np.diff(values))))
    return step <= tolerance, step


def first_settled(values, final, tolerance):
    """Index from which every value stays within tolerance of final, or None."""
    values = _array(values, "values", 1)
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if outside.size == 0:
        return 0
    last = int(outside[-1]) + 1
    return last if last < values.size else None


def settle_remainder(values):
    """Distance of the last of three equally spaced readings from where they settle.

    Three points of one decaying exponential give its end value (Aitken's
    extrapolation). Readings that do not decay toward one value, because they
    ring or still speed up, return their whole motion instead.
    """
    values = _array(values, "readings", 3)
    if values.size != 3:
        raise MeasureError(f"readings: need 3 values, got {values.size}")
    early = values[1] - values[0]
    late = values[2] - values[1]
    if early * late > 0 and abs(late) < abs(early):
        return float(abs(late * late / (early - late)))
    return float(abs(early) + abs(late))


def largest_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = _array(values, "values", 1)
    return float(values[np.argmax(np.abs(values))])


def linear_map(inputs, readings):
    """Slope and offset that turn readings back into inputs."""
    inputs = _array(inputs, "inputs", 2)
    readings = _array(readings, "readings", 2)
    if inputs.size != readings.size:
        raise MeasureError("inputs and readings differ in length")
    if np.ptp(readings) == 0:
        raise MeasureError("readings do not move with the input")
    slope, offset = np.polyfit(readings, inputs, 1)
    return slope, offset


def aperture_peak(mdac, flash):
    """Peak MDAC-minus-flash sample difference, with its sign."""
    mdac = _array(mdac, "mdac samples")
    flash = _array(flash, "flash samples")
    if mdac.size != flash.size:
        raise MeasureError("mdac and flash samples differ in length")
    return largest_magnitude(mdac - flash)


# ==============================================================================
# Netlist values
# ==============================================================================

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    """A SPICE value such as 7.4e-15, 57f or 1.5u, as a float; ValueError if garbled."""
    text = text.strip().lower()
    for suffix in sorted(SCALE, key=len, reverse=True):
        if text.endswith(suffix) and len(text) > len(suffix):
            return float(text[:-len(suffix)]) * SCALE[suffix]
    return float(text)
