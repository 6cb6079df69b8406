# ==============================================================================
# sampler.py  sampler cell with bootstraps, switches and wiring
# ==============================================================================
import os
import sys

import gdstk

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import boost                                                        # noqa: E402
import capacitor_field as field                                     # noqa: E402
from boost import rect, square, snap                                # noqa: E402

PDK_ROOT    = os.environ.get("PDK_ROOT", "/opt/pdk")
STDCELL_DIR = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
STDCELL_GDS = os.path.join(STDCELL_DIR, "gds", "sg13g2_stdcell.gds")

# layers of the bootstrap drawing
from boost import (ACTIV, GATPOLY, CONT, METAL1, METAL2, PSD, VIA1, VIA2,     # noqa: E402
                   METAL3, VIA3, METAL4, VIA4, METAL5, TOPVIA1)
TM1  = boost.TOPMETAL1
TEXT = 25

# drawing values, um
VIA         = 0.19
WIRE        = 0.20                                  # local track width
TRUNK       = 0.38                                  # long lines, under the 0.39 wide rule
TRACK_PITCH = 0.50
TRUNK_PITCH = 0.80
MDAC_PITCH  = 0.75                                  # MDAC plate tracks, still under the dummy row
END         = 0.15                                  # line end past a via centre
PAD_M4      = 0.60                                  # clears the 0.144 um2 minimum area
TV1_SIDE    = 0.42
TV1_M5      = 0.10
WIDE_SPACE  = 0.60                                  # Metal5 next to a plate over 10 um
TAP_REACH   = 10.0                                  # row length between substrate taps
LINE_SPACE  = 0.25                                  # checked between any two lines
ROW_GAP     = 2.00                                  # between flash switch rows
TP_GUARD    = 0.45                                  # VSS lines to a TP tap, centre to centre
TN_GUARD    = 0.54                                  # VSS lines to a TN tap, 0.21 um from the drops
BOOST_GAP   = 3.00                                  # between bootstraps of the column
AXIS_Y      = 40.0                                  # mirror axis of the column, clear of every row line
AXIS_GAP    = 15.0                                  # between the top-plate bootstraps, holds the ties

# P bus nets and their N twins
TWIN_BUSES = [("INP", "INN"), ("gate_smp", "gate_smn"), ("gate_sfp", "gate_sfn"),
              ("gate_tp", "gate_tn")]

# Bus ties in track pitches from the axis, each P net as far above it as its
# N twin is below. phi1e_n ties on the axis itself, halfway between the clock
# taps of the two top-plate bootstraps, so both branches are equally long.
TIE_SLOTS = [(0, "phi1e_n"),
             (1, "VSS"),      (-1, "VSS"),
             (2, "gate_smp"), (-2, "gate_smn"),
             (3, "VSS"),      (-3, "VSS"),
             (4, "gate_sfp"), (-4, "gate_sfn"),
             (5, "VSS"),      (-5, "VSS"),
             (6, "gate_tp"),  (-6, "gate_tn"),
             (7, "VSS"),      (-7, "VSS"),
             (8, "INP"),      (-8, "INN"),
             (9, "VSS"),      (-9, "VSS"),
             (10, "VCMI"),    (-10, "PHI1E"),
             (11, "VSS"),     (-11, "VSS"),
             (12, "VDD"),     (-12, "VSS")]


# ==============================================================================
# Nets on Metal3 and Metal4
# ==============================================================================
# Horizontal lines are Metal3 and vertical lines Metal4, so a crossing only
# connects where a Via3 is drawn. Every line is kept with its net and checked
# against the others on the same layer before the file is written.

class Wiring:

    def __init__(self, top):
        self.top   = top
        self.lines = {METAL3: [], METAL4: []}

    def add(self, layer, net, x0, y0, x1, y1):
        box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.lines[layer].append((net, box))
        rect(self.top, layer, *box)

    def hline(self, net, y, xa, xb, width=WIRE):
        self.add(METAL3, net, min(xa, xb) - END, y - width / 2, max(xa, xb) + END, y + width / 2)

    def vline(self, net, x, ya, yb, width=WIRE):
        self.add(METAL4, net, x - width / 2, min(ya, yb) - END, x + width / 2, max(ya, yb) + END)

    def via3(self, x, y):
        square(self.top, VIA3, x, y, VIA)

    def jog(self, net, x, ya, yb, width=WIRE):
        self.vline(net, x, ya, yb, width)
        self.via3(x, ya)
        self.via3(x, yb)

    def check(self):
        for layer, lines in self.lines.items():
            for i, (net_a, a) in enumerate(lines):
                for net_b, b in lines[i + 1:]:
                    if net_a == net_b:
                        continue
                    gap_x = max(a[0] - b[2], b[0] - a[2])
                    gap_y = max(a[1] - b[3], b[1] - a[3])
                    if max(gap_x, gap_y) < LINE_SPACE:
                        raise ValueError(f"{net_a} and {net_b} too close on {layer}: {a} {b}")


# ==============================================================================
# Switch rows
# ==============================================================================
# A row is a VSS tap and kit nmos devices side by side. Sources and drains
# drop on Metal2 to Metal3 tracks below, gates rise to tracks above, as in
# the bootstrap drawing.

def draw_row(canvas, specs, lower, upper, x0, y0, reach=None):
    top, wiring = canvas.top, canvas.wiring
    devices = []
    taps = [x0]
    x = x0 + boost.TAP_WIDTH + boost.DEVICE_GAP
    for name, w, ng, sd_nets, gate_net in specs:
        # LU.b allows 20 um from any nmos to a substrate tap
        if x - taps[-1] > TAP_REACH:
            taps.append(x)
            x += boost.TAP_WIDTH + boost.DEVICE_GAP
        cell = canvas.switch(w, ng)
        top.add(gdstk.Reference(cell, (x, y0)))
        device = boost.Device(name, cell, x, sd_nets, gate_net)
        device.activ = (device.activ[0], device.activ[1] + y0, device.activ[2], device.activ[3] + y0)
        devices.append(device)
        x = device.activ[2] + boost.DEVICE_GAP
    right = x - boost.DEVICE_GAP

    # source and drain drops
    for device in devices:
        yv = device.activ[1] + boost.SD_VIA_Y
        for xs, net in zip(device.strips, device.sd_nets):
            rect(top, METAL1, xs - boost.STRIP_WIDTH / 2, yv, xs + boost.STRIP_WIDTH / 2, device.activ[1])
            rect(top, METAL1, xs - boost.M1_STRAP / 2, yv - VIA / 2 - boost.VIA_END,
                 xs + boost.M1_STRAP / 2, yv + VIA / 2 + boost.VIA_END)
            square(top, VIA1, xs, yv, VIA)
            drop(top, xs, yv, lower[net], (reach or {}).get(net))

    # gate contacts
    for device in devices:
        y1 = device.activ[3]
        yc = y1 + boost.GATE_CONT_Y
        xg0, xg1 = device.gates[0], device.gates[-1] + device.gate_len
        xc = (xg0 + xg1) / 2
        for xg in device.gates:
            rect(top, GATPOLY, xg, y1, xg + device.gate_len, yc)
        rect(top, GATPOLY, min(xg0, xc - boost.POLY_PAD / 2), yc - boost.POLY_PAD / 2,
             max(xg1, xc + boost.POLY_PAD / 2), yc + boost.POLY_PAD / 2)
        square(top, CONT, xc, yc, boost.CONT_SIDE)
        square(top, METAL1, xc, yc, boost.M1_PAD)
        square(top, VIA1, xc, yc, VIA)
        drop(top, xc, yc, upper[device.gate_net])

    # substrate taps
    taps.append(right + boost.DEVICE_GAP)
    right = taps[-1] + boost.TAP_WIDTH
    for xt in taps:
        xc, yc = xt + boost.TAP_WIDTH / 2, y0 + boost.TAP_HEIGHT / 2
        rect(top, ACTIV, xt, y0, xt + boost.TAP_WIDTH, y0 + boost.TAP_HEIGHT)
        rect(top, PSD, xt - boost.PSD_MARGIN, y0 - boost.PSD_MARGIN,
             xt + boost.TAP_WIDTH + boost.PSD_MARGIN, y0 + boost.TAP_HEIGHT + boost.PSD_MARGIN)
        square(top, CONT, xc, yc, boost.CONT_SIDE)
        square(top, METAL1, xc, yc, boost.M1_PAD)
        square(top, VIA1, xc, yc, VIA)
        drop(top, xc, yc, lower["VSS"])

    # tracks
    for net, y in list(lower.items()) + list(upper.items()):
        wiring.hline(net, y, x0, right)
    return x0, right


def drop(top, x, y_from, y_to, y_end=None):
    ends = (y_from, y_to) if y_end is None else (y_from, y_to, y_end)
    rect(top, METAL2, x - WIRE / 2, min(ends) - VIA / 2 - boost.VIA_END,
         x + WIRE / 2, max(ends) + VIA / 2 + boost.VIA_END)
    square(top, VIA2, x, y_to, VIA)


def tracks(nets, y_first, step):
    return {net: y_first + step * i for i, net in enumerate(nets)}


def pairs(a, b, fingers):
    return [a if i % 2 == 0 else b for i in range(fingers + 1)]


# ==============================================================================
# Bootstraps
# ==============================================================================

class Bootstrap:
    """A placed sampler_boost variant with its port tracks in the top cell."""

    def __init__(self, top, cell, x, y, nets, mirrored=False):
        top.add(gdstk.Reference(cell, (x, y), x_reflection=mirrored))
        strips = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == METAL3]
        self.ports = {}
        for label in cell.labels:
            lx, ly = label.origin
            for (bx0, by0), (bx1, by1) in strips:
                if bx0 <= lx <= bx1 and by0 <= ly <= by1:
                    self.ports[label.text] = (nets[label.text], bx1 + x, y - ly if mirrored else y + ly)


# ==============================================================================
# Top-plate taps
# ==============================================================================
# TopMetal1 buses reach Metal4 through a Metal5 island. The island keeps the
# wide-plate Metal5 spacing to every plate around it. Its Metal4 pad is half
# width because the flash bottom-plate drops pass 0.26 um from it.

def plate_tap(top, wiring, net, x, y, y_track, plates):
    island = TV1_SIDE + 2 * TV1_M5
    for (px0, py0), (px1, py1) in plates:
        gap_x = max(px0 - (x + island / 2), (x - island / 2) - px1)
        gap_y = max(py0 - (y + island / 2), (y - island / 2) - py1)
        if max(gap_x, gap_y) < WIDE_SPACE:
            raise ValueError(f"{net} island at {x:.2f} {y:.2f} too close to Metal5")
    square(top, TOPVIA1, x, y, TV1_SIDE)
    square(top, METAL5, x, y, island)
    square(top, VIA4, x, y, VIA)
    rect(top, METAL4, x - PAD_M4 / 4, y - PAD_M4 / 2, x + PAD_M4 / 4, y + PAD_M4 / 2)
    wiring.vline(net, x, y, y_track)
    wiring.via3(x, y_track)


# ==============================================================================
# Cell
# ==============================================================================

class Canvas:
    """Top cell, its wiring and the kit switch cells drawn so far."""

    def __init__(self, library, top, workdir):
        self.library  = library
        self.top      = top
        self.wiring   = Wiring(top)
        self.workdir  = workdir
        self.switches = {}

    def switch(self, w, ng):
        name = f"switch_nmos_w{w:g}_ng{ng}".replace(".", "p")
        if name not in self.switches:
            params = {"w": boost.um(w), "l": "0.13u", "ng": str(ng)}
            self.switches[name] = boost.fetch_pcell(self.library, "nmos", params, name, self.workdir)
        return self.switches[name]


def build(gds):
    build_dir = os.path.dirname(os.path.abspath(gds))
    workdir = os.path.join(build_dir, "pcells")
    os.makedirs(workdir, exist_ok=True)

    # capacitor field
    top, tiers, mdac = field.build(os.path.join(build_dir, "field.gds"))
    groups = [array for tier in tiers for array in tier["groups"]]
    field_m5 = [p.bounding_box() for p in top.polygons if (p.layer, p.datatype) == METAL5]
    field_m5 += [r.bounding_box() for r in top.references]
    labels = {(l.text, l.layer): l.origin for l in top.labels}

    library = gdstk.Library("sampler")
    for cell in [top] + list(top.dependencies(True)):
        library.add(cell)
    canvas = Canvas(library, top, workdir)
    wiring = canvas.wiring

    # bootstrap variants
    variants = {v: boost.draw_boost(library, v, workdir) for v in ("sm", "sf", "tp")}

    # phi1e inverter from the kit library
    kit = gdstk.read_gds(STDCELL_GDS)
    inverter = [c for c in kit.cells if c.name == "sg13g2_inv_4"][0]
    for cell in [inverter] + list(inverter.dependencies(True)):
        library.add(cell)

    # ==========================================================================
    # Floorplan
    # ==========================================================================
    # MDAC switch row sizes
    m5 = mdac.unit.m5
    # VCMI takes the track next to the devices, so the VCMI drops of xtmp and
    # xtmn are short and equal, and TMP and TMN each lie between VSS lines.
    # With VCMI below them, the long VCMI drops of xtmp ran beside its TMP
    # drops, TMP coupled 12.7 fF to VCMI against 5.4 fF from TMN, and VCMI's
    # motion in amplify left 3e-4 of each residue step in the next cycle at
    # ss_cold.
    # The input tracks lie next to VCMI and the bottom-plate tracks farthest
    # from the devices, with VSS lines between the groups, so no input drop
    # crosses a plate track and every plate drop crosses both input tracks
    # alike. With INP below the plate tracks and INN among them, the inputs
    # coupled 38.2 and 26.9 fF to their plates and a slewing input moved the
    # residue by 0.19 mV.
    mdac_lower = ["shield_0", "BP1", "BP2", "BP3", "BP4", "shield_1",
                  "BN1", "BN2", "BN3", "BN4", "shield_2",
                  "TMP", "shield_3", "TMN", "shield_4",
                  "INP", "INN", "VSS", "VCMI"]
    lower = tracks(mdac_lower, mdac.bottom - m5 + 0.8, MDAC_PITCH)
    shields = [lower.pop(f"shield_{i}") for i in range(5)]
    # Each input drop runs beside the plate drops of its switch, so the INN
    # drops reach on to the INP track, unconnected, to run as far as the INP
    # drops. Ending on their own track, they left INN 9.8 against 14.3 fF
    # from INP to its plates.
    mdac_reach = {"INN": lower["INP"]}
    device_y = max(lower.values()) + boost.CHANNEL_GAP
    specs = [(f"xsmp{i}", 1.5, 5, pairs(f"BP{i}", "INP", 5), "gate_smp") for i in range(1, 5)]
    specs += [(f"xsmn{i}", 1.5, 5, pairs(f"BN{i}", "INN", 5), "gate_smn") for i in range(1, 5)]
    specs += [("xtmp", 18.0, 15, pairs("TMP", "VCMI", 15), "gate_tp"),
              ("xtmn", 18.0, 15, pairs("TMN", "VCMI", 15), "gate_tn")]
    upper = tracks(["gate_tp", "gate_smp", "gate_smn", "gate_tn"],
                   device_y + 1.2 + boost.CHANNEL_GAP, TRACK_PITCH)

    # row widths from throwaway drawings, so the rows end beside the field
    probe = Canvas(library, gdstk.Cell("probe"), workdir)
    probe.switches = canvas.switches
    x0, x1 = draw_row(probe, specs, lower, upper, 0.0, device_y)
    mdac_left = mdac.left - m5 - 2.0 - (x1 - x0)
    feed_specs = [("xsfp", 2.4, 8, pairs("FINP", "INP", 8), "gate_sfp"),
                  ("xsfn", 2.4, 8, pairs("FINN", "INN", 8), "gate_sfn")]
    nets = {net: 0.0 for net in ("FINP", "INP", "FINN", "INN", "VSS", "gate_sfp", "gate_sfn")}
    x0, x1 = draw_row(probe, feed_specs, nets, nets, 0.0, 0.0)
    feed_width = x1 - x0

    # Both bus groups hold the same order, the shared nets first and then each
    # P net beside its N twin, every one of them between VSS lines, so no
    # bootstrapped gate runs beside VDD, a clock or an input. The bootstraps
    # reach the left group and the switch rows the right one. Beside VDD the
    # SM gates picked up 16.4 against 6.2 fF, and the supply ripple reached the
    # two halves differently.
    bus_nets = ["VDD", "PHI1", "PHI1B", "PHI1E", "phi1e_n", "VSS", "VCMI", "VSS",
                "INP", "VSS", "INN", "VSS", "gate_sfp", "VSS", "gate_sfn", "VSS",
                "gate_smp", "VSS", "gate_smn", "VSS", "gate_tp", "VSS", "gate_tn", "VSS"]
    # buses as close to the field as the MDAC and feed rows allow
    bus_right = min(mdac_left, mdac.left - 8.0 - feed_width) - 3.0
    span = TRUNK_PITCH * (len(bus_nets) - 1)
    bus_columns = [bus_right - span + TRUNK_PITCH * i for i in range(len(bus_nets))]
    boost_columns = [x - span - 2.0 - TRUNK_PITCH for x in bus_columns]
    named = {net: i for i, net in enumerate(bus_nets) if net != "VSS"}
    guards = [i for i, net in enumerate(bus_nets) if net == "VSS"]
    bus_x = {net: bus_columns[i] for net, i in named.items()}
    boost_x = {net: boost_columns[i] for net, i in named.items()}
    # VSS lines reach the guard nearest their end
    bus_x["VSS"], boost_x["VSS"] = bus_columns[guards[-1]], boost_columns[guards[0]]
    boost_right = min(boost_columns) - 3.0
    taps = {net: [] for net in bus_nets}
    boost_taps = {net: [] for net in bus_nets}

    # bootstrap column
    # The N bootstraps are the P ones reflected about the axis between the two
    # top-plate bootstraps, so each port line of an N bootstrap runs where its
    # P twin's runs, mirrored.
    column = [
        ("tp", {"IN": "VCMI", "GATE": "gate_tp",  "CLK": "PHI1E", "CLKB": "phi1e_n"}),
        ("sm", {"IN": "INP",  "GATE": "gate_smp", "CLK": "PHI1",  "CLKB": "PHI1B"}),
        ("sf", {"IN": "INP",  "GATE": "gate_sfp", "CLK": "PHI1",  "CLKB": "PHI1B"}),
    ]
    twin = {"VCMI": "VCMI", "PHI1E": "PHI1E", "phi1e_n": "phi1e_n", "PHI1": "PHI1",
            "PHI1B": "PHI1B", "INP": "INN", "gate_tp": "gate_tn", "gate_smp": "gate_smn",
            "gate_sfp": "gate_sfn"}
    axis = AXIS_Y
    for mirrored in (False, True):
        y = axis + (-AXIS_GAP / 2 if mirrored else AXIS_GAP / 2)
        for variant, nets in column:
            cell = variants[variant]
            (cx0, cy0), (cx1, cy1) = cell.bounding_box()
            if mirrored:
                nets = {port: twin[net] for port, net in nets.items()}
                origin = y + cy0
                y = origin - cy1 - BOOST_GAP
            else:
                origin = y - cy0
                y = origin + cy1 + BOOST_GAP
            nets = dict(nets, VDD="VDD", VSS="VSS")
            placed = Bootstrap(top, cell, boost_right - cx1 - 8.0, origin, nets, mirrored)
            for port, (net, x_end, y_port) in placed.ports.items():
                wiring.hline(net, y_port, x_end - WIRE, boost_x[net])
                wiring.via3(boost_x[net], y_port)
                boost_taps[net].append(y_port)

    # MDAC switch row under the MDAC dummy row
    row_left = bus_right + 3.0
    x0, x1 = draw_row(canvas, specs, lower, upper, mdac_left, device_y, mdac_reach)
    mdac_top = max(upper.values())
    if x1 > mdac.left - m5 - 2.0:
        raise ValueError("MDAC switch row runs into the field")
    for net in ["VSS", "VCMI", "INP", "INN"] + list(upper):
        wiring.hline(net, (lower | upper)[net], bus_x[net], x0)
        wiring.via3(bus_x[net], (lower | upper)[net])
        taps[net].append((lower | upper)[net])
    for y_shield in shields:
        wiring.hline("VSS", y_shield, bus_x["VSS"], x1)
        wiring.via3(bus_x["VSS"], y_shield)
        taps["VSS"].append(y_shield)

    # MDAC bottom plates
    for net, xv, yv in mdac.vias:
        wiring.hline(net, lower[net], x1, xv)
        wiring.via3(xv, lower[net])

    # MDAC top plates
    for net in ("TMP", "TMN"):
        xt, yt = labels[(net, TM1[0])]
        plate_tap(top, wiring, net, xt, yt, lower[net], field_m5)
        wiring.hline(net, lower[net], x1, xt)

    # field dummies onto VSS
    # The dummy plates carry VSS labels on both TopMetal1 and Metal5 but no
    # via between them, so one TopVia1 in the shared column joins the two.
    # It sits between the two tiers, where the column holds no dummy unit.
    xj, yj = snap(mdac.left), snap((groups[0].upper + tiers[1]["groups"][0].bottom) / 2)
    square(top, TOPVIA1, xj, yj, TV1_SIDE)
    xv = mdac.left - m5 + 1.0
    wiring.hline("VSS", lower["VSS"], x1, xv)
    wiring.via3(xv, lower["VSS"])
    square(top, METAL4, xv, lower["VSS"], PAD_M4)
    square(top, VIA4, xv, lower["VSS"], VIA)

    # flash feed row level with the lower FINN track
    finp_low, finp_high = tiers[0]["finp"], tiers[1]["finp"]
    finn_low, finn_high = tiers[0]["finn"], tiers[1]["finn"]
    y = finn_low[1]
    lower = {"FINN": y, "INN": y + TRACK_PITCH, "VSS": y + 2 * TRACK_PITCH,
             "INP": y + 3 * TRACK_PITCH, "FINP": y + 4 * TRACK_PITCH}
    device_y = max(lower.values()) + boost.CHANNEL_GAP
    specs = feed_specs
    upper = tracks(["gate_sfp", "gate_sfn"], device_y + 0.3 + boost.CHANNEL_GAP, TRACK_PITCH)
    x0, x1 = draw_row(canvas, specs, lower, upper, row_left, device_y)
    for net in ["INP", "INN", "VSS"] + list(upper):
        wiring.hline(net, (lower | upper)[net], bus_x[net], x0)
        wiring.via3(bus_x[net], (lower | upper)[net])
        taps[net].append((lower | upper)[net])

    # FINP up to both tiers
    x_finp = finp_low[0] - 1.5
    wiring.hline("FINP", lower["FINP"], x1, x_finp)
    wiring.vline("FINP", x_finp, lower["FINP"], finp_high[1])
    for y_stub in (lower["FINP"], finp_low[1], finp_high[1]):
        wiring.via3(x_finp, y_stub)
    for _, y_stub in (finp_low, finp_high):
        wiring.hline("FINP", y_stub, x_finp, finp_low[0])

    # FINN along the outer edges
    x_finn = finn_low[0] - 4.0
    wiring.hline("FINN", y, x1, finn_low[0])
    wiring.jog("FINN", x_finn, y, finn_high[1])
    wiring.hline("FINN", finn_high[1], x_finn, finn_high[0])

    # flash top-plate switches in the band between the tiers
    # Lower-tier and upper-tier groups overlap in x, so each tier has its own
    # pair of top-plate tracks and its switch rows are kept apart in x.
    # Above the lower HP track the band holds a VSS shield, the lower tier's
    # TN and TP tracks, a second shield, the upper tier's TN and TP tracks and
    # a third shield under VCMI. Each tier's taps end on its own tracks, so
    # no tap crosses a track of the other tier.
    # The TN taps cross one more row than the TP taps, so every TN track sits
    # farther from its shield than its TP track, which evens out the plate
    # capacitance of the two sides. The offsets were fitted on the extraction,
    # where TNk comes within 0.6 fF of TPk.
    band = tiers[0]["band"]
    shields = [band + 0.75, band + 2.45, band + 4.15]
    slots = [(band + 1.40, band + 1.90), (band + 3.075, band + 3.575)]
    long_lower = {"VCMI": shields[2] + 0.7, "VSS": shields[2] + 0.7 + TRUNK_PITCH}
    row_y = long_lower["VSS"] + 1.2
    # a VSS line shields gate_tp from gate_tn along the whole row
    long_upper = {"gate_tp": row_y + 1.2 + 1.2,
                  "VSS":     row_y + 1.2 + 1.2 + TRUNK_PITCH,
                  "gate_tn": row_y + 1.2 + 1.2 + 2 * TRUNK_PITCH}

    # rows centred under their groups, overlaps shared equally
    probe = Canvas(library, gdstk.Cell("probe"), workdir)
    probe.switches = canvas.switches
    nets = {net: 0.0 for net in ("TP", "TN", "VCMI", "VSS", "gate_tp", "gate_tn")}
    specs = [("xtp", 1.2, 1, ["TP", "VCMI"], "gate_tp"), ("xtn", 1.2, 1, ["TN", "VCMI"], "gate_tn")]
    x0, x1 = draw_row(probe, specs, nets, nets, 0.0, 0.0)
    width = x1 - x0
    start = {array: (array.left + array.right - width) / 2 for array in groups}
    for _ in groups:
        order = sorted(groups, key=start.get)
        for first, second in zip(order, order[1:]):
            overlap = start[first] + width + ROW_GAP - start[second]
            if overlap > 0:
                start[first] -= overlap / 2
                start[second] += overlap / 2

    right_end = row_left
    for t, tier in enumerate(tiers):
        for array in tier["groups"]:
            k = groups.index(array) + 1
            lower = dict(long_lower)
            lower[f"TN{k}"], lower[f"TP{k}"] = slots[t]
            specs = [(f"xtp{k}", 1.2, 1, [f"TP{k}", "VCMI"], "gate_tp"),
                     (f"xtn{k}", 1.2, 1, [f"TN{k}", "VCMI"], "gate_tn")]
            x0, x1 = draw_row(canvas, specs, lower, long_upper, snap(start[array]), row_y)
            right_end = max(right_end, x1)
            for net in (f"TP{k}", f"TN{k}"):
                xt, yt = labels[(net, TM1[0])]
                plate_tap(top, wiring, net, xt, yt, lower[net], field_m5)
                wiring.hline(net, lower[net], xt, (x0 + x1) / 2)

            # VSS lines beside both taps, ending on the tier's outer shield
            # The TP lines start past the tap's Metal4 pad, and the TN lines
            # beyond the P row, where the TN tap passes the FINP drops.
            tie = shields[0] if t == 0 else shields[2]
            outward = -1 if t == 0 else 1
            p_row = array.ys[1] if t == 0 else array.ys[0]
            tp_x, tp_y = labels[(f"TP{k}", TM1[0])]
            tn_x, _ = labels[(f"TN{k}", TM1[0])]
            for x, guard, y_start in ((tp_x, TP_GUARD, tp_y - outward * 0.6),
                                      (tn_x, TN_GUARD, p_row + outward * 2.0)):
                for side in (-1, 1):
                    wiring.vline("VSS", x + side * guard, y_start, tie)
                    wiring.via3(x + side * guard, tie)
    # A VSS line over gate_tn keeps it from the upper tier's FINP and HP
    # tracks, and its mirror under gate_tp gives both gate nets the same load.
    band_lines = list(long_lower.items()) + list(long_upper.items())
    band_lines += [("VSS", long_upper["gate_tn"] + TRUNK_PITCH),
                   ("VSS", long_upper["gate_tp"] - TRUNK_PITCH)]
    for net, y in band_lines:
        wiring.hline(net, y, bus_x[net], right_end, width=TRUNK)
        wiring.via3(bus_x[net], y)
        taps[net].append(y)

    # tier shields over the whole field width
    field_right = max(array.right for array in groups)
    for y in shields:
        wiring.hline("VSS", y, bus_x["VSS"], field_right, width=TRUNK)
        wiring.via3(bus_x["VSS"], y)
        taps["VSS"].append(y)

    # phi1e inverter above the MDAC switch row
    inv_x, inv_y = row_left + 2.0, mdac_top + 4.0
    top.add(gdstk.Reference(inverter, (inv_x, inv_y)))
    # net          pin x  pin y  line y, in the kit cell
    pins = {"PHI1E":   (1.24,  1.71,  5.0),
            "phi1e_n": (2.39,  1.70,  5.6),
            "VDD":     (0.30,  3.78,  6.2),
            "VSS":     (0.60,  0.00, -1.6)}
    for net, (px, py, line) in pins.items():
        x, y_pin, y_line = inv_x + px, inv_y + py, inv_y + line
        square(top, VIA1, x, y_pin, VIA)
        square(top, METAL1, x, y_pin, 0.29)
        drop(top, x, y_pin, y_line)
        wiring.hline(net, y_line, bus_x[net], x)
        wiring.via3(bus_x[net], y_line)
        taps[net].append(y_line)

    # vertical buses
    # The bootstraps reach one column and the switch rows a second, so their
    # Metal3 lines never meet. Ties between the two top-plate bootstraps join
    # the two columns, each P net the same distance above the axis as its N
    # twin below it, so the P and N columns run the same length to their
    # bootstraps. VSS lines part the ties, and straps below and above both
    # groups join every VSS guard.
    tie_y = {net: snap(axis + TRACK_PITCH * k) for k, net in TIE_SLOTS}
    used = [ys for ys in list(taps.values()) + list(boost_taps.values()) if ys]
    floor_y = min(min(ys) for ys in used) - 2.0
    roof_y = max(max(ys) for ys in used) + 2.0
    left, right = boost_columns[guards[0]], bus_columns[guards[-1]]
    guard_x = [x for i in guards for x in (boost_columns[i], bus_columns[i])]
    for x in guard_x:
        wiring.vline("VSS", x, floor_y, roof_y)
    straps = [floor_y, roof_y] + [snap(axis + TRACK_PITCH * k) for k, net in TIE_SLOTS if net == "VSS"]
    for y in straps:
        wiring.hline("VSS", y, left, right)
        for x in guard_x:
            wiring.via3(x, y)
    spans = {net: (min(taps[net] + [tie_y[net]]), max(taps[net] + [tie_y[net]]))
             for net in named if taps[net]}

    # A pair's row taps need not lie level with the axis, so the shorter bus
    # column of a pair runs on past its tie until both are equally long.
    for p_net, n_net in TWIN_BUSES:
        (p_low, p_high), (n_low, n_high) = spans[p_net], spans[n_net]
        extra = (n_high - n_low) - (p_high - p_low)
        net, extra = (p_net, extra) if extra > 0 else (n_net, -extra)
        low, high = spans[net]
        if abs(low - axis) < abs(high - axis):
            spans[net] = (low - extra, high)
        else:
            spans[net] = (low, high + extra)

    for net in named:
        width = TRUNK if net.startswith("gate_t") else WIRE
        if not taps[net]:
            wiring.vline(net, boost_x[net], min(boost_taps[net]), max(boost_taps[net]))
            bus_x[net] = boost_x[net]
            continue
        y = tie_y[net]
        wiring.vline(net, bus_x[net], *spans[net], width=width)
        wiring.vline(net, boost_x[net], min(boost_taps[net] + [y]), max(boost_taps[net] + [y]),
                     width=width)
        for x in (bus_x[net], boost_x[net]):
            wiring.via3(x, y)
        wiring.hline(net, y, boost_x[net], bus_x[net])

    # port labels
    tie_y["VSS"] = roof_y
    for net in ["VSS", "VDD", "PHI1", "PHI1B", "PHI1E", "INP", "INN", "VCMI"]:
        y_label = tie_y[net] if taps[net] else max(boost_taps[net])
        top.add(gdstk.Label(net, (bus_x[net], y_label), layer=METAL4[0], texttype=TEXT))

    wiring.check()
    library.write_gds(gds)
    return top, wiring


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/sampler.gds"
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    cell, _ = build(target)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print("sampler %.2f x %.2f um" % (x1 - x0, y1 - y0))
