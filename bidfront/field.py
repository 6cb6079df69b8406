# ==============================================================================
# field.py  trip shifts and path delays from the model field deck
# ==============================================================================
import csv
import math
from pathlib import Path

import numpy as np

from bidfront.measure import THRESHOLDS

RESULT    = "field.csv"
HELD      = (-0.1, 0.1)          # inputs of cycles 1 and 2, V
CYCLES    = 6                    # warm-up, two held levels, three ramps
MIN_SLOPE = 1e6                  # least input slope of a ramp cycle, V/s
COLUMNS   = (["cycle", "sample_ns", "source_v", "early_v", "mdac_v",
              "bottomp_v", "topp_v", "bottomn_v", "topn_v"]
             + [f"flash{k}_v" for k in range(1, 7)])

# Ramp cycles: name, nominal crossing and the two comparators nearest it
RAMPS = {3: ("middle", 0.0,  (3, 4)),
         4: ("low",    -0.2, (1, 2)),
         5: ("high",   0.2,  (5, 6))}
CROSSING_TOLERANCE = 0.05        # sampled input against the nominal crossing, V


class FieldError(ValueError):
    """A field reading that is missing, garbled or cannot be solved."""


# ==============================================================================
# Reading
# ==============================================================================

def rows(path):
    """Readings of the six cycles, one row each."""
    path = Path(path)
    if not path.is_file():
        raise FieldError(f"{path} is missing")
    with path.open() as handle:
        lines = [line for line in csv.reader(handle) if line]
    if not lines or lines[0] != COLUMNS:
        raise FieldError(f"{path} has no header of the field deck")
    try:
        values = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise FieldError(f"{path} is garbled") from None
    if values.shape != (CYCLES, len(COLUMNS)):
        raise FieldError(f"{path} holds {len(lines) - 1} cycles, the deck writes {CYCLES}")
    if not np.all(np.isfinite(values)):
        raise FieldError(f"{path} holds a value that is not a number")
    return values


def column(values, name):
    return values[:, COLUMNS.index(name)]


# ==============================================================================
# Solving
# ==============================================================================

def held_charges(values, shares):
    """Charge-equivalent MDAC sample of each cycle, differential, V.

    The top plates float from the PHI1E fall while the bottom plates still
    track, so bottom minus (Ctotal / Csignal) times top is what the MDAC
    froze. shares holds Ctotal / Csignal of TMP and TMN.
    """
    try:
        share_p, share_n = float(shares["tmp"]), float(shares["tmn"])
    except (KeyError, TypeError, ValueError):
        raise FieldError("no plate shares of TMP and TMN") from None
    if not (1.0 <= share_p < 2.0 and 1.0 <= share_n < 2.0):
        raise FieldError(f"plate shares {share_p:.4g} and {share_n:.4g} are not a charge share")
    positive = column(values, "bottomp_v") - share_p * column(values, "topp_v")
    negative = column(values, "bottomn_v") - share_n * column(values, "topn_v")
    return positive - negative


def line(readings):
    """Gain and offset of a reading that is a straight line in the held input."""
    low, high = readings[1], readings[2]
    gain = (high - low) / (HELD[1] - HELD[0])
    if np.any(np.abs(gain) < 1e-3):
        raise FieldError("a plate difference does not follow the input")
    return gain, low - gain * HELD[0]


def quadratic(inputs, delays):
    """tau0, tau1 and tau2 of tau0 + tau1 v + tau2 v^2 through three readings."""
    inputs = np.asarray(inputs, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if inputs.size != 3 or delays.size != 3:
        raise FieldError("a delay fit needs three readings")
    if np.min(np.abs(np.diff(np.sort(inputs)))) < 0.05:
        raise FieldError("two ramp cycles were sampled at the same input")
    tau2, tau1, tau0 = np.linalg.solve(np.vander(inputs, 3), delays)
    return float(tau0), float(tau1), float(tau2)


def solve(values, shares):
    """Trip shift of each comparator, the offset and each path's delay, V and s.

    Each plate difference, the held charge and the residue are straight
    lines in the held input. A comparator trips where its line crosses zero,
    the residue's zero is the input that leaves no residue at code 3, and a
    ramp cycle's reading, mapped back through the same line, is the value
    that the path sampled. The first cycle only warms the stage up.
    """
    plates = values[:, COLUMNS.index("flash1_v"):]
    gains, offsets = line(plates)
    trips = -offsets / gains
    figures = {f"shift{k}": float(trips[k - 1] - THRESHOLDS[k - 1]) for k in range(1, 7)}

    residue_gain, residue_offset = line(column(values, "mdac_v"))
    figures["offset"] = float(residue_offset / residue_gain)

    charges = held_charges(values, shares)
    held_gain, held_offset = line(charges)
    sources = column(values, "source_v")
    earlies = column(values, "early_v")
    inputs, mdac, flash = [], [], []
    for cycle, (name, crossing, nearest) in RAMPS.items():
        source = sources[cycle]
        slope = (source - earlies[cycle]) / 1e-9
        if not slope > MIN_SLOPE:
            raise FieldError(f"the input does not ramp in cycle {cycle}")
        if abs(source - crossing) > CROSSING_TOLERANCE:
            raise FieldError(f"cycle {cycle} sampled {source:.4g} V, "
                             f"its ramp crosses {crossing:+.1f} V")
        held = (charges[cycle] - held_offset) / held_gain
        sampled = (plates[cycle] - offsets) / gains
        inputs.append(source)
        mdac.append((source - held) / slope)
        flash.append((source - np.mean([sampled[k - 1] for k in nearest])) / slope)
        figures[f"delay_mdac_{name}"] = float(mdac[-1])
        figures[f"delay_flash_{name}"] = float(flash[-1])

        # The residue of the middle ramp, read as before, is printed beside
        # the held charge's delay as a check of the charge reading.
        if name == "middle":
            residue = (column(values, "mdac_v")[cycle] - residue_offset) / residue_gain
            figures["delay_mdac_residue"] = float((source - residue) / slope)

    for path, delays in (("mdac", mdac), ("flash", flash)):
        for order, tau in enumerate(quadratic(inputs, delays)):
            figures[f"delay_{path}{order}"] = tau
    return figures


def read(directory, shares):
    """Field parameters of a run folder in which the deck has run."""
    figures = solve(rows(Path(directory) / RESULT), shares)
    if not all(math.isfinite(value) for value in figures.values()):
        raise FieldError("a field parameter is not a number")
    return figures
