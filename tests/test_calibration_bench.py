# ==============================================================================
# test_calibration_bench.py  calibration and reset benches in Icarus
# ==============================================================================
import re
import subprocess
from pathlib import Path

import pytest

ROOT   = Path(__file__).parent.parent
CASES  = Path(__file__).parent / "cases"
ENGINE = ROOT / "rtl" / "calibration_engine.sv"

# Equal capacitors, no parasitic, a near-infinite gain and full settling make
# every step exactly 128 back-end LSB.
IDEAL = {
    "vr": "0.5", "c1": "150e-15", "c2": "150e-15", "c3": "150e-15", "c4": "150e-15",
    "cp": "0", "gain": "1e12", "cubic": "0", "tau": "1e-12", "window": "48e-9",
    "noise": "0", "trip1": "-0.3125", "trip2": "-0.1875", "trip3": "-0.0625",
    "trip4": "0.0625", "trip5": "0.1875", "trip6": "0.3125",
    "delay_mdac0": "0", "delay_mdac1": "0", "delay_mdac2": "0",
    "delay_flash0": "0", "delay_flash1": "0", "delay_flash2": "0", "offset": "0",
}


def write_parameters(path, values):
    path.write_text("".join(f"{name} {value}\n" for name, value in values.items()))
    return path


def make(target, **variables):
    command = ["make", "-s", target] + [f"{name}={value}" for name, value in variables.items()]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def figures(text):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (-?\d+)$", text, re.M)}


def weight_table(text):
    rows = re.findall(r"^\s+(\d)\s+(\S+)\s+(\S+)\s+(\S+)$", text, re.M)
    return [(int(i), float(measured), float(true), float(error)) for i, measured, true, error in rows]


# ------------------------------------------------------------------------------
# Calibration bench
# ------------------------------------------------------------------------------
def test_ideal_stage_gives_every_weight_128(tmp_path):
    result = make("calibration", CALIBRATION=write_parameters(tmp_path / "ideal.params", IDEAL))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout) == {"failures": 0, "cycles": 992}
    table = weight_table(result.stdout)
    assert [row[0] for row in table] == list(range(6))
    for _, measured, true, error in table:
        assert measured == pytest.approx(128.0, abs=1e-4)
        assert true == pytest.approx(128.0, abs=1e-4)
        assert error == pytest.approx(0.0, abs=1e-4)


def test_larger_first_capacitor_raises_the_first_two_steps_alone(tmp_path):
    values = dict(IDEAL, c1="153e-15")
    result = make("calibration", CALIBRATION=write_parameters(tmp_path / "c1.params", values))
    assert result.returncode == 0, result.stdout + result.stderr
    table = weight_table(result.stdout)

    # c1 moves at thresholds 1 and 2, by vr c1 / c4 over the 128 steps of 2 vr
    for i in (0, 1):
        assert table[i][2] == pytest.approx(128.0 * 153 / 150, rel=1e-3)
    for i in (2, 3, 4, 5):
        assert table[i][2] == pytest.approx(128.0, abs=1e-3)


def test_typical_case_meets_the_bench(tmp_path):
    result = make("calibration")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout) == {"failures": 0, "cycles": 992}


def test_parameter_file_cut_short_fails(tmp_path):
    values = dict(IDEAL)
    del values["trip6"]
    result = make("calibration", CALIBRATION=write_parameters(tmp_path / "short.params", values))
    assert result.returncode != 0


def test_missing_parameter_file_fails(tmp_path):
    assert make("calibration", CALIBRATION=tmp_path / "absent.params").returncode != 0


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------
def test_reset_test_passes_the_engine():
    result = make("reset")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout) == {"unknown_outputs": 0}


@pytest.mark.parametrize("line, bits", [
    ("      for (int i = 0; i < 6; i++) weight[i] <= 14'd0;", 84),
    ("      code       <= 16'd0;", 16),
    ("      sum       <= 15'sd0;", 24),
])
def test_register_left_out_of_reset_is_counted(tmp_path, line, bits):
    text = ENGINE.read_text()
    assert text.count(line + "\n") == 1
    engine = tmp_path / "calibration_engine.sv"
    engine.write_text(text.replace(line + "\n", ""))
    result = make("reset", ENGINE=engine)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout)["unknown_outputs"] >= bits


def test_engine_that_does_not_compile_fails(tmp_path):
    engine = tmp_path / "calibration_engine.sv"
    engine.write_text(ENGINE.read_text().replace("endmodule", ""))
    assert make("reset", ENGINE=engine).returncode != 0
