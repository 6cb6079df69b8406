# ==============================================================================
# model.py  model bench: block runs, parameters, sine record, SNDR
# ==============================================================================
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from bidfront import bench, field
from bidfront.measure import THRESHOLDS, MeasureError, largest_magnitude, spice_number

ROOT          = Path(__file__).resolve().parents[1]
BOLTZMANN     = 1.380649e-23    # J/K
AREA_DENSITY  = 1.5e-3          # cap_cmim at the typical corner, F/m^2
EDGE_DENSITY  = 40e-12          # cap_cmim edge, F/m
CAP_CORNER    = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}
CAP_AGREEMENT = 0.02            # measured MDAC capacitors against the netlist
CTH_UNITS     = [5, 3, 1, 1, 3, 5]
TONE          = 2007
POINTS        = 4096
RATE          = 10e6            # conversion rate of the model record, Hz
AMPLITUDE     = 0.5 * 10 ** (-1 / 20)   # -1 dBFS tone, differential V
FULL_CODE     = 65535           # 10-bit output with 6 fractional bits
TOP_CELL      = "cells/bidfront.spice"
NOMINAL_SEED  = 1               # seed of a run without mismatch
ERROR_LIMIT   = 10e-3           # OTA input error that still counts as in feedback, V

NAMES = ["vr", "c1", "c2", "c3", "c4", "cp", "gain", "cubic", "tau", "window", "noise",
         "trip1", "trip2", "trip3", "trip4", "trip5", "trip6",
         "delay_mdac0", "delay_mdac1", "delay_mdac2", "delay_flash0", "delay_flash1", "delay_flash2",
         "offset"]

SOURCES = ["model/bidfront_model.sv", "model/backend_model.sv",
           "rtl/calibration_engine.sv", "verify/model_sine_tb.sv"]
OSDI    = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class ModelError(RuntimeError):
    """A block run, parameter or record that cannot give the model's figures."""


def emit(name, value):
    print(f"{name} = {value:.6g}")


# ==============================================================================
# Parameter file
# ==============================================================================

def write_parameters(path, values, comments=()):
    """Parameter file of the stage model, every name once, SI units."""
    missing = [name for name in NAMES if name not in values]
    extra = [name for name in values if name not in NAMES]
    if missing or extra:
        raise ModelError(f"parameters missing {missing} or unknown {extra}")
    lines = [f"# {comment}" for comment in comments]
    for name in NAMES:
        value = float(values[name])
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is not a number: {value}")
        lines.append(f"{name:<12} {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Parameters of a model file, every name once with a number."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no parameter file")
    values = {}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("#")[0].strip()
        if not line:
            continue
        words = line.split()
        if len(words) != 2 or words[0] not in NAMES:
            raise ModelError(f"{path}:{number}: not a parameter line: {raw.strip()!r}")
        if words[0] in values:
            raise ModelError(f"{path}:{number}: {words[0]} given twice")
        try:
            value = float(words[1])
        except ValueError:
            raise ModelError(f"{path}:{number}: {words[0]} is not a number: {words[1]!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}:{number}: {words[0]} is not finite")
        values[words[0]] = value
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    return values


# ==============================================================================
# Deck text
# ==============================================================================

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set: run the bench through signoff")
    return value


def deck_body(path):
    """A project deck without its title and .end, its bench includes inlined.

    The leaf cells come from the run's netlist, so an include of a cell file
    is dropped, but the top cell is not listed and is inlined.
    """
    path = ROOT / path
    if not path.is_file():
        raise ModelError(f"{path}: no such deck")
    lines = path.read_text().splitlines()
    if path.suffix == ".sp":
        lines = lines[1:]
    body = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".end":
            break
        if len(words) == 2 and words[0].lower() == ".include":
            if words[1].startswith("cells/") and words[1] != TOP_CELL:
                continue
            body += deck_body(words[1]).splitlines()
            continue
        body.append(line)
    return "\n".join(body)


def subcircuit(path, name, rename):
    """Text of one subcircuit of a cell file, under a new name."""
    lines, inside = [], False
    for line in (ROOT / path).read_text().splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            inside = True
        if inside:
            lines.append(line)
            if words[:1] == [".ends"]:
                break
    if not lines or lines[-1].lower().split()[:1] != [".ends"]:
        raise ModelError(f"{path}: no complete subcircuit {name}")
    return re.sub(rf"\b{name}\b", rename, "\n".join(lines))


def deck(title, body):
    """A deck of this run: header, simulated netlist, then the body."""
    return (f"* {title}\n"
            f".include {environment('SIGNOFF_HEADER')}\n"
            f".include {environment('SIGNOFF_NETLIST')}\n"
            f"{body}\n.end\n")


# ==============================================================================
# Simulation
# ==============================================================================

def run_directory():
    return Path(environment("SIGNOFF_DIR"))


def spice_init(directory):
    """The kit's device libraries and one thread, beside the decks."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    (directory / ".spiceinit").write_text("\n".join(lines) + "\n")


FAILED = re.compile(r"^\s*error|simulation\(s\) aborted|timestep too small", re.IGNORECASE | re.MULTILINE)


DECK_CPU = {}


def simulate(name, text):
    """Run one deck in batch mode and return its log; any failure raises."""
    directory = run_directory()
    spice_init(directory)
    (directory / f"{name}.sp").write_text(text)
    log = directory / f"{name}.log"
    before = cpu_seconds(resource.RUSAGE_CHILDREN)
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=directory,
                                stdout=handle, stderr=subprocess.STDOUT)
    DECK_CPU[name] = cpu_seconds(resource.RUSAGE_CHILDREN) - before
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise ModelError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    failure = FAILED.search(output)
    if failure:
        line = output[failure.start():].splitlines()[0].strip()
        raise ModelError(f"{name}: {line}, see {log}")
    return output


def printed(output, names, deck_name):
    """Figures that a deck echoed as 'name = number'."""
    found = {}
    for line in output.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"{deck_name}: {match.group(1)} is not a number: {match.group(2)}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{deck_name}: no {', '.join(missing)} in its log")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise ModelError(f"{deck_name}: {', '.join(bad)} not finite")
    return found


# ==============================================================================
# OTA
# ==============================================================================

def ota_loop():
    """Gain, loop crossover and input-referred noise from the ota bench's deck."""
    lines = deck_body("benches/ota.sp").splitlines()
    found = [n for n, line in enumerate(lines) if line.split()[:3] == ["meas", "ac", "fcross"]]
    if len(found) != 1:
        raise ModelError("benches/ota.sp: no single measure of the loop crossover fcross")

    # printed before the noise analysis leaves the plot that holds it
    lines.insert(found[0] + 1, 'echo "fcross_hz = $&fcross"')

    # operating point kept for the gain curve's start
    found = [n for n, line in enumerate(lines) if line.strip() == "op"]
    if len(found) != 1:
        raise ModelError("benches/ota.sp: no single operating point")
    lines.insert(found[0] + 1, f"print all > {OPERATING_POINT}")
    body = "\n".join(lines)
    output = simulate("ota_loop", deck("model bench, OTA loop and noise", body))
    return printed(output, ["dc_gain_db", "phase_margin_deg", "fcross_hz", "noise_uv_rms"], "ota_loop")


OPERATING_POINT = "ota_op.txt"

GAIN_CURVE = """
* The DC paths of the summing nodes pull the output difference to the
* target instead of to zero, so the sweep moves the output across the
* residue range with the loop closed.
vtarget target 0 0

* The input error is about 0.2 mV at 0.5 V of output, no more than reltol
* 3e-4 allows at the 0.7 V summing nodes, so the sweep runs far tighter.
* Each half starts at 0 V from the ota bench's own operating point, given
* as node sets, because a start from nothing failed through gmin and source
* stepping at ss_cold (nominal sample with E sources, seed 2 with B sources).
.control
option reltol=1e-6 vntol=1e-9 abstol=1e-15
set wr_singlescale
set wr_vecnames
dc vtarget 0 0.5 0.025
let vout = v(outp) - v(outn)
let error = v(gn) - v(gp)
wrdata gain_curve_up.txt vout error
dc vtarget 0 -0.5 -0.025
let vout = v(outp) - v(outn)
let error = v(gn) - v(gp)
wrdata gain_curve_down.txt vout error
.endc
"""


def operating_point(path):
    """Node voltages that an ngspice 'print all' wrote after an op, V."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no operating point")
    nodes = {}
    for raw in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", raw)
        if not match:
            if raw.strip():
                raise ModelError(f"{path}: not a 'name = value' line: {raw.strip()!r}")
            continue
        name, value = match.groups()

        # branch currents, and the inner nodes that ngspice adds for an E
        # source with an expression, are no nets of the deck
        if "#" in name or re.search(r"_int\d*$", name):
            continue
        try:
            nodes[name] = float(value)
        except ValueError:
            raise ModelError(f"{path}: {name} is not a number: {value!r}") from None
    if not nodes or not all(math.isfinite(value) for value in nodes.values()):
        raise ModelError(f"{path}: no node voltages, or one that is not finite")
    return nodes


def ota_curve_deck(nodes):
    """The ota bench's amplify network with its output pulled over +-0.5 V."""
    network = deck_body("benches/ota.sp").split("\n.control")[0]
    lines, replaced = [], 0
    for line in network.splitlines():
        words = line.split()
        if words and words[0] in ("edcp", "edcn"):
            sign = "+" if words[0] == "edcp" else "-"
            node = "dcp" if words[0] == "edcp" else "dcn"
            line = f"{words[0]}    {node}   0   vol='v(vcmi) {sign} 0.5*(v(outp) - v(outn) - v(target))'"
            replaced += 1
        lines.append(line)
    if replaced != 2:
        raise ModelError("benches/ota.sp: the DC paths edcp and edcn of the summing nodes are not found")
    lines += [f".nodeset v({name})={value:.10g}" for name, value in nodes.items()]
    return deck("model bench, OTA gain curve", "\n".join(lines) + GAIN_CURVE)


def fit_gain_curve(vout, error):
    """Gain and cubic of e(v) = v / gain * (1 + cubic v^2) over the swept output."""
    vout = np.asarray(vout, dtype=float)
    error = np.asarray(error, dtype=float)
    if vout.size < 8 or vout.size != error.size or not np.all(np.isfinite(vout + error)):
        raise ModelError("gain curve: too few or garbled points")
    if np.ptp(vout) < 0.8:
        raise ModelError(f"gain curve: the output spans only {np.ptp(vout):.3f} V")
    if np.max(np.abs(error - np.median(error))) > ERROR_LIMIT:
        raise ModelError("gain curve: the input error leaves 10 mV, the OTA is out of feedback")
    cubic_term, _, linear, _ = np.polyfit(vout, error, 3)
    if linear <= 0:
        raise ModelError(f"gain curve: error slope {linear:.3g} is not positive, the feedback sign is wrong")
    return 1.0 / linear, cubic_term / linear


def gain_curve_half(path):
    """Output and input error of one half of the gain curve sweep, V."""
    try:
        lines = Path(path).read_text().splitlines()[1:]
        table = np.loadtxt(lines, ndmin=2) if len(lines) >= 2 else np.empty((0, 0))
    except (OSError, ValueError) as error:
        raise ModelError(f"gain curve: {path} not read: {error}") from None
    if table.shape[0] < 2 or table.shape[1] < 3:
        raise ModelError(f"gain curve: {path} holds no vout and error columns")
    return table[:, 1], table[:, 2]


def ota_curve():
    directory = run_directory()
    simulate("ota_curve", ota_curve_deck(operating_point(directory / OPERATING_POINT)))
    up = gain_curve_half(directory / "gain_curve_up.txt")
    down = gain_curve_half(directory / "gain_curve_down.txt")

    # both halves start at 0 V, which is taken once
    vout = np.concatenate([down[0][:0:-1], up[0]])
    error = np.concatenate([down[1][:0:-1], up[1]])
    return fit_gain_curve(vout, error)


# ==============================================================================
# Capacitors
# ==============================================================================

def cmim(width, length, corner=1.0):
    """cap_cmim value of the kit from its drawn size in m."""
    return corner * AREA_DENSITY * width * length + EDGE_DENSITY * 2 * (width + length)


def netlist_capacitors(path, corner=1.0):
    """MDAC capacitors and the top-plate wiring of the simulated sampler, F.

    Each capacitor k of a side is its cap_cmim plus the wiring from the top
    plate to its own bottom plate, less the wiring to the other side's bottom
    plate, because the two bottom plates always move in opposite directions.
    """
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such netlist")
    arrays = {"tmp": {}, "tmn": {}}
    inside = False
    for raw in path.read_text().splitlines():
        words = raw.split("$")[0].lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "sampler"
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x") and "cap_cmim" in words:
            plates = words[1:3]
            top = next((net for net in plates if net in arrays), None)
            if top is None:
                continue
            bottom = plates[1] if plates[0] == top else plates[0]
            size = dict(word.split("=", 1) for word in words if "=" in word)
            try:
                value = cmim(spice_number(size["w"]), spice_number(size["l"]), corner)
            except (KeyError, ValueError):
                raise ModelError(f"{path}: cap_cmim without a readable w and l: {raw.strip()}") from None
            arrays[top][bottom] = arrays[top].get(bottom, 0.0) + value
    try:
        couplings = bench.wiring(path, nets=["tmp", "tmn"])
    except bench.BenchError as error:
        raise ModelError(str(error)) from None
    values = {}
    for top, side, other in (("tmp", "p", "n"), ("tmn", "n", "p")):
        for k in range(1, 5):
            own, far = f"b{side}{k}", f"b{other}{k}"
            if own not in arrays[top]:
                raise ModelError(f"{path}: no cap_cmim from {top.upper()} to {own.upper()}")
            values[f"c{k}_{side}"] = (arrays[top][own] + couplings[top].get(own, 0.0)
                                      - couplings[top].get(far, 0.0))

        # the other top plate and the other side's bottom plates move against
        # this plate, so their wiring counts twice
        against = {f"tm{other}"} | {f"b{other}{k}" for k in range(1, 5)}
        own = {f"b{side}{k}" for k in range(1, 5)}
        values[f"wiring_{side}"] = sum(c * (2 if net in against else 1)
                                       for net, c in couplings[top].items() if net not in own)
    return values


CAPACITANCE = """
* Supplies, references and bias
vdd     vdd     0       {vdd}
vcmref  cm      0       {vcm}
ibias   vdd     ibias   10u
xbias   ibias vcmi vbn vbc vbpc vbcm vdd 0 bias

* Sampler held in amplify, every net but the top plates at a fixed level
vphi1   phi1    0       0
vphi1b  phi1b   0       {vdd}
vphi1e  phi1e   0       0
vinp    inp     cm      0
vinn    inn     cm      0
vfinp   finp    cm      0
vfinn   finn    cm      0
BOTTOMS
xsample inp inn bp1 bp2 bp3 bp4 bn1 bn2 bn3 bn4 tmp tmn finp finn
+       tp1 tp2 tp3 tp4 tp5 tp6 tn1 tn2 tn3 tn4 tn5 tn6
+       hp1 hp2 hp3 hp4 hp5 hp6 hn1 hn2 hn3 hn4 hn5 hn6
+       vcmi phi1 phi1b phi1e vdd 0 sampler

* Top plates at VCMI through their probes
etmp    tmpdc   0       vcmi 0 1
etmn    tmndc   0       vcmi 0 1
vtmp    tmp     tmpdc   dc 0 ac 0
vtmn    tmn     tmndc   dc 0 ac 0

* The OTA on the top plates with its first stage reset, which holds the
* input pair at its balanced amplify operating point. Its outputs are held
* near VCM by 1 kohm.
vophi1  ophi1   0       {vdd}
vophi1b ophi1b  0       0
xota    tmn tmp outp outn vbcm vbn vbc vbpc ophi1 ophi1b vdd 0 ota
routp   outp    cm      1k
routn   outn    cm      1k

* The open-loop OTA finds no operating point at reltol 3e-4, only through
* the transient one, three times slower. The capacitances read the same to
* six digits at 1e-3.
.control
option reltol=1e-3
alter @vtmp[acmag] = 1
ac lin 1 1meg 1meg
MEASURE_P
alter @vtmp[acmag] = 0
alter @vtmn[acmag] = 1
ac lin 1 1meg 1meg
MEASURE_N
.endc
"""


def capacitance_deck():
    bottoms = [f"vb{s}{k}    b{s}{k}     cm      0" for s in "pn" for k in range(1, 5)]
    bottoms += [f"vh{s}{k}    h{s}{k}     cm      0" for s in "pn" for k in range(1, 7)]
    body = CAPACITANCE.replace("BOTTOMS", "\n".join(bottoms))
    for side, other in (("p", "n"), ("n", "p")):
        lines = [f"let total_{side} = imag(-i(vtm{side})) / (2 * pi * 1e6)",
                 f"let across_{side} = imag(i(vtm{other})) / (2 * pi * 1e6)",
                 f'echo "total_{side} = $&total_{side}"',
                 f'echo "across_{side} = $&across_{side}"']
        for k in range(1, 5):
            for s in "pn":
                lines += [f"let c{side}_b{s}{k} = imag(i(vb{s}{k})) / (2 * pi * 1e6)",
                          f'echo "c{side}_b{s}{k} = $&c{side}_b{s}{k}"']
        body = body.replace(f"MEASURE_{side.upper()}", "\n".join(lines))
    return deck("model bench, MDAC capacitances of the amplify phase", body)


def summing_capacitors(found):
    """c1 to c4 and cp, means of both sides, from the measured admittances.

    With the two top plates driven in opposite directions, each top plate
    sees its whole capacitance plus once more the capacitance between them,
    and capacitor k acts as its own-side value less the other side's.
    """
    values, sides = {}, {}
    for side, other in (("p", "n"), ("n", "p")):
        steps = [found[f"c{side}_b{side}{k}"] - found[f"c{side}_b{other}{k}"] for k in range(1, 5)]
        differential = found[f"total_{side}"] + found[f"across_{side}"]
        sides[side] = steps + [differential - sum(steps)]
    for k in range(1, 5):
        values[f"c{k}"] = 0.5 * (sides["p"][k - 1] + sides["n"][k - 1])
    values["cp"] = 0.5 * (sides["p"][4] + sides["n"][4])
    if min(values.values()) <= 0:
        raise ModelError(f"capacitances not positive: {values}")
    return values


def capacitors():
    names = ([f"total_{s}" for s in "pn"] + [f"across_{s}" for s in "pn"]
             + [f"c{side}_b{s}{k}" for side in "pn" for s in "pn" for k in range(1, 5)])
    found = printed(simulate("capacitance", capacitance_deck()), names, "capacitance")
    values = summing_capacitors(found)

    # the read netlist at this cap corner must agree with the measurement
    cap = os.environ.get("SIGNOFF_CAP", "typ")
    if cap not in CAP_CORNER:
        raise ModelError(f"cap corner {cap} is not one of {', '.join(CAP_CORNER)}")
    read = netlist_capacitors(environment("SIGNOFF_NETLIST"), CAP_CORNER[cap])
    for k in range(1, 5):
        expected = 0.5 * (read[f"c{k}_p"] + read[f"c{k}_n"])
        if abs(values[f"c{k}"] / expected - 1) > CAP_AGREEMENT:
            raise ModelError(f"c{k}: measured {values[f'c{k}'] * 1e15:.2f} fF, "
                             f"netlist {expected * 1e15:.2f} fF")
    wiring = 0.5 * (read["wiring_p"] + read["wiring_n"])
    if values["cp"] < wiring:
        raise ModelError(f"cp {values['cp'] * 1e15:.2f} fF is below its wiring alone, {wiring * 1e15:.2f} fF")
    values["cp_wiring"] = wiring
    return values


# ==============================================================================
# Comparators
# ==============================================================================

COMPARATORS = """
* Supplies, references, clock and bias
vdd     vdd     0       {vdd}
vrp     vrefp   0       {vrefp}
vrn     vrefn   0       {vrefn}
vcmref  vcm     0       {vcm}
ibias   vdd     ibias   10u
vhalf   half    0       {vdd / 2}

* CLK starts high, so that the operating point finds every latch in reset
vclk01  clk01   0       pulse(1 0 50n 100p 100p 49.9n 100n)
xclk    clk     clk01   vdd 0 bench_clock
xclock  clk phi1 phi1b phi1e phic phi2 phi2b phi2e vdd 0 clockgen
xbias   ibias vcmi vbn vbc vbpc vbcm vdd 0 bias

* The amplify phases drive the flip-around switches, about 32 um of nmos
* and 64 um of pmos gate, estimated here.
cphi2   phi2    0       70f
cphi2b  phi2b   0       140f

* Top-plate switches on the boosted gates of the sampler, with the MDAC
* top-plate switch and its array as the rest of each gate's load
xtree   phi1e_n phi1e   vdd 0 sg13g2_inv_4
xboosttp vcmi gate_tp phi1e phi1e_n vdd 0 model_boost side=23u wpass=3u wdis=3u wclamp=1.5u
xboosttn vcmi gate_tn phi1e phi1e_n vdd 0 model_boost side=23u wpass=3u wdis=3u wclamp=1.5u
xtmp    tmp     gate_tp vcmi 0 sg13_lv_nmos w=18u l=0.13u ng=15
xtmn    tmn     gate_tn vcmi 0 sg13_lv_nmos w=18u l=0.13u ng=15
ARRAYS

* The operating point, taken in track, leaves the boost plates at the level
* of their gate nets, 0.65 V under what a hold phase gives, and the first
* sample then read up to 0.36 mV off the later ones at a top plate (tt,
* seed 1). Starting them at VCMI plus 0.91 VDD, as a hold phase leaves them
* at tt, cuts that to 35 uV, so the first cycle already decides.
.ic v(xboosttp.boost)={0.69 + 0.909 * vdd} v(xboosttn.boost)={0.69 + 0.909 * vdd}

* Successive approximation of every comparator at once, one accumulator each.
* A slow ramp at 1 mV a cycle would need 60 cycles to cross +-30 mV, while
* six halving steps from 32 mV reach +-63 mV and leave each trip within 1 mV
* in six cycles. The update window, 30 ns of area, lies in the amplify
* phase after each decision.
.param cacc = 1p
.param twin = 30n
vwin    win     0       pulse(0 1 60n 1n 1n 29n 100n)
COMPARATOR_CELLS

.control
save v(half) v(phi2) v(phi2e) ACCUMULATORS
tran 1n 600n 0 5n
let halfvdd = v(half)[0]
let window = -1
meas tran window trig v(phi2) val=$&halfvdd rise=2 targ v(phi2e) val=$&halfvdd fall=2
echo "window = $&window"
echo "comparator,threshold_mv,trip_mv" > trips.csv
READINGS
.endc
"""


def plate_loads(path):
    """Wiring load of each flash top plate in the simulated sampler, F.

    The wiring to the plate's own flash bus and Cth drive plate is left out,
    because it acts as part of Cin and Cth, which the field deck accounts
    for; the rest loads the plate and scales the latch offset at the input.
    """
    try:
        couplings = bench.wiring(path, nets=bench.PLATES[2:])
    except bench.BenchError as error:
        raise ModelError(str(error)) from None
    loads = {}
    for plate, nets in couplings.items():
        own = bench.signal_nets(plate) | {f"h{plate[1]}{plate[2]}"}
        loads[plate] = sum(c for net, c in nets.items() if net not in own)
    return loads


def comparator_deck(loads):
    """Six comparators, each with its own input, Cin, Cth and search.

    Each Cin bottom plate reaches its input through a transmission gate that
    opens on the PHI1 fall, in place of the bootstrapped SF switch. Whatever
    charge the gate leaves lands on the bottom plate, which the comparator's
    own switch then takes to VCM, so it does not move the trip.
    """
    arrays = []
    for side in "pn":
        arrays += [f"xcu{side}{k}   tm{side}    0  cap_cmim w=9.95u l=9.95u" for k in range(1, 5)]
    cells = []
    for k, (threshold, units) in enumerate(zip(THRESHOLDS, CTH_UNITS), 1):
        refs = "vrefp vrefn" if k <= 3 else "vrefn vrefp"
        cells += ["", f"* comparator {k}, threshold {threshold * 1e3:+.1f} mV",
                  f"bdiff{k}  vdiff{k}  0  v = {threshold} + v(acc{k})",
                  f"bsrcp{k}  srcp{k}   0  v = {{vcm}} + v(vdiff{k}) / 2",
                  f"bsrcn{k}  srcn{k}   0  v = {{vcm}} - v(vdiff{k}) / 2"]
        for side in "pn":
            plate = f"t{side}{k}"
            cells += [f"rdrv{side}{k}  src{side}{k}  in{side}{k}  200",
                      f"xsfn{side}{k}  in{side}{k}  phi1   fin{side}{k}  0    sg13_lv_nmos w=2u l=0.13u ng=1",
                      f"xsfp{side}{k}  in{side}{k}  phi1b  fin{side}{k}  vdd  sg13_lv_pmos w=4u l=0.13u ng=2",
                      f"xcin{side}{k}  {plate}  fin{side}{k}  model_cin",
                      f"xtop{side}{k}  {plate}  gate_t{side}  vcmi  0  sg13_lv_nmos w=1.2u l=0.13u ng=1"]
            cells += [f"xcth{side}{k}_{u}  {plate}  h{side}{k}  cap_cmim w=1.24u l=1.24u"
                      for u in range(1, units + 1)]
            if loads[plate] > 0:
                cells.append(f"cload{side}{k}  {plate}  0  {loads[plate]:.6g}   $ extracted plate wiring")
        cells += [f"xcomp{k}  tn{k} tp{k} finp{k} finn{k} hp{k} hn{k} {refs} vcm phi1 phi1b phic out{k} vdd 0 comparator",
                  f"xload{k}  load{k} out{k} vdd vdd 0 sg13g2_nand2_1",
                  f"cwire{k}  out{k}  0  5f",
                  f"bacc{k}   0 acc{k}  i = v(win) * (v(out{k}) > {{vdd / 2}} ? -1 : 1) * 32m"
                  f" * pow(0.5, floor((time - 60n) / 100n)) * cacc / twin",
                  f"cacc{k}   acc{k}  0  {{cacc}}",
                  f"racc{k}   acc{k}  0  1e15"]
    cells.append(".nodeset " + " ".join(f"v(out{k})=0" for k in range(1, 7)))
    readings = []
    for k, threshold in enumerate(THRESHOLDS, 1):
        readings += [f"meas tran acc{k} find v(acc{k}) at=595n",
                     f"let trip{k} = {threshold * 1e3} + acc{k} * 1000",
                     f'echo "{k},{threshold * 1e3},$&trip{k}" >> trips.csv']
    body = (deck_body("benches/fixture.spice") + "\n"
            + subcircuit("cells/sampler.spice", "sampler_boost", "model_boost") + "\n"
            + subcircuit("cells/sampler.spice", "sampler_cin", "model_cin") + "\n"
            + COMPARATORS.replace("ARRAYS", "\n".join(arrays))
                         .replace("COMPARATOR_CELLS", "\n".join(cells))
                         .replace("ACCUMULATORS", " ".join(f"v(acc{k}) v(out{k})" for k in range(1, 7)))
                         .replace("READINGS", "\n".join(readings)))
    return deck("model bench, trip points of the six comparators", body)


def read_trips(path):
    """Trip points and offsets from the nominal thresholds of the six comparators, V."""
    try:
        rows, (thresholds, trips) = bench.columns(path, "threshold_mv", "trip_mv")
    except bench.BenchError as error:
        raise ModelError(str(error)) from None
    if len(rows) != 6:
        raise ModelError(f"{path} holds {len(rows)} comparators, not 6")
    if not np.allclose(thresholds, THRESHOLDS * 1e3):
        raise ModelError(f"{path} holds thresholds {list(thresholds)}, not the stage's")
    if not np.all(np.isfinite(trips)):
        raise ModelError(f"{path} holds a trip that is not a number")
    return trips * 1e-3, (trips - thresholds) * 1e-3


def worst_offset(offsets):
    """Largest offset magnitude of the six comparators."""
    return abs(largest_magnitude(offsets))


def comparators():
    loads = plate_loads(environment("SIGNOFF_NETLIST"))
    output = simulate("comparators", comparator_deck(loads))
    window = printed(output, ["window"], "comparators")["window"]
    if not 30e-9 < window < 60e-9:
        raise ModelError(f"comparators: amplify window {window:.3g} s is not a clock generator's")
    trips, offsets = read_trips("trips.csv")
    return trips, offsets, window


# ==============================================================================
# Drawn flash field
# ==============================================================================

def drawn_field(shares):
    """Trip shifts, MDAC offset and path delays of the drawn field, V and s."""
    simulate("model_field", deck("model bench, drawn field", deck_body("benches/model_field.sp")))
    try:
        return field.read(run_directory(), shares)
    except field.FieldError as error:
        raise ModelError(f"model_field: {error}") from None


def held_hd3_dbc(delays, amplitude=AMPLITUDE, tone=TONE, points=POINTS, rate=RATE):
    """Third harmonic of the MDAC path's held values for the record's tone, dBc.

    The held value is the input less its slope times the path delay
    tau0 + tau1 v + tau2 v^2, as the stage model samples it.
    """
    tau0, tau1, tau2 = (float(value) for value in delays)
    if math.gcd(tone, points) != 1 or not 0 < 3 * tone % points:
        raise ModelError(f"tone bin {tone} is not coherent in {points} points")
    phase = 2 * np.pi * tone * np.arange(points) / points
    vin = amplitude * np.sin(phase)
    slope = amplitude * 2 * np.pi * rate * tone / points * np.cos(phase)
    held = vin - slope * (tau0 + tau1 * vin + tau2 * vin ** 2)
    spectrum = np.abs(np.fft.rfft(held))
    third = 3 * tone % points
    third = min(third, points - third)
    return 20 * np.log10(spectrum[third] / spectrum[tone])


# ==============================================================================
# Sine record
# ==============================================================================

def sndr_db(codes, tone):
    """SNDR of a coherent record: the signal bin against every other bin but DC."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 16 or not np.all(np.isfinite(codes)):
        raise ModelError("record: too short or not finite")
    if not 0 < tone < codes.size // 2 or math.gcd(tone, codes.size) != 1:
        raise ModelError(f"record: tone bin {tone} is not coherent in {codes.size} points")
    power = np.abs(np.fft.rfft(codes)) ** 2
    power[1:(codes.size + 1) // 2] *= 2
    signal = power[tone]
    noise = power[1:].sum() - signal
    if noise <= 1e-12 * signal:
        raise ModelError("record: no noise or distortion at all")
    return 10 * np.log10(signal / noise)


def signal_dbfs(codes, tone, full_scale=1024):
    """Tone amplitude against the converter's half range."""
    codes = np.asarray(codes, dtype=float)
    amplitude = 2 * np.abs(np.fft.rfft(codes)[tone]) / codes.size
    return 20 * np.log10(amplitude / (full_scale / 2))


def read_record(path):
    """Corrected code, back-end code and count of ones of each recorded sample."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no record")
    try:
        table = np.loadtxt(path, dtype=int, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path}: garbled record: {error}") from None
    if table.shape != (POINTS, 3):
        raise ModelError(f"{path} holds {table.shape[0]} rows of {table.shape[1]}, "
                         f"not {POINTS} of code, back-end code and ones")
    codes, backend, ones = table.T
    if codes.min() < 0 or codes.max() > FULL_CODE:
        raise ModelError(f"{path} holds a code outside 0 to {FULL_CODE}")
    if backend.min() < -128 or backend.max() > 127 or ones.min() < 0 or ones.max() > 6:
        raise ModelError(f"{path} holds a back-end code or count of ones out of range")
    return codes, backend, ones


def corrected(codes, backend, ones, weights):
    """Output in 10-bit LSB, checked against its back-end codes and weights.

    The engine's code is backend + 128 plus the weights below the count of
    ones, with their 6 fractional bits. A record whose codes do not follow
    from its back-end codes and counts is misaligned.
    """
    steps = np.concatenate([[0], np.cumsum(np.asarray(weights, dtype=int))])
    expected = np.clip((backend + 128) * 64 + steps[ones], 0, FULL_CODE)
    wrong = np.count_nonzero(expected != codes)
    if wrong:
        raise ModelError(f"record: {wrong} codes do not follow from their back-end codes and weights")
    return codes / 64


def compiled_sine():
    """The model's sine bench, compiled once in the run folder."""
    path = run_directory() / "model_sine.vvp"
    if not path.is_file():
        sources = [str(ROOT / source) for source in SOURCES]
        compiled = subprocess.run(["iverilog", "-g2012", "-o", path.name] + sources,
                                  cwd=path.parent, capture_output=True, text=True)
        if compiled.returncode != 0:
            raise ModelError(f"iverilog: {compiled.stderr.strip()}")
    return path


def sine_record(parameters_path, seed, noise=True):
    """Calibration and the 4,096-point sine in Icarus; codes and engine figures."""
    directory = run_directory()
    name = "model_sine" if noise else "model_sine_noiseless"
    record = "codes.txt" if noise else "codes_noiseless.txt"
    result = subprocess.run(["vvp", "-n", compiled_sine().name, f"+params={parameters_path}",
                             f"+seed={seed}", f"+noise={int(noise)}", f"+record={record}"],
                            cwd=directory, capture_output=True, text=True)
    (directory / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError(f"vvp exited with {result.returncode}, see {directory / f'{name}.log'}")
    names = ["calibration_cycles", "record_points", "invalid_codes"] + [f"weight{i}" for i in range(6)]
    figures = printed(result.stdout, names, "model_sine_tb")
    if figures["invalid_codes"] != 0 or figures["record_points"] != POINTS:
        raise ModelError(f"model_sine_tb: {figures['invalid_codes']:.0f} invalid codes "
                         f"in {figures['record_points']:.0f} recorded")
    codes, backend, ones = read_record(directory / record)
    output = corrected(codes, backend, ones, [figures[f"weight{i}"] for i in range(6)])
    return output, figures


# ==============================================================================
# Bench
# ==============================================================================

def cpu_seconds(*who):
    """User and system time of this process and its finished children, s."""
    total = 0.0
    for usage in (who or (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)):
        record = resource.getrusage(usage)
        total += record.ru_utime + record.ru_stime
    return total


def mdac_offset(zero, caps, vr):
    """Input-referred MDAC offset of the model from the field deck's zero, V.

    The field deck finds the input that leaves no residue at code 3, where
    capacitor 1 is driven up and capacitor 3 down. That zero already holds
    the DAC's own (c1 - c3) Vr, which the model's charge adds again, so it
    is taken out here.
    """
    sampled = caps["c1"] + caps["c2"] + caps["c3"] + caps["c4"]
    if not sampled > 0:
        raise ModelError(f"sampled capacitance {sampled:.3g} F is not positive")
    return zero + (caps["c1"] - caps["c3"]) * vr / sampled


def parameters():
    """Block runs of this corner and sample, written to the parameter file."""
    directory = run_directory()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    seed = int(os.environ.get("SIGNOFF_SEED") or NOMINAL_SEED)
    temperature = float(environment("SIGNOFF_TEMP")) + 273.15
    vr = float(environment("SIGNOFF_VREFP")) - float(environment("SIGNOFF_VREFN"))

    # block runs
    loop = ota_loop()
    gain, cubic = ota_curve()
    caps = capacitors()
    trips, offsets, window = comparators()
    try:
        shares = bench.plate_shares(environment("SIGNOFF_NETLIST"))
    except bench.BenchError as error:
        raise ModelError(str(error)) from None
    drawn = drawn_field(shares)

    # noise, an estimate from .noise and the sampled kT/C
    sampled = caps["c1"] + caps["c2"] + caps["c3"] + caps["c4"]
    ktc = math.sqrt(2 * BOLTZMANN * temperature / sampled)
    noise = math.hypot(loop["noise_uv_rms"] * 1e-6, ktc)

    values = {"vr": vr, "gain": gain, "cubic": cubic, "window": window, "noise": noise,
              "tau": 1 / (2 * math.pi * loop["fcross_hz"]),
              "offset": mdac_offset(drawn["offset"], caps, vr)}
    values.update({f"delay_{path}{order}": drawn[f"delay_{path}{order}"]
                   for path in ("mdac", "flash") for order in range(3)})
    values.update({name: caps[name] for name in ("c1", "c2", "c3", "c4", "cp")})
    for k in range(1, 7):
        values[f"trip{k}"] = trips[k - 1] + drawn[f"shift{k}"]
    parameters = directory / "bidfront.params"
    write_parameters(parameters, values, [
        f"bidfront stage model parameters, corner {corner}, seed {seed}, from the model bench's block runs",
        "noise is an estimate from the OTA's .noise and the sampled kT/C"])
    read_parameters(parameters)
    return {"path": parameters, "values": values, "seed": seed, "caps": caps, "loop": loop,
            "ktc": ktc, "noise": noise, "offsets": offsets, "drawn": drawn, "window": window,
            "gain": gain, "cubic": cubic, "vr": vr, "shares": shares}


def run():
    found = parameters()
    caps, loop, drawn, offsets = found["caps"], found["loop"], found["drawn"], found["offsets"]
    values, window, ktc, noise = found["values"], found["window"], found["ktc"], found["noise"]
    vr, gain, cubic, seed = found["vr"], found["gain"], found["cubic"], found["seed"]
    parameters_path = found["path"]

    # parameters as figures
    emit("vr_v", vr)
    for k in range(1, 5):
        emit(f"c{k}_ff", caps[f"c{k}"] * 1e15)
    emit("cp_ff", caps["cp"] * 1e15)
    emit("cp_wiring_ff", caps["cp_wiring"] * 1e15)
    emit("ota_dc_gain_db", loop["dc_gain_db"])
    emit("gain_v_per_v", gain)
    emit("cubic_per_v2", cubic)
    emit("fcross_mhz", loop["fcross_hz"] * 1e-6)
    emit("tau_ns", values["tau"] * 1e9)
    emit("window_ns", window * 1e9)
    emit("ota_noise_estimate_uv_rms", loop["noise_uv_rms"])
    emit("ktc_noise_estimate_uv_rms", ktc * 1e6)
    emit("noise_estimate_uv_rms", noise * 1e6)
    for k in range(1, 7):
        emit(f"offset{k}_mv", offsets[k - 1] * 1e3)
        emit(f"shift{k}_mv", drawn[f"shift{k}"] * 1e3)
        emit(f"trip{k}_mv", values[f"trip{k}"] * 1e3)
    emit("offset_mv", worst_offset(offsets) * 1e3)
    emit("field_zero_mv", drawn["offset"] * 1e3)
    emit("mdac_offset_mv", values["offset"] * 1e3)
    for plate in ("tmp", "tmn"):
        emit(f"share_{plate}", found["shares"][plate])
    for path in ("mdac", "flash"):
        for name in ("low", "middle", "high"):
            emit(f"delay_{path}_{name}_ps", drawn[f"delay_{path}_{name}"] * 1e12)
        emit(f"delay_{path}0_ps", drawn[f"delay_{path}0"] * 1e12)
        emit(f"delay_{path}1_ps_per_v", drawn[f"delay_{path}1"] * 1e12)
        emit(f"delay_{path}2_ps_per_v2", drawn[f"delay_{path}2"] * 1e12)
    emit("delay_mdac_residue_ps", drawn["delay_mdac_residue"] * 1e12)
    emit("held_hd3_dbc", held_hd3_dbc([drawn[f"delay_mdac{order}"] for order in range(3)]))

    # calibration and sine record
    output, figures = sine_record(parameters_path, seed)
    emit("calibration_cycles", figures["calibration_cycles"])
    for i in range(6):
        emit(f"weight{i + 1}_lsb", figures[f"weight{i}"] / 64)
    emit("signal_dbfs", signal_dbfs(output, TONE))
    emit("sndr_db", sndr_db(output, TONE))

    # same record with the model's noise off, beside the transistors' tone
    noiseless, _ = sine_record(parameters_path, seed, noise=False)
    emit("sndr_noiseless_db", sndr_db(noiseless, TONE))
    for name, seconds in DECK_CPU.items():
        emit(f"cpu_{name}_s", seconds)
    emit("cpu_s", cpu_seconds())


def main():
    try:
        run()
    except (ModelError, bench.BenchError, MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
