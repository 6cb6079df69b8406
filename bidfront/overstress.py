# ==============================================================================
# overstress.py  largest gate and channel voltage of the sampler devices
# ==============================================================================
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from bidfront.rawfile import RawError, read

CELL        = "cells/sampler.spice"
DECK        = "benches/overstress.sp"
TOP         = "sampler"
MOS         = ("sg13_lv_nmos", "sg13_lv_pmos")
PASSIVES    = ("cap_cmim", "rppd", "rsil", "rhigh")
KIT_CELLS   = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
GROUND      = ("0", "gnd")
PAIRS       = (("g", "s"), ("g", "d"), ("d", "s"))


class OverstressError(RuntimeError):
    """A netlist or record that cannot give the stress figure."""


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


def devices(cells, cell, nets, prefix, kit=None):
    """Every MOS device under cell as (path, model, drain, gate, source) nets.

    nets maps the cell's ports to record nets; inner nets take the ngspice
    names prefix.net, and ground is returned as "0".
    """
    ports, instances = cells[cell]
    found = []
    for name, pins, model in instances:
        local = ["0" if net in GROUND else nets.get(net, prefix + net) for net in pins]
        if model in MOS:
            if len(local) != 4:
                raise OverstressError(f"{prefix}{name}: MOS with {len(local)} terminals")
            found.append((prefix + name, model, local[0], local[1], local[2]))
        elif model in PASSIVES:
            continue
        else:
            library = cells
            if model not in cells:
                if kit is None:
                    kit = kit_cells()
                if model not in kit:
                    raise OverstressError(f"{prefix}{name}: unknown subcircuit {model}")
                library = kit
            inner_ports = library[model][0]
            if len(inner_ports) != len(local):
                raise OverstressError(f"{prefix}{name}: {len(local)} nets on {len(inner_ports)} ports of {model}")
            found += devices(library, model, dict(zip(inner_ports, local)), f"{prefix}{name}.", kit)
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


def sampler_devices(cell=CELL, deck=DECK, top=TOP):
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
    return devices(cells, top, mapping, f"{name}."), mapping["vdd"]


# ==============================================================================
# Stress
# ==============================================================================

def stress(vectors, found, supply):
    """Worst terminal voltage less the supply, V, with device, pair, volts and time.

    The whole record counts, because the deck starts from the operating
    point in hold, a state that the sampler reaches by itself.
    """
    time = vectors["time"]
    ground = np.zeros(time.size)

    def volts(net):
        return ground if net == "0" else vectors[f"v({net})"]

    vdd = volts(supply)
    worst = None
    for path, _, drain, gate, source in found:
        terminals = {"d": volts(drain), "g": volts(gate), "s": volts(source)}
        for first, second in PAIRS:
            across = np.abs(terminals[first] - terminals[second])
            at = int(np.argmax(across - vdd))
            margin = float(across[at] - vdd[at])
            if worst is None or margin > worst[0]:
                pair = f"|v{first}{second}|"
                worst = (margin, path, pair, float(across[at]), float(time[at]), float(vdd[at]))
    if worst is None:
        raise OverstressError("no MOS device found in the cell")
    return worst


def needed(found, supply):
    """Record vectors that the stress of these devices needs."""
    nets = {supply} | {net for _, _, *terminals in found for net in terminals}
    return ["time"] + sorted(f"v({net})" for net in nets if net != "0")


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bidfront.overstress")
    parser.add_argument("--raw", default=None, help="record, default $SIGNOFF_DIR/bench.raw")
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--deck", default=DECK)
    parser.add_argument("--top", default=TOP, help="cell whose devices are judged")
    arguments = parser.parse_args(argv)
    raw = arguments.raw or Path(os.environ.get("SIGNOFF_DIR", ".")) / "bench.raw"
    try:
        found, supply = sampler_devices(arguments.cell, arguments.deck, arguments.top)
        vectors = read(raw, needed(found, supply))
        margin, path, pair, across, at, vdd = stress(vectors, found, supply)
    except (OverstressError, RawError) as error:
        print(f"overstress: {error}", file=sys.stderr)
        return 1
    print(f"stress_margin_mv = {margin * 1e3:.6g}")
    print(f"worst of {len(found)} devices: {path} {pair} {across:.4f} V "
          f"at {at * 1e9:.3f} ns on a {vdd:.4f} V supply")
    return 0


if __name__ == "__main__":
    sys.exit(main())
