# ==============================================================================
# bench.py  post-processing of the stage benches
# ==============================================================================
import argparse
import csv
import os
import sys
from pathlib import Path

import numpy as np

from bidfront import measure
from bidfront.measure import LSB_10, THRESHOLDS, MeasureError
from bidfront.rawfile import RawError, read

WARM          = 4           # warm-up cycles ahead of the forced codes
FORCED        = 24          # forced-code cycles, two a code
HOLD_READ     = 5e-9        # back-end hold read after the PHI2E fall, s
SAMPLE_LEAD   = 0.12e-9     # both networks read this long before PHI1 falls, s
CIN           = 40e-15      # flash input capacitor, F
CTH           = np.array([12.5, 7.5, 2.5, 2.5, 7.5, 12.5]) * 1e-15
CSM           = 600e-15     # MDAC sampling capacitance a side, F
DEVICE_MDAC   = 50e-15      # OTA input pair and top-plate switch on TMP and TMN, F
DEVICE_FLASH  = 25e-15      # comparator input pair of 4.16 um2 and top-plate switch on each flash top plate, F
PLATES        = ["tmp", "tmn"] + [f"t{side}{k}" for side in "pn" for k in range(1, 7)]
SETTLE_LIMIT  = 1e-4        # two cycles of one forced code agree within, V
BITS          = ["v(t0)", "v(t1)", "v(t2)", "v(t3)", "v(t4)", "v(t5)"]


class BenchError(RuntimeError):
    """A bench record that cannot give its figures."""


def emit(name, value):
    print(f"{name} = {value:.6g}")


# ==============================================================================
# Stage record
# ==============================================================================

class StageRecord:
    """Per-cycle residue, code and flash readings of a stage transient."""

    def __init__(self, vectors, shares=None):
        self.vectors = vectors
        time = vectors["time"]
        clock = vectors["v(clk)"]
        level = 0.5 * float(np.max(clock))
        self.clock_falls = measure.crossings(time, clock, level, "fall")
        falls = measure.crossings(time, vectors["v(phi2e)"], level, "fall")

        # one sample per amplify phase, the first PHI2E fall after each CLK fall
        sample_times = []
        for fall in self.clock_falls:
            later = falls[falls > fall]
            if later.size == 0:
                break
            sample_times.append(later[0])
        self.sample_times = np.array(sample_times)
        if self.sample_times.size == 0:
            raise BenchError("no PHI2E fall after a CLK fall: the stage never sampled")
        read_at = self.sample_times + HOLD_READ
        read_at = read_at[read_at <= time[-1]]
        self.sample_times = self.sample_times[:read_at.size]
        self.residues = (measure.sample(time, vectors["v(holdp)"], read_at)
                         - measure.sample(time, vectors["v(holdn)"], read_at))
        bits = np.column_stack([measure.sample(time, vectors[name], self.sample_times) > level
                                for name in BITS])
        self.codes = measure.thermometer_code(bits)
        self.inputs = measure.sample(time, vectors["v(vin)"], self.clock_falls[:read_at.size])
        if shares is not None:
            self.mdac_held, self.flash_held = self._held_charges(level, shares)

    def _held_charges(self, level, shares):
        """Charge-equivalent samples of both networks after the top plates open.

        The top plates float from the PHI1E fall while the bottom plates still
        track, so bottom minus (Ctotal / Csignal) times top is the value that
        each network froze, whatever the plates have moved since. shares
        holds Ctotal / Csignal of each top plate.
        """
        time = self.vectors["time"]
        falls = measure.crossings(time, self.vectors["v(xdut.phi1)"], level, "fall")
        at = []
        for fall in self.clock_falls[:self.residues.size]:
            later = falls[falls > fall]
            if later.size == 0:
                raise BenchError("PHI1 did not fall after a CLK fall")
            at.append(later[0] - SAMPLE_LEAD)
        at = np.array(at)

        def node(net):
            return measure.sample(time, self.vectors[f"v(xdut.{net})"], at)

        def mdac_side(side):
            bottom = np.mean([node(f"b{side}{k}") for k in range(1, 5)], axis=0)
            return bottom - shares[f"tm{side}"] * node(f"tm{side}")

        def flash_side(side, k):
            return node(f"fin{side}") - shares[f"t{side}{k}"] * node(f"t{side}{k}")

        mdac = mdac_side("p") - mdac_side("n")
        flash = np.column_stack([flash_side("p", k) - flash_side("n", k) for k in range(1, 7)])
        return mdac, flash

    def need(self, cycles):
        if self.residues.size < cycles:
            raise BenchError(f"record holds {self.residues.size} cycles, the bench needs {cycles}")

    def weights(self):
        """Step weights from the forced cycles, checked against the forced codes."""
        self.need(WARM + FORCED)
        forced = slice(WARM, WARM + FORCED)
        expected = np.array([code for _, code in measure.forced_schedule()])
        wrong = np.nonzero(self.codes[forced] != expected)[0]
        if wrong.size:
            raise BenchError(f"forced code not taken in forced cycle {int(wrong[0])}: "
                             f"T gives {int(self.codes[forced][wrong[0]])}, "
                             f"forced {int(expected[wrong[0]])}")
        return measure.step_weights(self.residues[forced], SETTLE_LIMIT)


def run_file(name):
    """A file that the deck wrote in its run folder."""
    return Path(os.environ.get("SIGNOFF_DIR", ".")) / name


def load(names, shares=None):
    try:
        vectors = read(run_file("bench.raw"), ["time", "v(clk)", "v(phi2e)", "v(holdp)", "v(holdn)", "v(vin)"]
                       + BITS + names)
    except RawError as error:
        raise BenchError(str(error)) from error
    return StageRecord(vectors, shares)


# ==============================================================================
# Top-plate charge shares of the simulated sampler
# ==============================================================================
# The sampler that a run simulates is its extraction, whose wiring
# capacitors stand in the run's cells.spice. A wiring capacitor from a top
# plate to its own bottom plate or input net moves with the signal and adds
# to the signal capacitor; every other one holds still between the PHI1E and
# PHI1 falls and adds to the load. The gate and junction capacitance of the
# devices on each plate is not extracted and is added as an estimate.

def signal_nets(plate):
    """Nets that track the input of a top plate's network."""
    side = plate[-1] if plate.startswith("tm") else plate[1]
    if plate.startswith("tm"):
        return {f"in{side}"} | {f"b{side}{k}" for k in range(1, 5)}
    return {f"in{side}", f"fin{side}"}


def wiring(path, cell="sampler", nets=PLATES):
    """Capacitors from each net to every other net inside one subcircuit, F."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such netlist")
    found, inside = False, False
    couplings = {net: {} for net in nets}
    for raw in path.read_text().splitlines():
        words = raw.split("$")[0].lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = found = True
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("c"):
            if len(words) < 4:
                raise BenchError(f"{path}: capacitor without a value: {raw.strip()}")
            try:
                value = measure.spice_number(words[3])
            except ValueError as error:
                raise BenchError(f"{path}: capacitor value not read: {raw.strip()}") from error
            # an RC extraction splits each net into pieces NET__*, which
            # count as the net itself
            a, b = (word.split("__")[0] for word in words[1:3])
            for net, other in ((a, b), (b, a)):
                if net in couplings:
                    couplings[net][other] = couplings[net].get(other, 0.0) + value
    if not found:
        raise BenchError(f"{path}: no subcircuit {cell}")
    return couplings


def plate_shares(path):
    """Total over signal capacitance of each top plate, from the simulated netlist."""
    shares = {}
    for plate, couplings in wiring(path).items():
        signal = sum(c for net, c in couplings.items() if net in signal_nets(plate))
        load = sum(c for net, c in couplings.items() if net not in signal_nets(plate))
        if plate.startswith("tm"):
            shares[plate] = 1 + (DEVICE_MDAC + load) / (CSM + signal)
        else:
            k = int(plate[2])
            shares[plate] = 1 + (CTH[k - 1] + DEVICE_FLASH + load) / (CIN + signal)
    return shares


def decoded(record, weights, cycles):
    """Stage input from the quantized residue, as the 8-bit back end gives it."""
    span = slice(WARM + FORCED, WARM + FORCED + cycles)
    record.need(WARM + FORCED + cycles)
    return measure.decode(measure.backend(record.residues[span]), record.codes[span], weights)


# ==============================================================================
# Benches
# ==============================================================================

SAMPLE_NAMES = (["v(xdut.phi1)", "v(xdut.tmp)", "v(xdut.tmn)", "v(xdut.finp)", "v(xdut.finn)"]
                + [f"v(xdut.bp{k})" for k in range(1, 5)] + [f"v(xdut.bn{k})" for k in range(1, 5)]
                + [f"v(xdut.tp{k})" for k in range(1, 7)] + [f"v(xdut.tn{k})" for k in range(1, 7)])


def sine(arguments):
    shares = plate_shares(run_file("cells.spice"))
    for plate, share in shares.items():
        emit(f"share_{plate}", share)
    record = load(SAMPLE_NAMES, shares)
    weights, worst = record.weights()
    emit("settle_mv", worst * 1e3)
    for k, weight in enumerate(weights, 1):
        emit(f"weight{k}_mv", weight * 1e3)
    values = decoded(record, weights, arguments.cycles)
    emit("sndr_db", measure.sndr_db(values, arguments.tone))

    # aperture: every held charge mapped to the input on the held thresholds
    forced = slice(WARM, WARM + FORCED)
    span = slice(WARM + FORCED, WARM + FORCED + arguments.cycles)
    held = record.inputs[forced]
    slope, offset = measure.linear_map(held, record.mdac_held[forced])
    mdac = slope * record.mdac_held[span] + offset
    worst = 0.0
    for k in range(6):
        slope_k, offset_k = measure.linear_map(held, record.flash_held[forced, k])
        flash = slope_k * record.flash_held[span, k] + offset_k
        peak = measure.aperture_peak(mdac, flash)
        emit(f"aperture{k + 1}_mv", peak * 1e3)
        worst = max(worst, abs(peak))
    emit("aperture_mv", worst * 1e3)


def ramp(arguments):
    record = load([])
    weights, worst = record.weights()
    emit("settle_mv", worst * 1e3)
    values = decoded(record, weights, arguments.cycles)
    span = slice(WARM + FORCED, WARM + FORCED + arguments.cycles)
    error = measure.line_error(values, record.inputs[span])
    emit("max_error_lsb", error / LSB_10)


def settling(arguments):
    record = load(["v(xdut.phi2)"])
    pairs = [tuple(int(i) for i in pair.split(":")) for pair in arguments.pairs.split(",")]
    checks = [tuple(int(i) for i in pair.split(":")) for pair in arguments.check.split(",")]
    record.need(max(max(pair) for pair in pairs + checks) + 1)
    step = 0.0
    for first, second in checks:
        step = max(step, measure.settle_check(record.residues[[first, second]], SETTLE_LIMIT)[1])
    emit("settle_mv", step * 1e3)
    if step > SETTLE_LIMIT:
        raise BenchError(f"repeated normal cycles differ by {step * 1e3:.3f} mV: not settled")
    worst = 0.0
    for normal, stretched in pairs:
        worst = max(worst, abs(record.residues[normal] - record.residues[stretched]))
    emit("error_mv", worst * 1e3)
    emit("phi2e_lead_ns", phi2e_lead(record.vectors) * 1e9)


def phi2e_lead(vectors):
    """Least time by which the PHI2E port falls ahead of the internal PHI2."""
    time = vectors["time"]
    level = 0.5 * float(np.max(vectors["v(clk)"]))
    port = measure.crossings(time, vectors["v(phi2e)"], level, "fall")
    inner = measure.crossings(time, vectors["v(xdut.phi2)"], level, "fall")
    leads = []
    for fall in port:
        later = inner[inner >= fall]
        if later.size:
            leads.append(later[0] - fall)
    if not leads:
        raise BenchError("no PHI2 fall follows a PHI2E fall")
    return min(leads)


def psrr(arguments):
    record = load([])
    held = [(name, first) for name, first in (("high", arguments.high), ("low", arguments.low))]
    record.need(max([arguments.warm + arguments.cycles]
                    + [first + arguments.held_cycles for _, first in held]))
    ok, step = measure.settle_check(record.residues[arguments.warm - 2: arguments.warm], SETTLE_LIMIT)
    emit("settle_mv", step * 1e3)
    if not ok:
        raise BenchError(f"residue still moves by {step * 1e3:.3f} mV before the ripple: not settled")
    values = record.residues[arguments.warm: arguments.warm + arguments.cycles]
    emit("psrr_db", measure.psrr_db(values, arguments.periods, arguments.ripple, 4.0))

    # held inputs near full scale, entered while the ripple runs
    for name, first in held:
        values = record.residues[first: first + arguments.held_cycles]
        rejection, drift = measure.psrr_fit(values, arguments.held_periods, arguments.ripple, 4.0)
        emit(f"settle_{name}_mv", abs(drift) * 1e3)
        if abs(drift) > SETTLE_LIMIT:
            raise BenchError(f"residue drifts by {drift * 1e3:.3f} mV over the {name} record: not settled")
        emit(f"psrr_{name}_db", rejection)


def slope(arguments):
    record = load([])
    slewing = [arguments.first, arguments.second]
    held = [cycle - lag for cycle in slewing for lag in (2, 1)]
    record.need(max(slewing) + 2)
    ok, step = measure.settle_check(record.residues[held], SETTLE_LIMIT)
    emit("settle_mv", step * 1e3)
    if not ok:
        raise BenchError(f"held cycles differ by {step * 1e3:.3f} mV: not settled")
    errors = [record.residues[cycle] - record.residues[cycle - 1] for cycle in slewing]
    memory = [record.residues[cycle + 1] - record.residues[cycle - 1] for cycle in slewing]
    emit("rising_error_mv", errors[0] * 1e3)
    emit("falling_error_mv", errors[1] * 1e3)
    emit("memory_mv", abs(measure.largest_magnitude(memory)) * 1e3)
    emit("slope_error_mv", abs(measure.largest_magnitude(errors)) * 1e3)


def recovered(residues, common, residue_tolerance, common_tolerance):
    """Cycles until residue and common mode stay at their final values.

    The final values are the means of the last three cycles, which must agree
    with each other as the settle check asks.
    """
    final_residue = residues[-3:].mean()
    final_common = common[-3:].mean()
    ok, step = measure.settle_check(residues[-3:], SETTLE_LIMIT)
    emit("settle_mv", step * 1e3)
    if not ok:
        raise BenchError("residue still moves at the end of the record: never settled")
    first_residue = measure.first_settled(residues, final_residue, residue_tolerance)
    first_common = measure.first_settled(common, final_common, common_tolerance)
    if first_residue is None or first_common is None:
        raise BenchError("residue or common mode never settled")
    emit("common_mode_v", final_common)
    return max(first_residue, first_common) + 1


def startup(arguments):
    vectors = read(run_file("bench.raw"), ["time", "v(clk)", "v(phi2e)", "v(holdp)", "v(holdn)",
                                 "v(resp)", "v(resn)"])
    time = vectors["time"]
    level = 0.5 * float(np.max(vectors["v(clk)"]))
    falls = measure.crossings(time, vectors["v(phi2e)"], level, "fall")
    falls = falls[(falls > arguments.ramp_end) & (falls + HOLD_READ <= time[-1])]
    if falls.size < 10:
        raise BenchError(f"only {falls.size} PHI2E falls after the supply ramp")
    residues = (measure.sample(time, vectors["v(holdp)"], falls + HOLD_READ)
                - measure.sample(time, vectors["v(holdn)"], falls + HOLD_READ))
    common = 0.5 * (measure.sample(time, vectors["v(resp)"], falls)
                    + measure.sample(time, vectors["v(resn)"], falls))
    emit("cycles", recovered(residues, common, arguments.residue_tolerance, arguments.common_tolerance))


def recovery(arguments):
    record = load(["v(resp)", "v(resn)"])
    after = arguments.event + arguments.length
    record.need(after + 4)
    vectors, time = record.vectors, record.vectors["time"]
    common = 0.5 * (measure.sample(time, vectors["v(resp)"], record.sample_times)
                    + measure.sample(time, vectors["v(resn)"], record.sample_times))
    cycles = recovered(record.residues[after:], common[after:],
                       arguments.residue_tolerance, arguments.common_tolerance)
    before = record.residues[arguments.event - 1]
    emit("memory_mv", (record.residues[-1] - before) * 1e3)
    emit("cycles", cycles)


def columns(name, *headers):
    """Columns of a CSV file that the deck wrote, as floats."""
    path = run_file(name)
    if not path.is_file():
        raise BenchError(f"{name} is missing")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    try:
        return rows, [np.array([float(row[header]) for row in rows]) for header in headers]
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{name} is garbled: {error}") from error


def comparator(arguments):
    rows, (thresholds, trips) = columns("trips.csv", "threshold_mv", "trip_mv")
    if len(rows) != 6:
        raise BenchError(f"trips.csv holds {len(rows)} comparators, not 6")
    if not np.all(np.isfinite(trips)):
        raise BenchError("trips.csv holds a trip that is not a number")
    offsets = trips - thresholds
    for k, offset in enumerate(offsets, 1):
        emit(f"offset{k}_mv", offset)
    emit("offset_mv", abs(measure.largest_magnitude(offsets)))

    # top plates of comparator 6 at its trip point, before PHIC
    _, (before, plates) = columns("plates.csv", "before_phic_ps", "top_plates_mv")
    if list(before) != [150.0, 100.0, 50.0]:
        raise BenchError(f"plates.csv holds readings at {list(before)} ps before PHIC, not 150, 100 and 50")
    try:
        emit("plate_error_mv", measure.settle_remainder(plates))
    except measure.MeasureError as error:
        raise BenchError(f"plates.csv: {error}") from error


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bidfront.bench")
    benches = parser.add_subparsers(dest="bench", required=True)
    sub = benches.add_parser("sine")
    sub.add_argument("--cycles", type=int, default=100)
    sub.add_argument("--tone", type=int, default=49)
    sub = benches.add_parser("ramp")
    sub.add_argument("--cycles", type=int, default=100)
    sub = benches.add_parser("settling")
    sub.add_argument("--pairs", required=True, help="normal:stretched cycle pairs")
    sub.add_argument("--check", required=True, help="pairs of repeated normal cycles")
    sub = benches.add_parser("psrr")
    sub.add_argument("--warm", type=int, default=WARM)
    sub.add_argument("--cycles", type=int, default=10)
    sub.add_argument("--periods", type=int, default=1)
    sub.add_argument("--ripple", type=float, default=10e-3)
    sub.add_argument("--high", type=int, default=16, help="first cycle of the record at +0.45 V")
    sub.add_argument("--low", type=int, default=28, help="first cycle of the record at -0.45 V")
    sub.add_argument("--held-cycles", type=int, default=10)
    sub.add_argument("--held-periods", type=int, default=1)
    sub = benches.add_parser("startup")
    sub.add_argument("--ramp-end", type=float, default=1e-6)
    sub.add_argument("--residue-tolerance", type=float, default=0.5e-3)
    sub.add_argument("--common-tolerance", type=float, default=10e-3)
    sub = benches.add_parser("recovery")
    sub.add_argument("--event", type=int, default=4, help="first over-range cycle")
    sub.add_argument("--length", type=int, default=2, help="over-range cycles")
    sub.add_argument("--residue-tolerance", type=float, default=0.5e-3)
    sub.add_argument("--common-tolerance", type=float, default=10e-3)
    sub = benches.add_parser("slope")
    sub.add_argument("--first", type=int, default=5, help="cycle slewing up")
    sub.add_argument("--second", type=int, default=9, help="cycle slewing down")
    benches.add_parser("comparator")
    arguments = parser.parse_args(argv)
    try:
        globals()[arguments.bench](arguments)
    except (BenchError, MeasureError, RawError) as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
