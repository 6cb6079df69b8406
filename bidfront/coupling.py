# ==============================================================================
# coupling.py  flash plate couplings read from the extracted sampler
# ==============================================================================
import argparse
import re
import sys
from collections import defaultdict

from bidfront.measure import spice_number

PLATE       = re.compile(r"(TP|TN|HP|HN)([1-6])")
TOP_PLATES  = [f"T{side}{k}" for side in "PN" for k in range(1, 7)]
LOADED      = ["FINP", "FINN"] + TOP_PLATES


class CouplingError(ValueError):
    """A netlist that holds no capacitor, a garbled one or misses a plate net."""


# ==============================================================================
# Netlist
# ==============================================================================

def value(text):
    try:
        farads = spice_number(text)
    except ValueError:
        raise CouplingError(f"unreadable capacitance {text!r}") from None
    if not farads > 0:
        raise CouplingError(f"capacitance {text!r} is not positive")
    return farads


def capacitors(text):
    """Wiring capacitance between each pair of nets, in fF, parallel ones summed."""
    pairs = defaultdict(float)
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise CouplingError(f"capacitor line with too few fields: {line.strip()!r}")
        a, b = sorted(words[1:3])
        if a != b:
            pairs[(a, b)] += value(words[3]) * 1e15
    if not pairs:
        raise CouplingError("the netlist holds no capacitor")
    return dict(pairs)


# ==============================================================================
# Couplings
# ==============================================================================

def comparator(net):
    match = PLATE.fullmatch(net)
    return (match.group(1), int(match.group(2))) if match else None


def between_comparators(pairs):
    """Couplings between plate nets of two different comparators, largest first."""
    rows = []
    for (a, b), farads in pairs.items():
        first, second = comparator(a), comparator(b)
        if first and second and first[1] != second[1]:
            rows.append((a, b, farads))
    return sorted(rows, key=lambda row: -row[2])


def across_inputs(pairs):
    """Each flash bus against the top plates of the other side, largest first."""
    rows = []
    for (a, b), farads in pairs.items():
        for bus, plate in ((a, b), (b, a)):
            found = comparator(plate)
            if found and found[0] == {"FINP": "TN", "FINN": "TP"}.get(bus):
                rows.append((bus, plate, farads))
    return sorted(rows, key=lambda row: -row[2])


def worst(rows, kinds):
    """Largest row from a net of the given kinds to another comparator's top plate."""
    chosen = ("", "", 0.0)
    for a, b, farads in rows:
        first, second = comparator(a)[0], comparator(b)[0]
        reaches = (first in kinds and second in ("TP", "TN")) or (second in kinds and first in ("TP", "TN"))
        if reaches and farads > chosen[2]:
            chosen = (a, b, farads)
    return chosen


def totals(pairs, nets):
    """Total wiring capacitance on each net, in fF."""
    found = {net: 0.0 for net in nets}
    for (a, b), farads in pairs.items():
        for net in (a, b):
            if net in found:
                found[net] += farads
    missing = [net for net, farads in found.items() if farads == 0.0]
    if missing:
        raise CouplingError(f"no capacitance on {', '.join(missing)}")
    return found


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bidfront.coupling")
    parser.add_argument("netlist", help="extracted sampler, build/extracted/sampler.spice")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.netlist) as handle:
            pairs = capacitors(handle.read())
        loads = totals(pairs, LOADED)
    except (OSError, CouplingError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1

    # couplings between comparators, then across the inputs
    crossing = between_comparators(pairs)
    for a, b, farads in crossing + across_inputs(pairs):
        print(f"{a:<6}{b:<6}{farads:8.3f} fF")

    # plate loads and the P and N balance
    for net in LOADED:
        print(f"{net:<6}{loads[net]:8.2f} fF total")
    balance = [loads[f"TN{k}"] - loads[f"TP{k}"] for k in range(1, 7)]
    drive, plate = worst(crossing, ("HP", "HN")), worst(crossing, ("TP", "TN"))
    print(f"worst_drive_ff = {drive[2]:.3f}  ({drive[0]} to {drive[1]})")
    print(f"worst_plate_ff = {plate[2]:.3f}  ({plate[0]} to {plate[1]})")
    print(f"plate_imbalance_ff = {max(balance, key=abs):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
