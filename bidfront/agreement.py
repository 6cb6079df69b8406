# ==============================================================================
# agreement.py  model against transistors on the forced residue curve
# ==============================================================================
import argparse
import csv
import subprocess
import sys

import numpy as np

from bidfront import measure, model
from bidfront.bench import StageRecord, emit
from bidfront.measure import THRESHOLDS, MeasureError
from bidfront.model import ModelError
from bidfront.rawfile import RawError, read

DECK       = "benches/agreement.sp"
WARM       = 4             # warm-up cycles at the first point
PER_CODE   = 4             # points across each segment's range
REDUNDANCY = 0.0625        # each segment runs this far past its thresholds, V
FULL_SCALE = 0.5           # differential input range, +-V
START      = 10e-9         # first CLK rise, s
PERIOD     = 100e-9
MODEL      = ["model/bidfront_model.sv", "verify/agreement_tb.sv"]


class AgreementError(RuntimeError):
    """A curve that is missing, short or was not taken at its forced code."""


# ==============================================================================
# Points
# ==============================================================================

def segment(code):
    """Input range of one forced code: its segment and the redundancy beyond."""
    edges = np.concatenate([[-FULL_SCALE], THRESHOLDS, [FULL_SCALE]])
    low = max(edges[code] - REDUNDANCY, -FULL_SCALE)
    high = min(edges[code + 1] + REDUNDANCY, FULL_SCALE)
    return low, high


def points():
    """Forced code and held input of each point, code 0 to 6 in turn."""
    schedule = []
    for code in range(7):
        low, high = segment(code)
        schedule += [(code, value) for value in np.linspace(low, high, PER_CODE)]
    return schedule


def pwl(times_values):
    pairs = " ".join(f"{time * 1e9:.4f}n {value:.6g}" for time, value in times_values)
    return f"pwl({pairs})"


def sources(schedule):
    """PWL sources of the override and the held input, warm-up first.

    The code changes 0.3 ns after each CLK rise, while PHI2 is high, and the
    input 5 ns after it, after the PHI2E fall that ends the previous point.
    """
    cycles = [schedule[0]] * WARM + list(schedule)
    code_steps, input_steps = [], []
    for n, (code, value) in enumerate(cycles):
        rise = START + n * PERIOD
        code_steps.append((rise + 0.3e-9, code))
        input_steps.append((rise + 5e-9, value))

    def held(steps, first):
        levels = [(0.0, first)]
        for time, value in steps[1:]:
            levels += [(time, levels[-1][1]), (time + 0.1e-9, value)]
        return levels

    codes = held(code_steps, cycles[0][0])
    lines = ["vforce  forces 0  1"]
    for bit in (2, 1, 0):
        steps = [(time, (code >> bit) & 1) for time, code in codes]
        lines.append(f"vfc{bit}    fc{bit}s   0  {pwl(steps)}")
    lines.append(f"vheld   held   0  {pwl(held(input_steps, cycles[0][1]))}")
    return "\n".join(lines) + "\n"


# ==============================================================================
# Transistors
# ==============================================================================

def transistor_curve(schedule):
    directory = model.run_directory()
    (directory / "bench.raw").unlink(missing_ok=True)
    body = model.deck_body(DECK) + "\n" + sources(schedule)
    model.simulate("agreement", model.deck("agreement bench, forced-code residue curve", body))
    try:
        vectors = read(directory / "bench.raw", ["time", "v(clk)", "v(phi2e)", "v(holdp)",
                                                 "v(holdn)", "v(resp)", "v(resn)", "v(vin)",
                                                 "v(t0)", "v(t1)", "v(t2)", "v(t3)", "v(t4)",
                                                 "v(t5)"])
    except RawError as error:
        raise AgreementError(str(error)) from error
    record = StageRecord(vectors)
    taken = slice(WARM, WARM + len(schedule))
    if record.residues.size < WARM + len(schedule):
        raise AgreementError(f"the run holds {record.residues.size} cycles, "
                             f"{WARM + len(schedule)} are needed")
    expected = np.array([code for code, _ in schedule])
    wrong = np.nonzero(record.codes[taken] != expected)[0]
    if wrong.size:
        raise AgreementError(f"point {int(wrong[0])} took code {int(record.codes[taken][wrong[0]])}, "
                             f"forced {int(expected[wrong[0]])}")
    # The residue is the stage's own, RESP - RESN at the PHI2E fall. The
    # bench's back end holds it with a switch whose charge injection scales
    # it by about 0.8%, which is the bench's and not the stage's.
    at = record.sample_times[taken]
    return (measure.sample(vectors["time"], vectors["v(resp)"], at)
            - measure.sample(vectors["time"], vectors["v(resn)"], at))


# ==============================================================================
# Model
# ==============================================================================

def model_curve(schedule, parameters):
    directory = model.run_directory()
    (directory / "points.txt").write_text("".join(f"{code} {value:.9e}\n" for code, value in schedule))
    binary = directory / "agreement.vvp"
    compile_command = ["iverilog", "-g2012", "-o", str(binary)] + [str(model.ROOT / name) for name in MODEL]
    run_command = ["vvp", "-n", str(binary), f"+params={parameters}", "+noise=0",
                   "+points=points.txt", "+out=model_curve.csv"]
    for command in (compile_command, run_command):
        status = subprocess.run(command, cwd=directory, capture_output=True, text=True)
        if status.returncode != 0:
            raise AgreementError(f"{command[0]} failed: {status.stdout[-400:]}{status.stderr[-400:]}")
    with open(directory / "model_curve.csv") as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) != len(schedule):
        raise AgreementError(f"the model gave {len(rows)} of {len(schedule)} points")
    codes = [int(row["code"]) for row in rows]
    if codes != [code for code, _ in schedule]:
        raise AgreementError("the model did not take the forced codes")
    return np.array([float(row["residue_v"]) for row in rows])


def difference_rms(transistors, model):
    transistors = measure._array(transistors, "transistor residues")
    model = measure._array(model, "model residues")
    if transistors.size != model.size:
        raise MeasureError("the two curves differ in length")
    return float(np.sqrt(np.mean((transistors - model) ** 2)))


# ==============================================================================
# Bench
# ==============================================================================

def write_curves(path, schedule, transistors, model):
    with open(path, "w") as handle:
        handle.write("code,vin_v,transistor_v,model_v\n")
        for (code, value), left, right in zip(schedule, transistors, model):
            handle.write(f"{code},{value:.6f},{left:.6e},{right:.6e}\n")


def run():
    schedule = points()
    parameters = model.parameters()["path"]
    transistors = transistor_curve(schedule)
    curve = model_curve(schedule, parameters)
    write_curves(model.run_directory() / "agreement.csv", schedule, transistors, curve)
    difference = transistors - curve
    emit("points", len(schedule))
    emit("worst_mv", float(np.max(np.abs(difference))) * 1e3)
    emit("residue_rms_mv", difference_rms(transistors, curve) * 1e3)


def main(argv=None):
    argparse.ArgumentParser(description="model against transistors on the forced residue curve"
                            ).parse_args(argv)
    try:
        run()
    except (AgreementError, MeasureError, ModelError, OSError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
