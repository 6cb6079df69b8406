# ==============================================================================
# plot.py  spectrum and residue plot of the sine bench
# ==============================================================================
import sys
from pathlib import Path

import numpy as np

from bidfront import bench, measure


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m bidfront.plot BENCH.raw OUT.png", file=sys.stderr)
        return 2
    raw, out = Path(argv[0]), Path(argv[1])

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        record = bench.StageRecord(bench.read(raw, ["time", "v(clk)", "v(phi2e)", "v(holdp)",
                                                    "v(holdn)", "v(vin)"] + bench.BITS))
        weights, _ = record.weights()
        values = bench.decoded(record, weights, 100)
    except (bench.BenchError, measure.MeasureError, bench.RawError) as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    span = slice(bench.WARM + bench.FORCED, bench.WARM + bench.FORCED + 100)
    sndr = measure.sndr_db(values, 49)

    # spectrum of the decoded record, rectangular window (coherent tone)
    spectrum = np.abs(np.fft.rfft(values)) / (values.size / 2)
    spectrum_db = 20 * np.log10(np.maximum(spectrum, 1e-12) / 0.5)
    frequency = np.arange(spectrum.size) / values.size * 10.0

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4))
    left.plot(frequency, spectrum_db, color="tab:blue", linewidth=1)
    left.set_xlabel("frequency (MHz)")
    left.set_ylabel("dBFS")
    left.set_title(f"decoded output, SNDR {sndr:.1f} dB")
    left.grid(alpha=0.3)
    right.plot(record.inputs[span] * 1e3, record.residues[span] * 1e3, ".", color="tab:red")
    right.set_xlabel("input at the CLK fall (mV, differential)")
    right.set_ylabel("residue (mV, differential)")
    right.set_title("residue transfer, sine samples")
    right.grid(alpha=0.3)
    figure.suptitle("bidfront schematic, tt, -1 dBFS 4.9 MHz, ideal 8-bit back end", fontsize=9)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=90)
    print(f"plot written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
