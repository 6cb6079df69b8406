# ==============================================================================
# overstress.py  largest gate and channel voltages of the sampler devices
# ==============================================================================
import argparse
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from bidfront.rawfile import RawError, read

CELLS       = "cells.spice"
SCHEMATIC   = "cells/sampler.spice"
DECK        = "benches/overstress.sp"
TOP         = "sampler"
MOS         = ("sg13_lv_nmos", "sg13_lv_pmos")
PASSIVES    = ("cap_cmim", "rppd", "rsil", "rhigh")
KIT_CELLS   = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
GROUND      = ("0", "gnd")
PAIRS       = (("g", "s"), ("g", "d"), ("d", "s"))


class OverstressError(RuntimeError):
    """A netlist or record that cannot give the stress figures."""


class Stress(NamedTuple):
    """One worst case: its figure in volts, where it was and when."""
    value:  float
    path:   str
    nets:   tuple
    pair:   str
    volts:  float
    time:   float
    supply: float


# ==============================================================================
# Netlists
# ==============================================================================

def _lines(path):
    """Logical lines of a SPICE file, lower case, continuations joined, comments cut."""
    path = Path(path)
    if not path.is_file():
        raise OverstressError(f"{path}: no such netlist")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise OverstressError(f"{path}: continuation before any line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _instance(line):
    """Name, nets and model of an x or m line; parameters are dropped."""
    words = [word for word in line.split() if "=" not in word]
    if len(words) < 3:
        raise OverstressError(f"instance without nets: {line}")
    return words[0], words[1:-1], words[-1]


def subcircuits(path):
    """{name: (ports, [(instance, nets, model)])} of every .subckt in a file."""
    cells, current = {}, None
    for line in _lines(path):
        words = line.split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = cells[words[1]] = (ports, [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith(("x", "m")):
            current[1].append(_instance(line))
    return cells


def kit_cells():
    """Standard-cell subcircuits of the kit, from PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise OverstressError("PDK_ROOT is not set, so the kit's standard cells cannot be read")
    return subcircuits(Path(root) / KIT_CELLS)


def devices(cells, cell, nets, instance, path=(), kit=None):
    """Every MOS device under cell as (path, model, drain, gate, source) nets.

    nets maps the cell's ports to record nets. Inner nets are named as in the
    flat extraction, x1/n as x1_n, under the deck's instance, so the record
    holds them as instance.x1_n. Ground is returned as "0".
    """
    found = []
    for name, pins, model in cells[cell][1]:
        local = ["0" if net in GROUND else nets.get(net, instance + "." + "_".join(path + (net,)))
                 for net in pins]
        where = ".".join((instance,) + path + (name,))
        if model in MOS:
            if len(local) != 4:
                raise OverstressError(f"{where}: MOS with {len(local)} terminals")
            found.append((where, model, local[0], local[1], local[2]))
        elif model in PASSIVES:
            continue
        else:
            library = cells
            if model not in cells:
                if kit is None:
                    kit = kit_cells()
                if model not in kit:
                    raise OverstressError(f"{where}: unknown subcircuit {model}")
                library = kit
            inner_ports = library[model][0]
            if len(inner_ports) != len(local):
                raise OverstressError(f"{where}: {len(local)} nets on {len(inner_ports)} ports of {model}")
            found += devices(library, model, dict(zip(inner_ports, local)), instance, path + (name,), kit)
    return found


def deck_instance(deck, top):
    """Instance name and port nets of the one top-level instance of top in a deck."""
    hits, depth = [], 0
    for line in _lines(deck):
        depth += line.startswith(".subckt") - line.startswith(".ends")
        if depth == 0 and line.startswith("x"):
            name, nets, model = _instance(line)
            if model == top:
                hits.append((name, nets))
    if len(hits) != 1:
        raise OverstressError(f"{deck}: {len(hits)} instances of {top}, need one")
    return hits[0]


def sampler_devices(cell, deck=DECK, top=TOP):
    """Devices of the top cell as the deck instantiates it, and its supply net."""
    cells = subcircuits(cell)
    if top not in cells:
        raise OverstressError(f"{cell}: no subcircuit {top}")
    name, nets = deck_instance(deck, top)
    ports = cells[top][0]
    if len(nets) != len(ports):
        raise OverstressError(f"{deck}: {name} has {len(nets)} nets on {len(ports)} ports")
    mapping = dict(zip(ports, ["0" if net in GROUND else net for net in nets]))
    if "vdd" not in mapping:
        raise OverstressError(f"{cell}: {top} has no VDD port")
    return devices(cells, top, mapping, name), mapping["vdd"]


# ==============================================================================
# Stress
# ==============================================================================

def stress(vectors, found, supply):
    """Worst terminal voltage over the supply, and the largest one, as Stress.

    The whole record counts, because the deck starts from the operating
    point in hold, a state that the sampler reaches by itself.
    """
    time = vectors["time"]
    ground = np.zeros(time.size)

    def volts(net):
        return ground if net == "0" else vectors[f"v({net})"]

    vdd = volts(supply)
    over, peak = None, None
    for path, _, drain, gate, source in found:
        terminals = {"d": volts(drain), "g": volts(gate), "s": volts(source)}
        for first, second in PAIRS:
            across = np.abs(terminals[first] - terminals[second])
            pair = f"|v{first}{second}|"
            at = int(np.argmax(across - vdd))
            if over is None or across[at] - vdd[at] > over.value:
                over = Stress(float(across[at] - vdd[at]), path, (drain, gate, source), pair,
                              float(across[at]), float(time[at]), float(vdd[at]))
            at = int(np.argmax(across))
            if peak is None or across[at] > peak.value:
                peak = Stress(float(across[at]), path, (drain, gate, source), pair,
                              float(across[at]), float(time[at]), float(vdd[at]))
    if over is None:
        raise OverstressError("no MOS device found in the cell")
    return over, peak


def needed(found, supply):
    """Record vectors that the stress of these devices needs."""
    nets = {supply} | {net for _, _, *terminals in found for net in terminals}
    return ["time"] + sorted(f"v({net})" for net in nets if net != "0")


def describe(worst):
    drain, gate, source = worst.nets
    return (f"{worst.path} (d {drain}, g {gate}, s {source}) {worst.pair} {worst.volts:.4f} V "
            f"at {worst.time * 1e9:.3f} ns on a {worst.supply:.4f} V supply")


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    parser = argparse.ArgumentParser(prog="python3 -m bidfront.overstress")
    parser.add_argument("--raw", default=folder / "bench.raw", help="record, default $SIGNOFF_DIR/bench.raw")
    parser.add_argument("--cell", default=folder / CELLS,
                        help="netlist that was simulated, default $SIGNOFF_DIR/cells.spice")
    parser.add_argument("--deck", default=DECK)
    parser.add_argument("--top", default=TOP, help="cell whose devices are judged")
    arguments = parser.parse_args(argv)
    try:
        found, supply = sampler_devices(arguments.cell, arguments.deck, arguments.top)
        vectors = read(arguments.raw, needed(found, supply))
        over, peak = stress(vectors, found, supply)
    except (OverstressError, RawError) as error:
        print(f"overstress: {error}", file=sys.stderr)
        return 1
    print(f"stress_margin_mv = {over.value * 1e3:.6g}")
    print(f"stress_peak_v = {peak.value:.6g}")
    print(f"worst over the supply of {len(found)} devices: {describe(over)}")
    print(f"largest of {len(found)} devices: {describe(peak)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
