# ==============================================================================
# field.py  trip shifts and path delays from the model field deck
# ==============================================================================
import csv
import math
from pathlib import Path

import numpy as np

from bidfront.measure import THRESHOLDS

RESULT   = "field.csv"
HELD     = (-0.1, 0.1)           # inputs of cycles 1 and 2, V
CYCLES   = 4                     # warm-up, two held levels, the ramp
COLUMNS  = ["cycle", "sample_ns", "source_v", "early_v", "mdac_v"] + [f"flash{k}_v" for k in range(1, 7)]
NEAREST  = (2, 3)                # comparators 3 and 4 read the ramp near 0 V


class FieldError(ValueError):
    """A field reading that is missing, garbled or cannot be solved."""


# ==============================================================================
# Reading
# ==============================================================================

def rows(path):
    """Readings of the four cycles, one row each."""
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


# ==============================================================================
# Solving
# ==============================================================================

def solve(values):
    """Trip shift of each comparator, the offset and each path's delay, V and s.

    Each plate difference and the residue are straight lines in the held
    input. A comparator trips where its line crosses zero, the residue's
    zero is the input that leaves no residue at code 3, and the ramp cycle's
    reading, mapped back through the same line, is the value that the path
    sampled. The first cycle only warms the stage up.
    """
    plates = values[:, 4:]
    low, high = plates[1], plates[2]
    gains = (high - low) / (HELD[1] - HELD[0])
    if np.any(np.abs(gains) < 1e-3):
        raise FieldError("a plate difference does not follow the input")
    offsets = low - gains * HELD[0]
    trips = -offsets / gains
    sampled = (plates[3] - offsets) / gains

    source, early = values[3, 2], values[3, 3]
    slope = (source - early) / 1e-9
    if not slope > 1e6:
        raise FieldError("the input does not ramp in the last cycle")
    flash = float(np.mean(sampled[1:][list(NEAREST)]))
    figures = {f"shift{k}": float(trips[k] - THRESHOLDS[k - 1]) for k in range(1, 7)}
    figures["offset"] = float(offsets[0] / gains[0])
    figures["delay_mdac"] = float((source - sampled[0]) / slope)
    figures["delay_flash"] = float((source - flash) / slope)
    return figures


def read(directory):
    """Field parameters of a run folder in which the deck has run."""
    figures = solve(rows(Path(directory) / RESULT))
    if not all(math.isfinite(value) for value in figures.values()):
        raise FieldError("a field parameter is not a number")
    return figures
