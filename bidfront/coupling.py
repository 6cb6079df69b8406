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

# matched nets of the two halves, P first
MATCHED     = ([("INP", "INN"), ("gate_smp", "gate_smn"), ("gate_sfp", "gate_sfn"),
                ("gate_tp", "gate_tn"), ("FINP", "FINN"), ("TMP", "TMN")]
               + [(f"BP{k}", f"BN{k}") for k in range(1, 5)]
               + [(f"TP{k}", f"TN{k}") for k in range(1, 7)]
               + [(f"HP{k}", f"HN{k}") for k in range(1, 7)])
BOOSTS      = [("xboost_smp_", "xboost_smn_"), ("xboost_sfp_", "xboost_sfn_"),
               ("xboost_tp_", "xboost_tn_")]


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
# P and N halves
# ==============================================================================

def mirror(net):
    """The net in the same place of the other half, the net itself when shared."""
    for p, n in MATCHED:
        if net == p:
            return n
        if net == n:
            return p
    for p, n in BOOSTS:
        if net.startswith(p):
            return n + net[len(p):]
        if net.startswith(n):
            return p + net[len(n):]
    return net


def neighbours(pairs, net):
    found = {}
    for (a, b), farads in pairs.items():
        if net in (a, b):
            found[b if a == net else a] = farads
    return found


def pair_table(pairs, matched=MATCHED):
    """Each neighbour of a matched pair against its mirror, largest difference first.

    A row holds the P net, the N net, the P net's neighbour, the N net's
    mirrored neighbour, the coupling to P, the coupling to N, and N minus P.
    """
    rows = []
    for p, n in matched:
        p_side, n_side = neighbours(pairs, p), neighbours(pairs, n)
        if not p_side or not n_side:
            missing = ", ".join(net for net, side in ((p, p_side), (n, n_side)) if not side)
            raise CouplingError(f"no capacitance on {missing}")
        seen = set()
        block = []
        for neighbour in sorted(set(p_side) | {mirror(x) for x in n_side}):
            if neighbour in seen or neighbour == n:
                continue
            seen.add(neighbour)
            c_p, c_n = p_side.get(neighbour, 0.0), n_side.get(mirror(neighbour), 0.0)
            block.append((p, n, neighbour, mirror(neighbour), c_p, c_n, c_n - c_p))
        if p in n_side:
            block.append((p, n, n, p, n_side[p], n_side[p], 0.0))
        rows += sorted(block, key=lambda row: -abs(row[6]))
    return rows


def print_pairs(rows, floor):
    print(f"{'P net':<10}{'N net':<10}{'P neighbour':<22}{'N neighbour':<22}"
          f"{'to P fF':>9}{'to N fF':>9}{'N-P fF':>9}")
    totals = defaultdict(lambda: [0.0, 0.0, 0.0])
    for p, n, x, y, c_p, c_n, diff in rows:
        total = totals[(p, n)]
        total[0] += c_p
        total[1] += c_n
        total[2] = max(total[2], abs(diff))
        if max(c_p, c_n) >= floor:
            print(f"{p:<10}{n:<10}{x:<22}{y:<22}{c_p:9.3f}{c_n:9.3f}{diff:+9.3f}")
    for (p, n), (c_p, c_n, largest) in totals.items():
        print(f"pair {p}/{n}: total {c_p:.2f} / {c_n:.2f} fF, largest difference {largest:.3f} fF")
    worst = max(totals.items(), key=lambda item: item[1][2])
    print(f"worst_pair_difference_ff = {worst[1][2]:.3f}  ({worst[0][0]}/{worst[0][1]})")


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bidfront.coupling")
    parser.add_argument("netlist", help="extracted sampler, build/extracted/sampler.spice")
    parser.add_argument("--pairs", action="store_true",
                        help="P and N couplings of every matched net pair")
    parser.add_argument("--floor", type=float, default=0.05,
                        help="smallest coupling printed by --pairs, fF")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.netlist) as handle:
            pairs = capacitors(handle.read())
        if arguments.pairs:
            rows = pair_table(pairs)
        else:
            loads = totals(pairs, LOADED)
    except (OSError, CouplingError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    if arguments.pairs:
        print_pairs(rows, arguments.floor)
        return 0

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
