# ==============================================================================
# trunks.py  resistance and skew of the top-plate gate nets
# ==============================================================================
import argparse
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))

from bidfront.coupling import CouplingError, capacitors, totals    # noqa: E402

PDK_ROOT   = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGIC_TECH = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2-extract.tech")

# GDS layers of the drawing
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
VIA2   = (29, 0)
VIA3   = (49, 0)
LAYERS = {METAL3: "metal3", METAL4: "metal4"}

# each gate net and the top-plate nets of its switches
NETS        = {"gate_tp": re.compile(r"TMP|TP[1-6]"), "gate_tn": re.compile(r"TMN|TN[1-6]")}
MDAC_SWITCH = {"gate_tp": "xtmp", "gate_tn": "xtmn"}
BOOTSTRAP   = "sampler_boost_tp"
ROW_REACH   = 12.0                                  # um from a gate contact to its channel drops
SPACING     = 1e-6                                  # um, points closer than this are one node


class TrunkError(ValueError):
    """A net, a bootstrap output, a switch or a sheet value that is not there."""


# ==============================================================================
# Kit values
# ==============================================================================
# Magic's extraction file of the kit gives the sheet resistance of each metal
# in mOhm/sq and each contact cut in mOhm, first for the typical corner and
# then for the high and low corners.

def kit_values(text):
    corners, corner = {}, None
    for raw in text.splitlines():
        words = raw.split("#")[0].split()
        if not words:
            continue
        if words[0] == "variants":
            spec = " ".join(words[1:])
            corner = {"(),(lvs)": "typical", "(hrhc),(hrlc)": "high", "(lrhc),(lrlc)": "low"}.get(spec)
            continue
        if corner and words[0] in ("resist", "contact") and len(words) >= 3:
            name = words[1].split("/")[-1]
            try:
                corners.setdefault(corner, {})[name] = float(words[2]) / 1000.0
            except ValueError:
                raise TrunkError(f"unreadable value in {raw.strip()!r}") from None
    needed = ("metal2", "metal3", "metal4", "via1", "via2", "via3", "pc")
    for corner in ("typical", "high"):
        missing = [name for name in needed if name not in corners.get(corner, {})]
        if missing:
            raise TrunkError(f"no {corner} value for {', '.join(missing)} in the kit's extraction file")
    return corners


# ==============================================================================
# Resistor network
# ==============================================================================

def cleaned(boxes):
    """Boxes of one layer with contained boxes dropped and collinear runs joined."""
    boxes = sorted(set(boxes))
    changed = True
    while changed:
        changed = False
        for i, a in enumerate(boxes):
            for b in boxes[i + 1:]:
                inside = a[0] <= b[0] and a[1] <= b[1] and a[2] >= b[2] and a[3] >= b[3]
                if inside or (b[0] <= a[0] and b[1] <= a[1] and b[2] >= a[2] and b[3] >= a[3]):
                    boxes.remove(b if inside else a)
                    changed = True
                    break
                rows = a[1] == b[1] and a[3] == b[3] and a[0] <= b[2] and b[0] <= a[2]
                columns = a[0] == b[0] and a[2] == b[2] and a[1] <= b[3] and b[1] <= a[3]
                if rows or columns:
                    boxes.remove(a)
                    boxes.remove(b)
                    boxes.append((min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3])))
                    changed = True
                    break
            if changed:
                break
    return boxes


def contains(box, x, y):
    return box[0] <= x <= box[2] and box[1] <= y <= box[3]


def axis(box):
    """Long axis of a box: its start, end, width and which coordinate runs along it."""
    if box[2] - box[0] >= box[3] - box[1]:
        return box[0], box[2], box[3] - box[1], 0
    return box[1], box[3], box[2] - box[0], 1


class Network:
    """Resistor network of one net with its capacitance spread by metal area."""

    def __init__(self, boxes, vias, root, taps, sheet):
        self.parent, self.edges, self.area = {}, [], {}
        points = {}
        lines = [(layer, box) for layer, found in boxes.items() for box in cleaned(found)]
        if not lines:
            raise TrunkError("the net has no drawn line")

        def on_layer(layer, x, y):
            return [i for i, (found, box) in enumerate(lines) if found == layer and contains(box, x, y)]

        def place(i, x, y):
            coordinate = round((x, y)[axis(lines[i][1])[3]], 6)
            points.setdefault(i, set()).add(coordinate)
            return (i, coordinate)

        # vias between the two layers
        for x, y in vias:
            lower, upper = on_layer("metal3", x, y), on_layer("metal4", x, y)
            if lower and upper:
                a = place(lower[0], x, y)
                for i in lower[1:]:
                    self.join(a, place(i, x, y))
                for i in upper:
                    self.edges.append((a, place(i, x, y), sheet["via3"]))

        # same-layer lines that cross
        for i, (layer_a, a) in enumerate(lines):
            for j in range(i + 1, len(lines)):
                layer_b, b = lines[j]
                x0, y0, x1, y1 = max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3])
                if layer_a == layer_b and x0 <= x1 and y0 <= y1:
                    xc, yc = (x0 + x1) / 2, (y0 + y1) / 2
                    self.join(place(i, xc, yc), place(j, xc, yc))

        # bootstrap output and switch gates on Metal3
        found = on_layer("metal3", *root)
        if not found:
            raise TrunkError(f"the bootstrap output at {root} lies on no Metal3 line of the net")
        self.root = place(found[0], *root)
        self.taps = {}
        for name, (x, y, ohms) in taps.items():
            found = on_layer("metal3", x, y)
            if not found:
                raise TrunkError(f"the gate contact of {name} lies on no Metal3 line of the net")
            self.edges.append((place(found[0], x, y), ("gate", name), ohms))
            self.taps[name] = ("gate", name)

        # segments along each line, with half of each segment's metal at either end
        for i, (layer, box) in enumerate(lines):
            start, end, width, _ = axis(box)
            along = sorted(points.get(i, set()) | {round(start, 6), round(end, 6)})
            nodes = [along[0]]
            for value in along[1:]:
                if value - nodes[-1] > SPACING:
                    nodes.append(value)
                else:
                    self.join((i, value), (i, nodes[-1]))
            for a, b in zip(nodes, nodes[1:]):
                self.edges.append(((i, a), (i, b), sheet[layer] * (b - a) / width))
                for point in ((i, a), (i, b)):
                    self.area[point] = self.area.get(point, 0.0) + (b - a) * width / 2

    # zero-ohm joins share one node
    def find(self, point):
        while self.parent.get(point, point) != point:
            point = self.parent[point]
        return point

    def join(self, a, b):
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self.parent[rb] = ra

    # transfer resistances from the bootstrap output, the root grounded
    def solve(self, farads):
        index = {}
        for a, b, _ in self.edges:
            for point in (a, b):
                index.setdefault(self.find(point), len(index))
        conductance = np.zeros((len(index), len(index)))
        for a, b, ohms in self.edges:
            ia, ib = index[self.find(a)], index[self.find(b)]
            if ia == ib:
                continue
            conductance[ia, ia] += 1 / ohms
            conductance[ib, ib] += 1 / ohms
            conductance[ia, ib] -= 1 / ohms
            conductance[ib, ia] -= 1 / ohms
        root = index[self.find(self.root)]
        keep = [k for k in range(len(index)) if k != root]
        reduced = conductance[np.ix_(keep, keep)]
        if np.linalg.matrix_rank(reduced) < len(keep):
            raise TrunkError("part of the net is not connected to the bootstrap output")
        transfer = np.linalg.inv(reduced)
        area = np.zeros(len(index))
        for point, value in self.area.items():
            area[index[self.find(point)]] += value
        load = farads * area[keep] / area.sum()
        results = {}
        for name, point in self.taps.items():
            row = keep.index(index[self.find(point)])
            results[name] = (transfer[row, row], float(transfer[row] @ load))
        return results


# ==============================================================================
# Drawing
# ==============================================================================

def box_of(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (x0, y0, x1, y1)


def centres(top, layer):
    return [((b[0] + b[2]) / 2, (b[1] + b[3]) / 2) for b in
            (box_of(p) for p in top.polygons if (p.layer, p.datatype) == layer)]


def drawn(gds):
    """Builds the sampler and returns its top cell and the Metal3 and Metal4 lines."""
    import sampler

    top, wiring = sampler.build(gds)
    lines = [(LAYERS[layer], net, box) for layer, found in wiring.lines.items() for net, box in found]
    return top, lines


def gate_net(top, lines, net, sheet):
    """Lines, vias, bootstrap output and switch gate contacts of one gate net."""
    boxes = {"metal3": [], "metal4": []}
    for layer, name, box in lines:
        if name == net:
            boxes[layer].append(box)
    if not boxes["metal3"]:
        raise TrunkError(f"{net} has no drawn line")

    # bootstrap output: the end of a line inside its bootstrap
    root = None
    for reference in top.references:
        if reference.cell.name != BOOTSTRAP:
            continue
        (rx0, ry0), (rx1, ry1) = reference.bounding_box()
        for box in boxes["metal3"]:
            if box[0] < rx1 and box[2] > rx0 and box[1] < ry1 and box[3] > ry0:
                x = box[0] if rx0 <= box[0] <= rx1 else box[2]
                if root is not None:
                    raise TrunkError(f"{net} enters more than one bootstrap")
                root = (x, (box[1] + box[3]) / 2)
    if root is None:
        raise TrunkError(f"{net} reaches no {BOOTSTRAP}")

    # switch gates: Via2 on the gate net, named by the nearest channel drop on a top plate
    plates = []
    for x, y in centres(top, VIA2):
        for layer, name, box in lines:
            if layer == "metal3" and NETS[net].fullmatch(name) and contains(box, x, y):
                plates.append((x, y, name))
    drops = [box_of(p) for p in top.polygons if (p.layer, p.datatype) == METAL2]
    taps = {}
    for x, y in centres(top, VIA2):
        if not any(contains(box, x, y) for box in boxes["metal3"]):
            continue
        near = [(abs(px - x), name) for px, py, name in plates if 0 < y - py < ROW_REACH]
        if not near:
            raise TrunkError(f"a gate contact of {net} at {x:.2f} {y:.2f} has no switch under it")
        name = "x" + min(near)[1].lower()
        if name in taps:
            raise TrunkError(f"{name} has two gate contacts on {net}")
        drop = [b for b in drops if contains(b, x, y)]
        length = max((max(b[2] - b[0], b[3] - b[1]) - min(b[2] - b[0], b[3] - b[1])) /
                     min(b[2] - b[0], b[3] - b[1]) for b in drop) if drop else 0.0
        taps[name] = (x, y, sheet["via2"] + sheet["metal2"] * length + sheet["via1"] + sheet["pc"])
    if MDAC_SWITCH[net] not in taps:
        raise TrunkError(f"{net} reaches no {MDAC_SWITCH[net]}")
    vias = centres(top, VIA3)
    return boxes, vias, root, taps


def skew(results, net):
    """Elmore delay of the latest flash switch against the MDAC switch, in seconds."""
    mdac = MDAC_SWITCH[net]
    flash = {name: values for name, values in results.items() if name != mdac}
    if not flash:
        raise TrunkError(f"{net} reaches no flash switch")
    latest = max(flash, key=lambda name: flash[name][1])
    return latest, flash[latest][1] - results[mdac][1]


# ==============================================================================
# RC extraction
# ==============================================================================
# Magic's RC extraction splits each net into pieces NET__* joined by
# resistors. The bootstrap drives its gate net through the device whose other
# channel terminal is the boost plate, and a switch is named by its plate net.

BOOST_PLATE = re.compile(r"xboost_t[pn]_boost")


def extracted(text, net):
    """Resistance of Magic's network from the bootstrap driver to each switch gate, in ohms."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)

    def base(node):
        return node.split("__")[0]

    resistors, gates, roots = [], {}, set()
    for line in lines:
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Rr" and base(words[1]) == net == base(words[2]):
            resistors.append((words[1], words[2], float(words[3])))
        if len(words) >= 6 and words[5].startswith("sg13_lv"):
            drain, gate, source = words[1:4]
            plates = [n for n in (drain, source) if NETS[net].fullmatch(base(n))]
            if base(gate) == net and plates:
                gates["x" + base(plates[0]).lower()] = gate
            for a, b in ((drain, source), (source, drain)):
                if base(a) == net and BOOST_PLATE.fullmatch(base(b)):
                    roots.add(a)
    if not resistors or not gates:
        raise TrunkError(f"the RC extraction holds no resistor network of {net}")
    if len(roots) != 1:
        raise TrunkError(f"{net} has {len(roots)} bootstrap driver pieces in the RC extraction")
    nodes = sorted({n for a, b, _ in resistors for n in (a, b)} | set(gates.values()) | roots)
    index = {node: k for k, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in resistors:
        ia, ib = index[a], index[b]
        conductance[ia, ia] += 1 / ohms
        conductance[ib, ib] += 1 / ohms
        conductance[ia, ib] -= 1 / ohms
        conductance[ib, ia] -= 1 / ohms
    root = index[roots.pop()]
    keep = [k for k in range(len(nodes)) if k != root]
    reduced = conductance[np.ix_(keep, keep)]
    if np.linalg.matrix_rank(reduced) < len(keep):
        raise TrunkError(f"part of {net} is not connected in the RC extraction")
    transfer = np.linalg.inv(reduced)
    return {name: transfer[keep.index(index[node]), keep.index(index[node])] for name, node in gates.items()}


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/trunks.py")
    parser.add_argument("--netlist", default="build/extracted/sampler_merged.spice",
                        help="extraction that gives each net's capacitance")
    parser.add_argument("--gds", default="build/gds/trunks.gds", help="scratch GDS of the drawing")
    parser.add_argument("--tech", default=MAGIC_TECH, help="the kit's Magic extraction file")
    parser.add_argument("--nets", nargs="+", default=list(NETS))
    parser.add_argument("--rc", help="Magic's RC extraction, whose resistances are printed beside")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.tech) as handle:
            kit = kit_values(handle.read())
        with open(arguments.netlist) as handle:
            wiring = totals(capacitors(handle.read()), arguments.nets)
        unknown = [net for net in arguments.nets if net not in NETS]
        if unknown:
            raise TrunkError(f"no gate net named {', '.join(unknown)}")
        os.makedirs(os.path.dirname(os.path.abspath(arguments.gds)), exist_ok=True)
        top, lines = drawn(arguments.gds)
        rows = []
        for net in arguments.nets:
            found = {}
            for corner in ("typical", "high"):
                boxes, vias, root, taps = gate_net(top, lines, net, kit[corner])
                found[corner] = Network(boxes, vias, root, taps, kit[corner]).solve(wiring[net] * 1e-15)
            if arguments.rc:
                with open(arguments.rc) as handle:
                    found["extracted"] = extracted(handle.read(), net)
            rows.append((net, found))
    except (OSError, CouplingError, TrunkError) as error:
        print(f"trunks: {error}", file=sys.stderr)
        return 1

    # per-switch table
    print(f"sheet resistance of Metal3 and Metal4: {kit['typical']['metal3'] * 1000:.0f} (typical) "
          f"and {kit['high']['metal3'] * 1000:.0f} mOhm/sq (high), via {kit['typical']['via3']:.0f} "
          f"and {kit['high']['via3']:.0f} ohm")
    print(f"{'net':<9}{'switch':<8}{'R typ (ohm)':>13}{'R high (ohm)':>14}{'Elmore typ (ps)':>17}"
          f"{'Elmore high (ps)':>18}" + (f"{'R RC extraction (ohm)':>23}" if arguments.rc else ""))
    for net, found in rows:
        for name in sorted(found["typical"], key=lambda n: (n != MDAC_SWITCH[net], n)):
            typical, high = found["typical"][name], found["high"][name]
            print(f"{net:<9}{name:<8}{typical[0]:>13.1f}{high[0]:>14.1f}{typical[1] * 1e12:>17.2f}"
                  f"{high[1] * 1e12:>18.2f}" +
                  (f"{found['extracted'].get(name, float('nan')):>23.1f}" if arguments.rc else ""))
    for net, found in rows:
        latest, typical = skew(found["typical"], net)
        _, high = skew(found["high"], net)
        print(f"{net}: {wiring[net]:.1f} fF of wiring, skew {latest} against {MDAC_SWITCH[net]} "
              f"{typical * 1e12:+.2f} ps (typical), {high * 1e12:+.2f} ps (high)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
