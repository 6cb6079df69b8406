# ==============================================================================
# boost.py  constant-VGS bootstrap of the sampler switches
# ==============================================================================
import json
import os
import subprocess

try:
    import gdstk
except ImportError:
    gdstk = None                                        # klayout's python only runs PCell jobs

PDK_ROOT    = os.environ.get("PDK_ROOT", "/opt/pdk")
KLAYOUT_DIR = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout")

VARIANTS = {
    "sm": {"side": 20.0,  "wpass": 2.0,  "wdis": 1.0,  "wclamp": 0.5},
    "sf": {"side": 24.0,  "wpass": 1.0,  "wdis": 1.0,  "wclamp": 0.5},
    "tp": {"side": 23.0,  "wpass": 3.0,  "wdis": 3.0,  "wclamp": 1.5},
}

# layer, datatype
ACTIV       = (1, 0)
GATPOLY     = (5, 0)
CONT        = (6, 0)
METAL1      = (8, 0)
METAL2      = (10, 0)
PSD         = (14, 0)
VIA1        = (19, 0)
VIA2        = (29, 0)
METAL3      = (30, 0)
METAL3_TEXT = (30, 25)
NWELL       = (31, 0)
VIA3        = (49, 0)
METAL4      = (50, 0)
VIA4        = (66, 0)
METAL5      = (67, 0)
TOPVIA1     = (125, 0)
TOPMETAL1   = (126, 0)

# drawing values, um
GRID        = 0.005
VIA         = 0.19                                      # Via1 to Via4 side
VIA_END     = 0.05                                      # metal endcap past a via
CONT_SIDE   = 0.16
POLY_PAD    = 0.30                                      # Cont plus 0.07 GatPoly each side
M1_PAD      = 0.31                                      # holds Cont and Via1, clears 0.09 um2
M1_STRAP    = 0.21                                      # Via1 plus 0.01 each side
STRIP_WIDTH = 0.16                                      # kit S/D Metal1 strip
WIRE        = 0.20                                      # Metal2 to Metal4 width
TRACK_PITCH = 0.50
LINK_PITCH  = 0.60
CHANNEL_GAP = 1.20                                      # Activ edge to first track
DEVICE_GAP  = 1.00                                      # Activ to Activ along the row
WELL_MARGIN = 0.50                                      # NWell past its Activ
WELL_GAP    = 2.00                                      # NW.b1 asks 1.8 between nets
TAP_WIDTH   = 0.36
TAP_HEIGHT  = 0.60
PSD_MARGIN  = 0.10
GATE_CONT_Y = 0.36                                      # Cont centre above Activ top
SD_VIA_Y    = -0.45                                     # Via1 centre below Activ bottom
PLATE_RING  = 0.60                                      # kit Metal5 past MIM
ISLAND_GAP  = 0.40                                      # Metal5 island to bottom plate
TV1_SIDE    = 0.42
TV1_M5      = 0.10                                      # Metal5 enclosure of TopVia1
TV1_TM1     = 0.42                                      # TopMetal1 enclosure of TopVia1
TM1_WIDTH   = 1.64
CAP_GAP     = 3.00                                      # row end to cap origin
M4_PAD      = 0.72                                      # Metal4 pad length under a via stack


# ==============================================================================
# Kit PCells
# ==============================================================================

def write_pcell(job):
    """Runs inside klayout and writes one kit PCell, flattened, to its own GDS."""
    import pya

    layout = pya.Layout()
    layout.dbu = 0.001
    pcell = layout.create_cell(job["device"], "SG13_dev", job["params"])
    if pcell is None:
        raise RuntimeError(f"no PCell {job['device']} in SG13_dev")
    holder = layout.create_cell(job["name"])
    holder.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    holder.flatten(True)
    layout.write(job["path"])


def fetch_pcell(library, device, params, name, workdir):
    """Builds one PCell GDS through klayout once and adds its cell to library."""
    path = os.path.join(workdir, f"{name}.gds")
    if not os.path.exists(path):
        job = {"device": device, "params": params, "name": name, "path": path}
        env = dict(os.environ, KLAYOUT_PATH=KLAYOUT_DIR)
        subprocess.run(["klayout", "-zz", "-r", os.path.abspath(__file__),
                        "-rd", "pcell_job=" + json.dumps(job)],
                       check=True, env=env)
    cell = gdstk.read_gds(path).cells[0]
    cell.name = name
    library.add(cell)
    return cell


# ==============================================================================
# Geometry helpers
# ==============================================================================

def um(value):
    return f"{value:g}u"


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, side):
    rect(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def boxes(cell, layer):
    return [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]


def extent(cell, layer):
    """Bounding box of one layer of a flat cell."""
    found = boxes(cell, layer)
    return (min(b[0][0] for b in found), min(b[0][1] for b in found),
            max(b[1][0] for b in found), max(b[1][1] for b in found))


def columns(cell, layer, edge):
    """Distinct left edges or centres of one layer's shapes, left to right."""
    found = boxes(cell, layer)
    if edge == "left":
        return sorted({snap(b[0][0]) for b in found})
    return sorted({snap((b[0][0] + b[1][0]) / 2) for b in found})


class Device:
    """A placed kit MOS with its strip and gate positions in the top cell."""

    def __init__(self, name, cell, x, sd_nets, gate_net):
        ax0, ay0, ax1, ay1 = extent(cell, ACTIV)
        self.name     = name
        self.activ    = (x + ax0, ay0, x + ax1, ay1)
        self.strips   = [x + s for s in columns(cell, METAL1, "centre")]
        self.gates    = [x + g for g in columns(cell, GATPOLY, "left")]
        self.gate_len = min(b[1][0] - b[0][0] for b in boxes(cell, GATPOLY))
        self.sd_nets  = sd_nets
        self.gate_net = gate_net
        if len(self.strips) != len(sd_nets):
            raise ValueError(f"{name}: {len(self.strips)} strips for {len(sd_nets)} nets")


# ==============================================================================
# Floorplan
# ==============================================================================

def device_groups(values):
    """The row left to right, grouped by the well each device sits in."""
    wpass, wdis, wclamp = values["wpass"], values["wdis"], values["wclamp"]
    # name, kind, w, ng, S/D nets left to right, gate net
    substrate = [
        ("xcharge_bot", "nmos", 1.0,    1, ["bottom", "VSS"],          "CLKB"),
        ("xdischarge",  "nmos", wdis,   1, ["discharge", "VSS"],       "CLKB"),
        ("xprotect",    "nmos", wdis,   1, ["GATE", "discharge"],      "VDD"),
        ("xbot_in",     "nmos", wpass,  2, ["IN", "bottom", "IN"],     "GATE"),
        ("xclamp",      "nmos", wclamp, 1, ["bottom", "IN"],           "CLK"),
        ("xfollow",     "nmos", 0.5,    1, ["control", "bottom"],      "GATE"),
        ("xstart",      "nmos", 1.0,    1, ["control", "bottom"],      "CLK"),
    ]
    vdd_well = [
        ("xrelease",    "pmos", 0.5,    1, ["control", "VDD"],         "CLK"),
    ]
    boost_well = [
        ("xcharge_top", "pmos", 1.0,    1, ["VDD", "boost"],           "GATE"),
        ("xtop_gate",   "pmos", wpass,  2, ["boost", "GATE", "boost"], "control"),
    ]
    return [(None, substrate), ("VDD", vdd_well), ("boost", boost_well)]


# channel assignment
# S/D nets take tracks below the row and gate nets above it, so no Metal2 drop
# crosses another. The nets found in both channels meet on Metal4 at the left.
LOWER_NETS = ["VSS", "IN", "bottom", "discharge", "GATE", "control", "VDD", "boost"]
UPPER_NETS = ["CLKB", "CLK", "GATE", "VDD", "control"]
LINK_NETS  = ["GATE", "VDD", "control"]
PORTS      = {"IN": "lower", "GATE": "lower", "VDD": "lower", "VSS": "lower",
              "CLK": "upper", "CLKB": "upper"}


# ==============================================================================
# Drawing
# ==============================================================================

def draw_boost(library, variant, workdir):
    """Draws sampler_boost_<variant> into library and returns the top cell."""
    values = VARIANTS[variant]
    top = gdstk.Cell(f"sampler_boost_{variant}")
    library.add(top)
    kit = {}

    def kit_mos(kind, w, ng):
        name = f"{variant}_{kind}_w{w:g}_ng{ng}".replace(".", "p")
        if name not in kit:
            params = {"w": um(w), "l": "0.13u", "ng": str(ng)}
            kit[name] = fetch_pcell(library, kind, params, name, workdir)
        return kit[name]

    # device row
    devices = []
    taps    = [(0.0, "VSS")]
    wells   = []
    x = TAP_WIDTH + DEVICE_GAP
    for well_net, group in device_groups(values):
        if well_net:
            well_left = x if not wells else x - DEVICE_GAP + WELL_GAP
            x = well_left + WELL_MARGIN
        for name, kind, w, ng, sd_nets, gate_net in group:
            cell = kit_mos(kind, w, ng)
            top.add(gdstk.Reference(cell, (x, 0.0)))
            device = Device(name, cell, x, sd_nets, gate_net)
            devices.append(device)
            x = device.activ[2] + DEVICE_GAP
        if well_net:
            taps.append((x, well_net))
            wells.append((well_left, x + TAP_WIDTH + WELL_MARGIN))
            x += TAP_WIDTH + DEVICE_GAP
    row_right = x - DEVICE_GAP
    tallest = max(d.activ[3] for d in devices)

    # channel tracks
    lower = {net: -CHANNEL_GAP - TRACK_PITCH * i for i, net in enumerate(LOWER_NETS)}
    upper = {net: tallest + CHANNEL_GAP + TRACK_PITCH * i for i, net in enumerate(UPPER_NETS)}
    links = {net: -1.0 - LINK_PITCH * i for i, net in enumerate(LINK_NETS)}
    cap_x = row_right + CAP_GAP
    cap_y = min(lower.values()) - WIRE / 2 + PLATE_RING
    ring  = cap_x - PLATE_RING / 2                      # Metal5 ring left of MIM
    left  = min(links.values()) - WIRE
    right = ring + VIA / 2 + VIA_END

    for y in lower.values():
        rect(top, METAL3, left, y - WIRE / 2, right, y + WIRE / 2)
    for y in upper.values():
        rect(top, METAL3, left, y - WIRE / 2, row_right, y + WIRE / 2)

    def drop(x, y_from, y_to, wire, via):
        rect(top, wire, x - WIRE / 2, min(y_from, y_to) - VIA / 2 - VIA_END,
             x + WIRE / 2, max(y_from, y_to) + VIA / 2 + VIA_END)
        square(top, via, x, y_to, VIA)

    # source and drain drops
    for device in devices:
        y0 = device.activ[1] + SD_VIA_Y
        for xs, net in zip(device.strips, device.sd_nets):
            rect(top, METAL1, xs - STRIP_WIDTH / 2, y0, xs + STRIP_WIDTH / 2, device.activ[1])
            rect(top, METAL1, xs - M1_STRAP / 2, y0 - VIA / 2 - VIA_END,
                 xs + M1_STRAP / 2, y0 + VIA / 2 + VIA_END)
            square(top, VIA1, xs, y0, VIA)
            drop(xs, y0, lower[net], METAL2, VIA2)

    # gate contacts
    # Both fingers of a two-gate device share one poly bar and one contact.
    for device in devices:
        y1 = device.activ[3]
        yc = y1 + GATE_CONT_Y
        xg0 = device.gates[0]
        xg1 = device.gates[-1] + device.gate_len
        xc = (xg0 + xg1) / 2
        for xg in device.gates:
            rect(top, GATPOLY, xg, y1, xg + device.gate_len, yc)
        rect(top, GATPOLY, min(xg0, xc - POLY_PAD / 2), yc - POLY_PAD / 2,
             max(xg1, xc + POLY_PAD / 2), yc + POLY_PAD / 2)
        square(top, CONT, xc, yc, CONT_SIDE)
        square(top, METAL1, xc, yc, M1_PAD)
        square(top, VIA1, xc, yc, VIA)
        drop(xc, yc, upper[device.gate_net], METAL2, VIA2)

    # substrate and well taps
    for xt, net in taps:
        xc = xt + TAP_WIDTH / 2
        yc = TAP_HEIGHT / 2
        rect(top, ACTIV, xt, 0.0, xt + TAP_WIDTH, TAP_HEIGHT)
        if net == "VSS":
            rect(top, PSD, xt - PSD_MARGIN, -PSD_MARGIN,
                 xt + TAP_WIDTH + PSD_MARGIN, TAP_HEIGHT + PSD_MARGIN)
        square(top, CONT, xc, yc, CONT_SIDE)
        square(top, METAL1, xc, yc, M1_PAD)
        square(top, VIA1, xc, yc, VIA)
        drop(xc, yc, lower[net], METAL2, VIA2)

    # n-wells
    for x0, x1 in wells:
        rect(top, NWELL, x0, -WELL_MARGIN, x1, tallest + GATE_CONT_Y + WELL_MARGIN)

    # links between channels
    for net, xl in links.items():
        square(top, VIA3, xl, lower[net], VIA)
        drop(xl, lower[net], upper[net], METAL4, VIA3)

    # boost capacitor
    side = values["side"]
    name = f"{variant}_cmim_{side:g}".replace(".", "p")
    cap = fetch_pcell(library, "cmim", {"w": um(side), "l": um(side)}, name, workdir)
    top.add(gdstk.Reference(cap, (cap_x, cap_y)))

    # bottom plate to its track
    # The cap sits level with the lower channel, so Via4 and Via3 stack in the
    # Metal5 ring over the bottom track. The Metal4 pad is long enough for
    # the 0.144 um2 minimum area.
    yb = lower["bottom"]
    square(top, VIA4, ring, yb, VIA)
    square(top, VIA3, ring, yb, VIA)
    rect(top, METAL4, ring - WIRE / 2, yb - M4_PAD / 2, ring + WIRE / 2, yb + M4_PAD / 2)

    # top plate to its track
    # TopMetal1 leaves the plate for a Metal5 island clear of the bottom plate.
    # The kit insets the plate from MIM on some sides, so the strap starts
    # from the plate's own corner.
    plate = extent(cap, TOPMETAL1)
    island = TV1_SIDE + 2 * TV1_M5
    xi = cap_x - PLATE_RING - ISLAND_GAP - island / 2
    yi = cap_y + plate[1] + TM1_WIDTH / 2
    rect(top, TOPMETAL1, xi - TV1_SIDE / 2 - TV1_TM1, yi - TM1_WIDTH / 2,
         cap_x + plate[0] + TM1_WIDTH, yi + TM1_WIDTH / 2)
    square(top, TOPVIA1, xi, yi, TV1_SIDE)
    square(top, METAL5, xi, yi, island)
    square(top, VIA4, xi, yi, VIA)
    drop(xi, yi, lower["boost"], METAL4, VIA3)

    # port labels
    for net, channel in PORTS.items():
        y = (lower if channel == "lower" else upper)[net]
        top.add(gdstk.Label(net, (left + WIRE, y), layer=METAL3_TEXT[0],
                            texttype=METAL3_TEXT[1]))
    return top


if "pcell_job" in globals():
    write_pcell(json.loads(globals()["pcell_job"]))
