# ==============================================================================
# track.py  time constants of the MDAC and flash sampling paths
# ==============================================================================
import argparse
import os
import re
import sys
from collections import defaultdict

from bidfront.bench import emit
from bidfront.coupling import CouplingError, capacitors
from bidfront.measure import spice_number

FIGURE    = re.compile(r"^\s*(ron_[a-z0-9]+)\s*=\s*(\S+)")
CAP_LIB   = re.compile(r"^\.lib\s+(\S*cornerCAP\.lib)\s+(\S+)", re.IGNORECASE | re.MULTILINE)
PERIMETER = 40e-18                                  # F/um of cmim_core edge, from the kit's model
UNITS     = 4
GROUPS    = 6


class TrackError(ValueError):
    """A missing or garbled figure, netlist, capacitor or corner."""


# ==============================================================================
# Inputs
# ==============================================================================

def resistances(log):
    """Switch drops over the test current printed by the track deck, in ohms."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)[4:]] = float(match.group(2))
            except ValueError:
                raise TrackError(f"unreadable figure {line.strip()!r}") from None
    bad = [name for name, ohms in found.items() if not ohms > 0]
    if bad:
        raise TrackError(f"no positive resistance for {', '.join(bad)}")
    return found


def sampler_text(netlist):
    match = re.search(r"^\.subckt\s+sampler\s.*?^\.ends", netlist, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise TrackError("the netlist holds no sampler subcircuit")
    return match.group(0)


def area_density(deck):
    """MIM area capacitance of the deck's passive corner, in F/um2, from the kit's corner file."""
    match = CAP_LIB.search(deck)
    if not match:
        raise TrackError("the deck names no cornerCAP.lib section")
    path, section = match.groups()
    with open(path) as handle:
        text = handle.read()
    body = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    value = re.search(r"cap_carea\s*=\s*([0-9.eE*+-]+)", body.group(1)) if body else None
    if not value or not re.fullmatch(r"[0-9.eE+-]+(\*[0-9.eE+-]+)*", value.group(1)):
        raise TrackError(f"no cap_carea in section {section} of {path}")
    product = 1.0
    for factor in value.group(1).split("*"):
        product *= float(factor)
    return product


def mim_pairs(text, density):
    """MIM capacitance between each pair of nets, in fF."""
    pairs = defaultdict(float)
    for line in text.splitlines():
        words = line.split()
        if len(words) < 4 or words[3] != "cap_cmim":
            continue
        values = dict(word.split("=", 1) for word in words[4:] if "=" in word)
        try:
            w, l = spice_number(values["w"]) * 1e6, spice_number(values["l"]) * 1e6
        except (KeyError, ValueError):
            raise TrackError(f"unreadable MIM {line.strip()!r}") from None
        a, b = sorted(words[1:3])
        if a != b:
            pairs[(a, b)] += (density * w * l + PERIMETER * 2 * (w + l)) * 1e15
    return pairs


def between(pairs, net, others):
    return sum(farads for (a, b), farads in pairs.items()
               if (a == net and others.fullmatch(b)) or (b == net and others.fullmatch(a)))


def on_net(pairs, net):
    return sum(farads for (a, b), farads in pairs.items() if net in (a, b))


# ==============================================================================
# Time constants
# ==============================================================================
# A switch in track carries the current of every capacitor whose far plate
# moves with the input. For a ramp, the bottom plates lag the source by
# RS times their whole load, and the open top plate adds Rtop times the whole
# capacitance on its node, so the sampled charge lags by
#   RS (CS + Cbottom) + Rtop (Cbranch + Ctop).
# The design form keeps the MIMs alone, RS CS + Rtop Cbranch, which is
# (RS + Rtop) CSM for the MDAC and (RS + Rtop / 6) CSF for the flash.

def paths(ohms, mims, wiring, side):
    s = side.upper()
    needed = [f"b{side}{k}" for k in range(1, UNITS + 1)] + [f"fin{side}", f"tm{side}"]
    needed += [f"t{side}{k}" for k in range(1, GROUPS + 1)]
    missing = [name for name in needed if name not in ohms]
    if missing:
        raise TrackError(f"no resistance for {', '.join(missing)}")

    # MDAC: four SM quarters in parallel, one top-plate switch
    bottoms = [f"B{s}{k}" for k in range(1, UNITS + 1)]
    top = f"TM{s}"
    rs = 1 / sum(1 / ohms[net.lower()] for net in bottoms)
    csm = sum(between(mims, top, re.compile(net)) for net in bottoms)
    c_bottom = csm + sum(wiring.get(net, 0.0) for net in bottoms)
    c_top = on_net(mims, top) + wiring.get(top, 0.0)
    rtop = ohms[top.lower()]
    mdac = {"rs": rs, "rtop": rtop, "cs": csm, "design": rs * csm + rtop * csm,
            "loaded": rs * c_bottom + rtop * c_top}

    # flash: one SF switch on the bus, a top-plate switch for each group
    bus = f"FIN{s}"
    plates = [f"T{s}{k}" for k in range(1, GROUPS + 1)]
    csf = sum(between(mims, bus, re.compile(plate)) for plate in plates)
    rsf = ohms[bus.lower()]
    c_bus = csf + wiring.get(bus, 0.0)
    branches = []
    for plate in plates:
        cin = between(mims, bus, re.compile(plate))
        c_plate = on_net(mims, plate) + wiring.get(plate, 0.0)
        rt = ohms[plate.lower()]
        branches.append((rt, cin, rsf * csf + rt * cin, rsf * c_bus + rt * c_plate))
    if not csm > 0 or not csf > 0:
        raise TrackError(f"no sampling MIMs on the {side.upper()} side")
    worst = max(branches, key=lambda branch: branch[3])
    flash = {"rs": rsf, "rtop": sum(b[0] for b in branches) / GROUPS, "cs": csf,
             "design": max(b[2] for b in branches), "loaded": worst[3]}
    return mdac, flash


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bidfront.track")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder with run.log, run.sp and cells.spice")
    arguments = parser.parse_args(argv)
    try:
        with open(os.path.join(arguments.folder, "run.log")) as handle:
            ohms = resistances(handle.read())
        with open(os.path.join(arguments.folder, "run.sp")) as handle:
            density = area_density(handle.read())
        with open(os.path.join(arguments.folder, "cells.spice")) as handle:
            text = sampler_text(handle.read())
        mims = mim_pairs(text, density)
        wiring = defaultdict(float)
        for (a, b), farads in capacitors(text).items():
            wiring[a] += farads
            wiring[b] += farads
        found = {side: paths(ohms, mims, wiring, side) for side in "pn"}
    except (OSError, CouplingError, TrackError) as error:
        print(f"track: {error}", file=sys.stderr)
        return 1

    for side, (mdac, flash) in found.items():
        figures = {f"sm_{side}_ohm":             mdac["rs"],
                   f"sf_{side}_ohm":             flash["rs"],
                   f"top_mdac_{side}_ohm":       mdac["rtop"],
                   f"top_flash_{side}_ohm":      flash["rtop"],
                   f"csm_{side}_ff":             mdac["cs"],
                   f"csf_{side}_ff":             flash["cs"],
                   f"mdac_design_{side}_ps":     mdac["design"] * 1e-3,
                   f"flash_design_{side}_ps":    flash["design"] * 1e-3,
                   f"mdac_loaded_{side}_ps":     mdac["loaded"] * 1e-3,
                   f"flash_loaded_{side}_ps":    flash["loaded"] * 1e-3,
                   f"resistance_ratio_{side}":   flash["rs"] / mdac["rs"],
                   f"capacitance_ratio_{side}":  mdac["cs"] / flash["cs"]}
        for name, value in figures.items():
            emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
