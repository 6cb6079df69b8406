#!/usr/bin/env python3
# ==============================================================================
# latch.py  StrongARM delay and offset tables for the flash comparator
# ==============================================================================

import math
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

ROOT       = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLES     = os.path.join(ROOT, "sizing", "tables")
PDK_ROOT   = os.environ.get("PDK_ROOT", "/opt/pdk")
SPICEINIT  = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
STDCELL    = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                          "sg13g2_stdcell.spice")

# ------------------------------------------------------------------------------
# Sweep grid
# ------------------------------------------------------------------------------
PAIR_WIDTHS   = [2.0, 4.0, 8.0, 16.0]                # um, total, in fingers of 2 um
PAIR_LENGTHS  = [0.26, 0.5, 1.0]                     # um
INPUT_DIFFS   = [0.5, 1.0, 2.0, 3.5, 10.0, 50.0]     # mV at the latch input
OFFSET_SIZES  = [(2.0, 0.5), (4.0, 0.26), (4.0, 0.5), (8.0, 0.26), (16.0, 0.26)]
OFFSET_SEEDS  = list(range(1, 13))
CORNERS = {
    "tt":      {"mos": "mos_tt", "vdd": 1.20, "temp": 25},
    "ss_cold": {"mos": "mos_ss", "vdd": 1.08, "temp": -20},
}

PERIOD_NS   = 2.0
VCMI        = 0.70
NAND_LOAD   = 5e-15
RAMP_SPAN   = 0.024          # V, differential, staircase from -12 mV to +12 mV in 0.5 mV
RAMP_CYCLES = 48

# Kit mismatch coefficients (sg13g2_moslv_mismatch.lib), one device, per sqrt(um^2)
NMOS_DELVTO = 3.9e-3
NMOS_FACTUO = 5.0e-3
PAIR_ID_GM  = 0.07           # V, ID/gm of the pair early in the decision


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
CELL = os.path.join(ROOT, "cells", "comparator.spice")


def latch_netlist(width, length):
    """The comparator cell with its input pair and neutralising dummies resized."""
    text = open(CELL).read()
    fingers = max(1, round(width / 2))
    sizes = {"xm1": f"w={width}u l={length}u ng={fingers}",
             "xm2": f"w={width}u l={length}u ng={fingers}",
             "xm35": f"w={width / 2}u l=0.13u ng=1",
             "xm36": f"w={width / 2}u l=0.13u ng=1"}
    for device, size in sizes.items():
        pattern = rf"^({device}\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_nmos\s+)w=\S+\s+l=\S+\s+ng=\S+"
        text, count = re.subn(pattern, rf"\g<1>{size}", text, flags=re.M)
        if count != 1:
            sys.exit(f"input device {device} not found in {CELL}")
    return text


def deck(corner, width, length, source, stop_ns, measures, mismatch_seed=None, step="5p"):
    settings = CORNERS[corner]
    mos = settings["mos"] + ("_mismatch" if mismatch_seed is not None else "")
    seed = f".option seed={mismatch_seed}" if mismatch_seed is not None else ""
    return f"""* strongarm sizing run
.lib cornerMOSlv.lib {mos}
.include {STDCELL}
.option num_threads=1
{seed}
.temp {settings['temp']}
{latch_netlist(width, length)}
vdd   VDD 0 {settings['vdd']}
vclk  clkin 0 pulse(0 {settings['vdd']} {PERIOD_NS / 2}n 100p 100p {PERIOD_NS / 2 - 0.1}n {PERIOD_NS}n)
xdrv1 clkb clkin VDD 0 sg13g2_inv_1
xdrv2 phic clkb  VDD 0 sg13g2_inv_4
{source}
xdut  inp inn vcm vcm href href vrefn vrefp vcm 0 VDD phic out VDD 0 comparator
vcmb  vcm   0 0.6
vref1 vrefn 0 0.35
vref2 vrefp 0 0.85
vhref href  0 0.6
xload y out VDD VDD 0 sg13g2_nand2_1
cwire out 0 {NAND_LOAD}
.tran {step} {stop_ns}n
{measures}
.end
"""


def run(text):
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(open(SPICEINIT).read())
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(text)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=600,
                                env=dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT))
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    if result.returncode != 0:
        sys.exit(f"ngspice failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return values


# ------------------------------------------------------------------------------
# Decision time
# ------------------------------------------------------------------------------
def delay_row(corner, width, length):
    """PHIC rise to OUT 50 % for each input difference, rising and falling OUT."""
    vdd = CORNERS[corner]["vdd"]
    times, values = [0.0], []
    for diff in INPUT_DIFFS:
        values += [-diff, diff, -diff]
    points = []
    for index, value in enumerate(values):
        start = index * PERIOD_NS + 0.2
        points.append(f"{start:.3f}n {value * 1e-3 / 2:.6g}")
        points.append(f"{start + PERIOD_NS - 0.05:.3f}n {value * 1e-3 / 2:.6g}")
    half = " ".join(points)
    neg = " ".join(f"{p.split()[0]} {-float(p.split()[1]):.6g}" for p in points)
    source = (f"vcm cm 0 {VCMI}\n"
              f"vp inp cm pwl({half})\n"
              f"vn inn cm pwl({neg})")
    measures = []
    for index in range(len(values)):
        if index % 3 == 0:
            continue
        edge = index * PERIOD_NS + PERIOD_NS / 2
        kind = "rise" if values[index] > 0 else "fall"
        measures.append(f".meas tran d{index} trig v(phic) val={vdd / 2} rise=1 td={edge - 0.3}n "
                        f"targ v(out) val={vdd / 2} {kind}=1 td={edge - 0.3}n")
    result = run(deck(corner, width, length, source, len(values) * PERIOD_NS, "\n".join(measures)))
    row = []
    for number, diff in enumerate(INPUT_DIFFS):
        rise = result.get(f"d{3 * number + 1}", math.nan)
        fall = result.get(f"d{3 * number + 2}", math.nan)
        row.append(max(rise, fall) * 1e12)
    return row


# ------------------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------------------
def offset_trip(width, length, seed):
    """Input difference at which OUT first goes high on a slow upward staircase."""
    vdd = CORNERS["tt"]["vdd"]
    points = []
    for cycle in range(RAMP_CYCLES + 2):
        value = -RAMP_SPAN / 2 + RAMP_SPAN * min(cycle, RAMP_CYCLES) / RAMP_CYCLES
        start = cycle * PERIOD_NS + 0.2
        points.append(f"{start:.3f}n {value / 2:.6g}")
        points.append(f"{start + PERIOD_NS - 0.05:.3f}n {value / 2:.6g}")
    half = " ".join(points)
    neg = " ".join(f"{p.split()[0]} {-float(p.split()[1]):.6g}" for p in points)
    source = (f"vcm cm 0 {VCMI}\n"
              f"vp inp cm pwl({half})\n"
              f"vn inn cm pwl({neg})")
    measures = f".meas tran tup when v(out)={vdd / 2} rise=1 td=2n"
    result = run(deck("tt", width, length, source, (RAMP_CYCLES + 2) * PERIOD_NS, measures,
                      mismatch_seed=seed, step="20p"))
    if "tup" not in result:
        return math.nan
    cycle = int((result["tup"] * 1e9 - PERIOD_NS / 2) // PERIOD_NS)
    return -RAMP_SPAN / 2 + RAMP_SPAN * min(cycle, RAMP_CYCLES) / RAMP_CYCLES


def pelgrom_sigma(width, length):
    """Pair threshold and current-factor mismatch, input-referred."""
    area = width * length
    vth = math.sqrt(2) * NMOS_DELVTO / math.sqrt(area)
    beta = math.sqrt(2) * NMOS_FACTUO / math.sqrt(area) * PAIR_ID_GM
    return math.hypot(vth, beta)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def write_table(name, header, rows):
    path = os.path.join(TABLES, name)
    with open(path, "w") as handle:
        handle.write(f"# generated by sizing/latch.py, do not edit\n")
        handle.write(",".join(header) + "\n")
        for row in rows:
            handle.write(",".join(row) + "\n")
    print(f"wrote {path}")


def main():
    os.makedirs(TABLES, exist_ok=True)

    rows = []
    for corner in CORNERS:
        for length in PAIR_LENGTHS:
            for width in PAIR_WIDTHS:
                delays = delay_row(corner, width, length)
                rows.append([corner, f"{width:g}", f"{length:g}", f"{width * length:.3f}"]
                            + [f"{value:.1f}" for value in delays])
                print(",".join(rows[-1]), flush=True)
    write_table("latch_delay.csv",
                ["corner", "pair_w_um", "pair_l_um", "pair_area_um2"]
                + [f"t_{diff:g}mV_ps" for diff in INPUT_DIFFS], rows)

    rows = []
    for width, length in OFFSET_SIZES:
        trips = np.array([offset_trip(width, length, seed) for seed in OFFSET_SEEDS])
        if np.any(np.isnan(trips)):
            sys.exit(f"offset ramp missed the trip point for {width}/{length}")
        rows.append([f"{width:g}", f"{length:g}", f"{width * length:.3f}",
                     f"{pelgrom_sigma(width, length) * 1e3:.2f}",
                     f"{np.std(trips, ddof=1) * 1e3:.2f}", f"{np.mean(trips) * 1e3:.2f}",
                     str(len(trips)), " ".join(f"{value * 1e3:.2f}" for value in trips)])
        print(",".join(rows[-1]), flush=True)
    write_table("latch_offset.csv",
                ["pair_w_um", "pair_l_um", "pair_area_um2", "pair_sigma_mv",
                 "latch_sigma_mv", "latch_mean_mv", "seeds", "trips_mv"], rows)


if __name__ == "__main__":
    main()
