# ==============================================================================
# capacitor_field.py  MDAC and flash capacitor field of the sampler
# ==============================================================================
import os
import subprocess
import sys

PDK_ROOT  = os.environ.get("PDK_ROOT", "/opt/pdk")
KLAYOUT   = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout")
UNITS     = {"cmim_9p95": "9.95u", "cmim_1p24": "1.24u"}


# ==============================================================================
# Unit cells inside KLayout
# ==============================================================================
# KLayout runs this same file with -rd cells=DIR, and with -rd png=FILE for
# the picture, so the kit PCells and the plot need no second script.

def write_units(folder):
    import pya
    for name, side in UNITS.items():
        layout = pya.Layout()
        layout.dbu = 0.001
        pcell = layout.create_cell("cmim", "SG13_dev", {"w": side, "l": side})
        unit = layout.create_cell(name)
        unit.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
        unit.flatten(True)
        unit.write(os.path.join(folder, name + ".gds"))


def write_png(gds, png):
    import pya
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KLAYOUT, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    frame = view.active_cellview().cell.dbbox()
    width = 1600
    view.save_image(png, width, int(width * frame.height() / frame.width()) + 40)


if "cells" in globals():
    write_units(globals()["cells"])
    sys.exit(0)
if "png" in globals():
    write_png(globals()["gds"], globals()["png"])
    sys.exit(0)

import gdstk


# ==============================================================================
# Layers and rules
# ==============================================================================
M3, VIA3, M4, VIA4, M5, TM1 = (30, 0), (49, 0), (50, 0), (66, 0), (67, 0), (126, 0)
TEXT                        = 25

TM1_WIDTH     = 1.64       # TM1.a
TM1_SPACE     = 1.64       # TM1.b
M5_SPACE      = 0.24       # Mn.e, wider than 0.39
M5_SPACE_WIDE = 0.60       # Mn.f, wider than 10
VIA           = 0.19       # Vn.a
WIRE          = 0.38       # stays under the 0.39 wide-metal width
PAD_M4        = 0.60
PAD_M5        = 1.00
TRACK_PITCH   = 1.00
STUB_CLEAR    = 1.20       # stub pads to the dummy ring
GROUP_GAP     = 2.00
TIER_GAP      = 12.30      # FINP track to FINP track, room for three VSS shields
ROW_OFFSET    = 0.60       # via offset when two rows share a column

CTH   = [5, 3, 1, 1, 3, 5]
TIERS = [(1, 2, 3), (4, 5, 6)]


# ==============================================================================
# Drawing helpers
# ==============================================================================

def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=TEXT))


def stack(cell, x, y, net, via3=True):
    if via3:
        square(cell, VIA3, x, y, VIA)
    square(cell, M4, x, y, PAD_M4)
    square(cell, VIA4, x, y, VIA)
    square(cell, M5, x, y, PAD_M5)
    label(cell, M5, net, x, y)


class Unit:
    """One cmim PCell with the plate extents read from its shapes."""

    def __init__(self, cell):
        self.cell = cell
        extent = {}
        for polygon in cell.polygons:
            key = (polygon.layer, polygon.datatype)
            (x0, y0), (x1, y1) = polygon.bounding_box()
            low, high = extent.get(key, (x0, x1))
            extent[key] = (min(low, x0), max(high, x1))
        self.side = extent[(36, 0)][1] - extent[(36, 0)][0]
        centre = self.side / 2
        native = max(abs(v - centre) for v in extent[TM1])
        # The 1.24u PCell draws its top plate 1.26u wide, under TM1.a, so a
        # 1.64u TopMetal1 square is drawn over every small unit.
        self.patch = native < TM1_WIDTH / 2
        self.tm = max(native, TM1_WIDTH / 2)
        self.m5 = max(abs(v - centre) for v in extent[M5])
        space = M5_SPACE_WIDE if 2 * self.m5 > 10 else M5_SPACE
        self.pitch_x = max(2 * self.m5 + space, 2 * self.tm + TM1_SPACE)
        self.pitch_y = 2 * self.tm + 2 * TM1_SPACE + TM1_WIDTH


# ==============================================================================
# Array with buses and dummy ring
# ==============================================================================
# Rows sit between TopMetal1 buses whose nets alternate, so each unit reaches
# its own top-plate bus without a crossing. Bottom plates drop to Metal4
# under the unit and leave below the dummy ring.
#
# A split array holds one side per row, the P row over its bus below and the
# N row under its bus above, so the two sides share no bus and no border.

class Array:

    def __init__(self, top, unit, rows, top_nets, x0, y0, split=False):
        self.top, self.unit, self.rows, self.top_nets = top, unit, rows, top_nets
        self.split = split
        count_r, count_c = len(rows), len(rows[0])
        spines = count_r > 1
        reach = max(unit.pitch_x, unit.pitch_y) if spines else unit.pitch_x
        self.xs = [x0 + j * unit.pitch_x for j in range(count_c)]
        self.ys = [y0 + r * unit.pitch_y for r in range(count_r)]
        self.left, self.right = self.xs[0] - reach, self.xs[-1] + reach
        self.bottom, self.upper = self.ys[0] - unit.pitch_y, self.ys[-1] + unit.pitch_y
        self.vias = []

        self.place_units()
        self.draw_buses(spines)
        self.draw_dummies()

    def place(self, x, y):
        side = self.unit.side
        self.top.add(gdstk.Reference(self.unit.cell, (x - side / 2, y - side / 2)))
        if self.unit.patch:
            square(self.top, TM1, x, y, TM1_WIDTH)

    # units and straps
    def place_units(self):
        unit, count_r = self.unit, len(self.rows)
        for r, row in enumerate(self.rows):
            for j, (top_net, bottom_net) in enumerate(row):
                x, y = self.xs[j], self.ys[r]
                self.place(x, y)
                if self.split:
                    bus = 0 if r == 0 else count_r
                else:
                    bus = r if self.top_nets[r % 2] == top_net else r + 1
                edge = self.bus_span(bus)
                box(self.top, TM1, x - TM1_WIDTH / 2, y, x + TM1_WIDTH / 2,
                    edge[0] if bus == r else edge[1])
                offset = 0 if count_r == 1 else (-ROW_OFFSET if r == 0 else ROW_OFFSET)
                self.vias.append((bottom_net, x + offset, y))
                square(self.top, VIA4, x + offset, y, VIA)

    def bus_span(self, index):
        unit = self.unit
        if index < len(self.ys):
            high = self.ys[index] - unit.tm - TM1_SPACE
            return high - TM1_WIDTH, high
        low = self.ys[-1] + unit.tm + TM1_SPACE
        return low, low + TM1_WIDTH

    # top-plate buses
    def draw_buses(self, spines):
        unit = self.unit
        first, last = self.xs[0] - unit.tm, self.xs[-1] + unit.tm
        for side, net in enumerate(self.top_nets):
            buses = [b for b in range(len(self.ys) + 1) if b % 2 == side]
            if self.split:
                buses = [0] if side == 0 else [len(self.ys)]
            join = spines and len(buses) > 1
            outer = TM1_SPACE + TM1_WIDTH
            start = first - outer if join and side == 0 else first
            stop = last + outer if join and side == 1 else last
            for b in buses:
                low, high = self.bus_span(b)
                box(self.top, TM1, start, low, stop, high)
            low, high = self.bus_span(buses[0])[0], self.bus_span(buses[-1])[1]
            if join:
                spine = start if side == 0 else stop - TM1_WIDTH
                box(self.top, TM1, spine, low, spine + TM1_WIDTH, high)
            x = start + TM1_WIDTH / 2 if side == 0 else stop - TM1_WIDTH / 2
            # A flash tap runs to the switch band in the first gap between
            # columns, clear of the bottom-plate drops, so the VSS lines beside
            # it fit. Both taps of a group sit symmetric about its axis.
            if self.split:
                x = (self.xs[0] + self.xs[1]) / 2 if side == 0 else (self.xs[-2] + self.xs[-1]) / 2
            # a single row taps both buses over its first column, toward the switches
            if len(self.ys) == 1 and side == 1:
                x = self.xs[0] + unit.tm - TM1_WIDTH / 2
            label(self.top, TM1, net, x, sum(self.bus_span(buses[0])) / 2)

    # dummy ring on VSS
    def draw_dummies(self):
        unit, half = self.unit, TM1_WIDTH / 2
        columns = [self.left] + self.xs + [self.right]
        for y in [self.bottom] + self.ys + [self.upper]:
            for x in columns:
                if y in (self.bottom, self.upper) or x in (self.left, self.right):
                    self.place(x, y)
        for y in (self.bottom, self.upper):
            box(self.top, TM1, self.left - half, y - half, self.right + half, y + half)
            box(self.top, M5, self.left, y - unit.m5, self.right, y + unit.m5)
        for x in (self.left, self.right):
            box(self.top, TM1, x - half, self.bottom, x + half, self.upper)
            box(self.top, M5, x - unit.m5, self.bottom, x + unit.m5, self.upper)

    def exit_y(self):
        return self.bottom - self.unit.m5 - STUB_CLEAR

    def entry_y(self):
        return self.upper + self.unit.m5 + STUB_CLEAR

    def bounds(self):
        m5 = self.unit.m5
        return self.left - m5, self.bottom - m5, self.right + m5, self.upper + m5


# ==============================================================================
# Placement patterns
# ==============================================================================

def mdac_rows():
    order = ["P", "N", "N", "P", "P", "N", "N", "P"]
    count = {"P": 0, "N": 0}
    row = []
    for side in order:
        count[side] += 1
        row.append(("TM" + side, "B%s%d" % (side, count[side])))
    return [row]


def flash_rows(k, n):
    # P row below, N row above, each mirror symmetric about the middle column,
    # so the input and threshold units of a side share the group's axis and
    # no FINP bottom plate borders a FINN one.
    sides = {"P": (("TP%d" % k, "FINP"), ("TP%d" % k, "HP%d" % k)),
             "N": (("TN%d" % k, "FINN"), ("TN%d" % k, "HN%d" % k))}
    columns = 16 + n
    middle = (columns - 1) // 2
    rows = []
    for side in ("P", "N"):
        signal, threshold = sides[side]
        row = [signal] * columns
        for d in range((n - 1) // 2 + 1):
            row[middle - d] = row[middle + d] = threshold
        rows.append(row)
    return rows


# ==============================================================================
# Bottom-plate exits
# ==============================================================================

def exit_direct(top, array):
    # MDAC bottom plates are one unit each, so every Metal4 drop ends in its own stub.
    y = array.exit_y() - PAD_M5 / 2
    for net, x, y_via in array.vias:
        box(top, M4, x - WIRE / 2, y, x + WIRE / 2, y_via + VIA)
        stack(top, x, y, net, via3=False)


def exit_tracks(top, groups, tracks):
    # P drops run down and N drops run up, each to its own track
    spans = {}
    for array in groups:
        for net, x, y_via in array.vias:
            y = tracks[net]
            reach = VIA if y < y_via else -VIA
            box(top, M4, x - WIRE / 2, y - reach, x + WIRE / 2, y_via + reach)
            square(top, VIA3, x, y, VIA)
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
    for net, (low, high) in spans.items():
        box(top, M3, low - VIA, tracks[net] - WIRE / 2, high + VIA, tracks[net] + WIRE / 2)
    return spans


def stub_track(top, net, x, y, reach):
    box(top, M3, min(x, reach) - VIA, y - WIRE / 2, max(x, reach) + VIA, y + WIRE / 2)
    stack(top, x, y, net)


# ==============================================================================
# Field
# ==============================================================================

def build(gds):
    folder = os.path.join(os.path.dirname(os.path.abspath(gds)), "cells")
    os.makedirs(folder, exist_ok=True)
    env = dict(os.environ, KLAYOUT_PATH=KLAYOUT)
    subprocess.run(["klayout", "-zz", "-rd", "cells=" + folder, "-r", os.path.abspath(__file__)],
                   check=True, env=env)

    library = gdstk.Library("sampler")
    units = {}
    for name in UNITS:
        cell = gdstk.read_gds(os.path.join(folder, name + ".gds")).cells[0]
        library.add(cell)
        units[name] = Unit(cell)
    top = library.new_cell("sampler")

    # flash groups in two tiers of three
    # The lower tier is mirrored, so both FINP track sets face the switch band
    # between the tiers and the FINN tracks take the outer edges.
    small, half = units["cmim_1p24"], TM1_WIDTH / 2
    tiers, y0 = [], 0.0
    for t, ks in enumerate(TIERS):
        mirrored = t == 0
        groups, x0 = [], 0.0
        for k in ks:
            rows, nets = flash_rows(k, CTH[k - 1]), ("TP%d" % k, "TN%d" % k)
            if mirrored:
                rows, nets = rows[::-1], nets[::-1]
            probe = Array(gdstk.Cell("probe"), small, rows, nets, 0.0, 0.0, split=True)
            if t == 1 and not groups:
                y0 = tiers[0]["band"] + TIER_GAP + TRACK_PITCH - probe.exit_y()
            shift = x0 - probe.bounds()[0]
            groups.append(Array(top, small, rows, nets, shift, y0, split=True))
            x0 = groups[-1].bounds()[2] + GROUP_GAP

        # dummy rings joined across the gaps
        for before, after in zip(groups, groups[1:]):
            for y in (before.bottom, before.upper):
                box(top, TM1, before.right, y - half, after.left, y + half)
                box(top, M5, before.right, y - small.m5, after.left, y + small.m5)

        # tracks, P side toward the band with FINP inside the threshold tracks
        base, ceiling = groups[0].exit_y(), groups[0].entry_y()
        p_side, n_side = (ceiling, base) if mirrored else (base, ceiling)
        step = TRACK_PITCH if mirrored else -TRACK_PITCH
        tracks = {"FINP": p_side, "FINN": n_side - step}
        for k, array in zip(ks, groups):
            tracks["HP%d" % k] = p_side + step
            tracks["HN%d" % k] = n_side
        spans = exit_tracks(top, groups, tracks)

        # threshold stubs on the right, clear of the VSS column on the left
        for k, array in zip(ks, groups):
            for net in ("HP%d" % k, "HN%d" % k):
                stub_track(top, net, array.right, tracks[net], spans[net][1])
        stub = groups[0].left - 2 * PAD_M5
        for net in ("FINP", "FINN"):
            stub_track(top, net, stub, tracks[net], spans[net][0])
        tiers.append({"groups": groups, "mirrored": mirrored, "band": p_side + step,
                      "finp": (stub, tracks["FINP"]), "finn": (stub, tracks["FINN"])})
    groups = tiers[0]["groups"] + tiers[1]["groups"]

    # MDAC above the flash row
    big = units["cmim_9p95"]
    probe = Array(gdstk.Cell("probe"), big, mdac_rows(), ("TMP", "TMN"), 0.0, 0.0)
    roof = tiers[1]["finn"][1] + PAD_M5 / 2
    lift = roof + GROUP_GAP + STUB_CLEAR + PAD_M5 - probe.bounds()[1]
    shift = groups[0].left - probe.left
    mdac = Array(top, big, mdac_rows(), ("TMP", "TMN"), shift, lift)
    exit_direct(top, mdac)

    # one VSS network for every dummy plate
    box(top, TM1, mdac.left - half, groups[0].upper, mdac.left + half, mdac.bottom)
    box(top, M5, mdac.left - small.m5, groups[0].upper, mdac.left + small.m5, mdac.bottom)
    label(top, TM1, "VSS", mdac.left, mdac.upper)
    label(top, M5, "VSS", mdac.left, mdac.upper)

    os.makedirs(os.path.dirname(os.path.abspath(gds)), exist_ok=True)
    library.write_gds(gds)
    return top, tiers, mdac


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/sampler.gds"
    cell, _, _ = build(target)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print("sampler %.2f x %.2f um" % (x1 - x0, y1 - y0))
