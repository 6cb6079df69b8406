# ==============================================================================
# figures.py  datasheet plots from the check's run folders
# ==============================================================================
import argparse
import csv
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT       = Path(__file__).resolve().parent.parent
CORNERS    = ["tt", "ss_hot", "ss_cold", "ff_cold"]
AMPLITUDES = [-40, -30, -20, -12, -6, -3, -1, -0.5]     # dBFS of the sweep
SWEEP      = ["model/bidfront_model.sv", "model/backend_model.sv",
              "rtl/calibration_engine.sv", "verify/model_sine_tb.sv"]


class FigureError(RuntimeError):
    """A run folder or result that the plots need is missing."""


def need(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path} is missing: run make check first")
    return path


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, out, note):
    figure.text(0.99, 0.01, note, ha="right", va="bottom", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=80)
    print(f"figure written to {out}")


# ==============================================================================
# Residue transfer, transistors against the model
# ==============================================================================

def residue(run, out):
    path = need(run / "spec" / "agreement" / "tt" / "agreement.csv")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    for code in range(7):
        points = [row for row in rows if int(row["code"]) == code]
        vin = np.array([float(row["vin_v"]) for row in points]) * 1e3
        transistor = np.array([float(row["transistor_v"]) for row in points]) * 1e3
        model = np.array([float(row["model_v"]) for row in points]) * 1e3
        left.plot(vin, transistor, "o", color="tab:blue", markersize=4,
                  label="transistors, extracted sampler" if code == 0 else None)
        left.plot(vin, model, "-", color="tab:orange", linewidth=1,
                  label="model" if code == 0 else None)
        right.plot(vin, transistor - model, "o-", markersize=3, linewidth=0.8,
                   label=f"code {code}")
    left.set_xlabel("input (mV, differential)")
    left.set_ylabel("residue (mV)")
    left.set_title("forced-code residue transfer, tt")
    left.legend(fontsize=7)
    right.set_xlabel("input (mV, differential)")
    right.set_ylabel("transistors minus model (mV)")
    right.set_title("difference")
    right.legend(fontsize=6, ncol=2)
    for axis in (left, right):
        axis.grid(alpha=0.3)
    save(figure, out, f"agreement bench, {path.parent.name}")


# ==============================================================================
# Model spectrum and amplitude sweep
# ==============================================================================

def model_folder(run):
    folder = run / "spec" / "model" / "tt_sample_1"
    need(folder / "codes.txt")
    need(folder / "bidfront.params")
    return folder


def spectrum(run, out):
    from bidfront import model
    folder = model_folder(run)
    codes, _, _ = model.read_record(folder / "codes.txt")
    codes = codes / 64
    sndr = model.sndr_db(codes, model.TONE)
    power = np.abs(np.fft.rfft(codes - codes.mean())) / (codes.size / 2)
    level = 20 * np.log10(np.maximum(power, 1e-12) / 512)
    frequency = np.arange(power.size) / codes.size * 10.0
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(frequency, level, linewidth=0.7, color="tab:blue")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-130, 5)
    axis.set_title(f"model, calibrated, 4,096 points, -1 dBFS 4.9 MHz: SNDR {sndr:.1f} dB")
    axis.grid(alpha=0.3)
    save(figure, out, f"model bench, tt sample 1, noise an estimate")


def amplitude(run, out):
    from bidfront import model
    folder = model_folder(run)
    levels, sndrs = [], []
    with tempfile.TemporaryDirectory() as scratch:
        binary = Path(scratch) / "sweep.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / name) for name in SWEEP],
                       check=True, capture_output=True)
        for level in AMPLITUDES:
            subprocess.run(["vvp", "-n", str(binary), f"+params={folder / 'bidfront.params'}",
                            "+seed=1", "+noise=1", f"+amplitude_dbfs={level}"],
                           cwd=scratch, check=True, capture_output=True)
            codes, _, _ = model.read_record(Path(scratch) / "codes.txt")
            codes = codes / 64
            levels.append(level)
            sndrs.append(model.sndr_db(codes, model.TONE))
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(5, 3.2))
    axis.plot(levels, sndrs, "o-", color="tab:blue")
    axis.axhline(57, color="tab:red", linewidth=0.8, linestyle="--")
    axis.set_xlabel("input amplitude (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    axis.set_title("model, calibrated, 4.9 MHz, tt sample 1")
    axis.grid(alpha=0.3)
    save(figure, out, "model, parameters of the model bench at tt sample 1, noise an estimate")


# ==============================================================================
# PSRR and settling over the corners
# ==============================================================================

def values(run):
    path = need(run / "spec" / "values.csv")
    table = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            table.setdefault(row["row"], {})[row["where"]] = float(row["value"])
    return table


def corners(run, out):
    table = values(run)
    for row in ("psrr", "settling_error"):
        if row not in table:
            raise FigureError(f"values.csv holds no {row} row")
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.0))
    positions = np.arange(len(CORNERS))
    for sample, marker in ((1, "o"), (2, "s")):
        psrr = [table["psrr"].get(f"{corner} sample {sample}", np.nan) for corner in CORNERS]
        left.plot(positions, psrr, marker, label=f"sample {sample}")
    left.axhline(46, color="tab:red", linewidth=0.8, linestyle="--", label="limit")
    left.axhline(55, color="0.5", linewidth=0.8, linestyle=":", label="stretch")
    left.set_ylabel("PSRR (dB)")
    left.set_title("PSRR, 20 mVpp 1 MHz on VDD")
    settling = [table["settling_error"].get(corner, np.nan) for corner in CORNERS]
    right.bar(positions, settling, color="tab:blue")
    right.set_ylabel("settling error (mV)")
    right.set_title("settling error, limit 0.5 mV")
    for axis in (left, right):
        axis.set_xticks(positions, CORNERS)
        axis.grid(alpha=0.3)
    left.legend(fontsize=7)
    save(figure, out, "psrr and settling benches, extracted sampler")


# ==============================================================================
# Command line
# ==============================================================================

PLOTS = {"residue": residue, "spectrum": spectrum, "amplitude": amplitude, "corners": corners}


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from the check's run folders")
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("run", type=Path, help="build/signoff/bidfront of a finished check")
    parser.add_argument("out", type=Path)
    arguments = parser.parse_args(argv)
    try:
        PLOTS[arguments.plot](arguments.run, arguments.out)
    except (FigureError, subprocess.CalledProcessError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
