# ==============================================================================
# test_bench.py  post-processing of the stage benches on made-up records
# ==============================================================================
from pathlib import Path

import numpy as np
import pytest

from bidfront import bench, measure
from records import write_raw

VDD = 1.2
STEP = 0.1e-9


def stage_record(residues, codes, inputs):
    """A made-up transient: one CLK cycle per residue, read by the back end."""
    cycles = len(residues)
    time = np.arange(0, (cycles + 1) * 100e-9 + 30e-9, STEP)
    phase = (time - 10e-9) % 100e-9
    clock = np.where((time >= 10e-9) & (phase < 50e-9), VDD, 0.0)
    phi2e = np.where((phase >= 52.5e-9) | (phase < 0.5e-9) & (time >= 10e-9), VDD, 0.0)
    index = np.clip(np.floor((time - 60.5e-9) / 100e-9).astype(int), -1, cycles - 1)
    held = np.where(index >= 0, np.asarray(residues)[np.maximum(index, 0)], 0.0)
    vectors = {"time": time, "v(clk)": clock, "v(phi2e)": phi2e,
               "v(holdp)": 0.6 + held / 2, "v(holdn)": 0.6 - held / 2}
    code_now = np.where(index >= 0, np.asarray(codes)[np.maximum(index, 0)], 0)
    for k in range(6):
        vectors[f"v(t{k})"] = np.where(code_now > k, VDD, 0.0)
    cycle_now = np.clip(np.floor((time - 10e-9) / 100e-9).astype(int), 0, cycles - 1)
    vectors["v(vin)"] = np.asarray(inputs)[cycle_now]
    return vectors


def forced_cycles(weights):
    cumulative = np.concatenate([[0.0], np.cumsum(weights)])
    schedule = [(1, 0)] * bench.WARM + measure.forced_schedule()
    inputs = [measure.THRESHOLDS[j - 1] for j, _ in schedule]
    codes = [code for _, code in schedule]
    residues = [4 * vin - (cumulative[code] - cumulative[3]) for vin, code in zip(inputs, codes)]
    return residues, codes, inputs


# ------------------------------------------------------------------------------
# Ramp
# ------------------------------------------------------------------------------

def ramp_case(tmp_path, monkeypatch, bend=0.0):
    weights = np.full(6, 0.5)
    residues, codes, inputs = forced_cycles(weights)
    ramp = np.linspace(-0.475, 0.475, 100)
    ramp_codes = np.clip(np.floor(ramp / 0.125 + 3.5), 0, 6).astype(int)
    ramp_residues = 4 * ramp - (ramp_codes - 3) * 0.5
    ramp_residues[50] += bend
    write_raw(tmp_path / "bench.raw", stage_record(residues + list(ramp_residues),
                                                    codes + list(ramp_codes), inputs + list(ramp)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found


def test_ramp_ideal_stage_within_half_lsb(tmp_path, monkeypatch, capsys):
    ramp_case(tmp_path, monkeypatch)
    assert bench.main(["ramp"]) == 0
    result = figures(capsys)
    assert result["max_error_lsb"] < 0.6
    assert result["settle_mv"] == pytest.approx(0.0, abs=1e-6)


def test_ramp_catches_a_bent_code(tmp_path, monkeypatch, capsys):
    ramp_case(tmp_path, monkeypatch, bend=4 * 3 * measure.LSB_10)
    assert bench.main(["ramp"]) == 0
    assert figures(capsys)["max_error_lsb"] > 2.0


def test_ramp_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["ramp"]) == 1


def test_forced_code_not_taken_fails(tmp_path, monkeypatch, capsys):
    residues, codes, inputs = forced_cycles(np.full(6, 0.5))
    codes[bench.WARM + 5] = 4
    write_raw(tmp_path / "bench.raw", stage_record(residues + [0.0] * 100, codes + [3] * 100,
                                                    inputs + [0.0] * 100))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["ramp"]) == 1
    assert "forced code not taken" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Settling and PSRR
# ------------------------------------------------------------------------------

def with_phi2(vectors, lag):
    """Internal PHI2 falling lag after the PHI2E port."""
    index = int(round(lag / STEP))
    vectors["v(xdut.phi2)"] = np.concatenate([np.full(index, vectors["v(phi2e)"][0]),
                                              vectors["v(phi2e)"][:-index]])
    return vectors


def test_settling_reports_the_worse_pair_in_either_order(tmp_path, monkeypatch, capsys):
    residues = [0.49] * 7 + [-0.49] * 3
    residues[5] = 0.4897
    residues[8] = -0.4899
    write_raw(tmp_path / "bench.raw", with_phi2(stage_record(residues, [3] * 10, [0.1] * 10), 0.5e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["settling", "--pairs", "5:6,8:9", "--check", "3:4,7:9"]) == 0
    assert figures(capsys)["error_mv"] == pytest.approx(0.3, abs=1e-3)
    assert bench.main(["settling", "--pairs", "8:9,5:6", "--check", "7:9,3:4"]) == 0
    result = figures(capsys)
    assert result["error_mv"] == pytest.approx(0.3, abs=1e-3)
    assert result["phi2e_lead_ns"] == pytest.approx(0.5, abs=0.02)


def test_settling_fails_when_unsettled(tmp_path, monkeypatch):
    residues = [0.49] * 10
    residues[4] = 0.4895
    write_raw(tmp_path / "bench.raw", with_phi2(stage_record(residues, [3] * 10, [0.1] * 10), 0.5e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["settling", "--pairs", "5:6", "--check", "4:5"]) == 1
    assert bench.main(["settling", "--pairs", "5:6", "--check", "6:7,4:5"]) == 1


def psrr_case(tmp_path, monkeypatch, high_drift=0.0, cycles=38):
    """Three held inputs, each with its own input-referred ripple of 50, 100 and 25 uV."""
    n = np.arange(38)
    ripple = np.sin(2 * np.pi * n / 10 + 0.5)
    residues = np.full(38, -0.1)
    residues[4:14] += 4 * 50e-6 * ripple[4:14]
    residues[14:26] = 0.3
    residues[16:26] += 4 * 100e-6 * ripple[16:26] + high_drift * np.arange(10) / 10
    residues[26:38] = -0.3
    residues[28:38] += 4 * 25e-6 * ripple[28:38]
    codes = [4] * 14 + [6] * 12 + [0] * 12
    inputs = [0.1] * 14 + [0.45] * 12 + [-0.45] * 12
    write_raw(tmp_path / "bench.raw", stage_record(list(residues[:cycles]), codes[:cycles], inputs[:cycles]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def test_psrr_known_ripple_at_each_held_input(tmp_path, monkeypatch, capsys):
    psrr_case(tmp_path, monkeypatch)
    assert bench.main(["psrr"]) == 0
    result = figures(capsys)
    assert result["psrr_db"] == pytest.approx(46.02, abs=0.05)
    assert result["psrr_high_db"] == pytest.approx(40.0, abs=0.05)
    assert result["psrr_low_db"] == pytest.approx(52.04, abs=0.05)
    assert result["settle_high_mv"] == pytest.approx(0.0, abs=1e-6)


def test_psrr_fails_when_a_held_record_drifts(tmp_path, monkeypatch, capsys):
    psrr_case(tmp_path, monkeypatch, high_drift=0.3e-3)
    assert bench.main(["psrr"]) == 1
    assert "over the high record" in capsys.readouterr().err


def test_psrr_short_record_fails(tmp_path, monkeypatch, capsys):
    psrr_case(tmp_path, monkeypatch, cycles=30)
    assert bench.main(["psrr"]) == 1
    assert "the bench needs 38" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Slope
# ------------------------------------------------------------------------------

def slope_case(tmp_path, monkeypatch, rising, falling, drift=0.0, carry=0.4):
    base = [-0.1] * 5
    residues = (base + [-0.1 + rising, -0.1 + carry * rising, -0.1 + drift, -0.1 + drift]
                + [-0.1 + falling, -0.1 + carry * falling, -0.1])
    write_raw(tmp_path / "bench.raw", stage_record(residues, [4] * 12, [0.1] * 12))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


@pytest.mark.parametrize("rising, falling", [(0.3e-3, -0.1e-3), (0.1e-3, -0.3e-3)])
def test_slope_worst_of_both_edges(tmp_path, monkeypatch, capsys, rising, falling):
    slope_case(tmp_path, monkeypatch, rising, falling)
    assert bench.main(["slope"]) == 0
    result = figures(capsys)
    assert result["slope_error_mv"] == pytest.approx(0.3, abs=1e-3)
    assert result["rising_error_mv"] == pytest.approx(rising * 1e3, abs=1e-3)
    assert result["falling_error_mv"] == pytest.approx(falling * 1e3, abs=1e-3)
    assert result["memory_mv"] == pytest.approx(0.12, abs=1e-3)


def test_slope_fails_when_held_cycles_drift(tmp_path, monkeypatch, capsys):
    slope_case(tmp_path, monkeypatch, 0.3e-3, -0.3e-3, drift=0.2e-3)
    assert bench.main(["slope"]) == 1
    assert "not settled" in capsys.readouterr().err


def test_slope_fails_on_a_short_record(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "bench.raw", stage_record([-0.1] * 9, [4] * 9, [0.1] * 9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["slope"]) == 1
    assert "needs 11" in capsys.readouterr().err


def recovery_case(tmp_path, monkeypatch, residues, common):
    """Output common mode of each cycle held from its amplify phase to the next."""
    vectors = stage_record(residues, [4] * len(residues), [0.1] * len(residues))
    index = np.clip(np.floor((vectors["time"] - 60.5e-9) / 100e-9).astype(int), 0, len(residues) - 1)
    vectors["v(resp)"] = np.asarray(common)[index]
    vectors["v(resn)"] = vectors["v(resp)"]
    write_raw(tmp_path / "bench.raw", vectors)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def test_recovery_counts_residue_and_common_mode(tmp_path, monkeypatch, capsys):
    residues = [-0.1] * 4 + [0.45, -0.45] + [-0.103, -0.1008, -0.1002] + [-0.1] * 7
    common = [0.6] * 6 + [0.3, 0.45, 0.55, 0.585, 0.595] + [0.6] * 5
    recovery_case(tmp_path, monkeypatch, residues, common)
    assert bench.main(["recovery"]) == 0
    result = figures(capsys)
    assert result["cycles"] == 5
    assert result["memory_mv"] == pytest.approx(0.0, abs=1e-6)

    common[6:11] = [0.6] * 5
    recovery_case(tmp_path, monkeypatch, residues, common)
    assert bench.main(["recovery"]) == 0
    assert figures(capsys)["cycles"] == 3


def test_recovery_fails_when_never_settled(tmp_path, monkeypatch):
    residues = [-0.1] * 6 + list(-0.1 + 0.5e-3 * np.arange(10))
    recovery_case(tmp_path, monkeypatch, residues, [0.6] * 16)
    assert bench.main(["recovery"]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "missing"))
    assert bench.main(["recovery"]) == 1


# ------------------------------------------------------------------------------
# Comparator trips
# ------------------------------------------------------------------------------

def write_trips(path, rows, plates=(3.0, 1.2, 0.48)):
    text = "comparator,threshold_mv,trip_mv\n" + "".join(f"{k},{t},{v}\n" for k, t, v in rows)
    path.write_text(text)
    write_plates(path.parent / "plates.csv", plates)


def write_plates(path, readings, before=(150, 100, 50)):
    text = "before_phic_ps,top_plates_mv\n" + "".join(f"{b},{v}\n" for b, v in zip(before, readings))
    path.write_text(text)


def test_comparator_worst_offset_in_both_orders(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    thresholds = [-312.5, -187.5, -62.5, 62.5, 187.5, 312.5]
    offsets = [1.0, -9.0, 2.0, 3.0, 7.0, -4.0]
    write_trips(tmp_path / "trips.csv", [(k + 1, t, t + o) for k, (t, o) in enumerate(zip(thresholds, offsets))])
    assert bench.main(["comparator"]) == 0
    assert figures(capsys)["offset_mv"] == pytest.approx(9.0)
    write_trips(tmp_path / "trips.csv", [(k + 1, t, t + o) for k, (t, o) in
                                         enumerate(zip(thresholds, offsets[::-1]))])
    assert bench.main(["comparator"]) == 0
    assert figures(capsys)["offset_mv"] == pytest.approx(9.0)


def test_comparator_missing_short_and_garbled(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["comparator"]) == 1
    write_trips(tmp_path / "trips.csv", [(1, -312.5, -310.0)])
    assert bench.main(["comparator"]) == 1
    write_trips(tmp_path / "trips.csv", [(k, 0.0, "nan") for k in range(1, 7)])
    assert bench.main(["comparator"]) == 1
    write_trips(tmp_path / "trips.csv", [(k, 0.0, "high") for k in range(1, 7)])
    assert bench.main(["comparator"]) == 1


# ------------------------------------------------------------------------------
# Sine: SNDR and aperture from held charges
# ------------------------------------------------------------------------------

CASES = Path(__file__).parent / "cases"


def sine_case(tmp_path, monkeypatch, flash_error, top_motion=0.0):
    """Ideal stage on a coherent tone; the flash holds vin + flash_error(vin)."""
    (tmp_path / "cells.spice").write_text((CASES / "sampler_loads.spice").read_text())
    shares = bench.plate_shares(tmp_path / "cells.spice")
    residues, codes, inputs = forced_cycles(np.full(6, 0.5))
    n = np.arange(100)
    tone = 0.5 * 10 ** (-1 / 20) * np.sin(2 * np.pi * 49 * n / 100 + 0.4)
    tone_codes = np.clip(np.floor(tone / 0.125 + 3.5), 0, 6).astype(int)
    residues += list(4 * tone - (tone_codes - 3) * 0.5)
    vectors = stage_record(residues, codes + list(tone_codes), inputs + list(tone))
    time = vectors["time"]
    cycles = len(residues)
    phase = (time - 10e-9) % 100e-9
    vectors["v(xdut.phi1)"] = np.where((time >= 10e-9) & (phase > 1.3e-9) & (phase < 50.8e-9), VDD, 0.0)
    held = vectors["v(vin)"]
    # In the tone cycles the top plates move by top_motion, with the sign
    # alternating from cycle to cycle, and the bottom plates carry it back.
    cycle_now = np.clip(np.floor((time - 10e-9) / 100e-9).astype(int), 0, cycles - 1)
    motion = np.where(cycle_now >= bench.WARM + bench.FORCED, top_motion * (-1.0) ** cycle_now, 0.0)
    for k in range(1, 5):
        vectors[f"v(xdut.bp{k})"] = 0.6 + held / 2 + shares["tmp"] * motion / 2
        vectors[f"v(xdut.bn{k})"] = 0.6 - held / 2 - shares["tmn"] * motion / 2
    vectors["v(xdut.tmp)"] = 0.7 + motion / 2
    vectors["v(xdut.tmn)"] = 0.7 - motion / 2
    flash = held + flash_error(held)
    vectors["v(xdut.finp)"] = 0.6 + flash / 2
    vectors["v(xdut.finn)"] = 0.6 - flash / 2
    for k in range(1, 7):
        vectors[f"v(xdut.tp{k})"] = np.full_like(time, 0.7)
        vectors[f"v(xdut.tn{k})"] = np.full_like(time, 0.7)
    assert cycles == bench.WARM + bench.FORCED + 100
    write_raw(tmp_path / "bench.raw", vectors)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def test_sine_ideal_stage_and_known_aperture(tmp_path, monkeypatch, capsys):
    sine_case(tmp_path, monkeypatch, lambda vin: np.where(vin > 0.35, 4e-3, 0.0))
    assert bench.main(["sine"]) == 0
    result = figures(capsys)
    assert result["sndr_db"] == pytest.approx(61.0, abs=1.5)
    assert result["aperture_mv"] == pytest.approx(4.0, rel=0.05)


def test_sine_aperture_sign_does_not_hide_it(tmp_path, monkeypatch, capsys):
    sine_case(tmp_path, monkeypatch, lambda vin: np.where(vin < -0.35, -6e-3, 0.0))
    assert bench.main(["sine"]) == 0
    assert figures(capsys)["aperture_mv"] == pytest.approx(6.0, rel=0.05)


def test_sine_top_plate_motion_is_charge_neutral(tmp_path, monkeypatch, capsys):
    sine_case(tmp_path, monkeypatch, lambda vin: 0.0 * vin, top_motion=5e-3)
    assert bench.main(["sine"]) == 0
    assert figures(capsys)["aperture_mv"] < 0.05


def test_sine_without_the_simulated_netlist_fails(tmp_path, monkeypatch, capsys):
    sine_case(tmp_path, monkeypatch, lambda vin: 0.0 * vin)
    (tmp_path / "cells.spice").unlink()
    assert bench.main(["sine"]) == 1
    assert "no such netlist" in capsys.readouterr().err


def test_plate_shares_known_wiring():
    shares = bench.plate_shares(CASES / "sampler_loads.spice")
    # TMP: 8 fF to VSS and 2 fF to TMN load it, 1 fF to INP adds to its signal
    assert shares["tmp"] == pytest.approx(1 + (bench.DEVICE_MDAC + 10e-15) / 601e-15)
    assert shares["tmn"] == pytest.approx(1 + (bench.DEVICE_MDAC + 2e-15) / 600e-15)
    assert shares["tp1"] == pytest.approx(1 + (12.5e-15 + bench.DEVICE_FLASH + 0.5e-15) / 44e-15)
    assert shares["tn1"] == pytest.approx(1 + (12.5e-15 + bench.DEVICE_FLASH + 1.5e-15) / 40e-15)
    assert shares["tp2"] == pytest.approx(1 + (7.5e-15 + bench.DEVICE_FLASH + 1.5e-15) / 40e-15)
    assert shares["tn6"] == pytest.approx(1 + (12.5e-15 + bench.DEVICE_FLASH) / 40e-15)


def test_plate_shares_count_the_pieces_of_an_rc_extraction():
    shares = bench.plate_shares(CASES / "sampler_loads_rc.spice")
    # the same 8 fF to VSS, 2 fF to TMN and 1 fF to INP, on pieces of TMP
    assert shares["tmp"] == pytest.approx(1 + (bench.DEVICE_MDAC + 10e-15) / 601e-15)
    assert shares["tmn"] == pytest.approx(1 + (bench.DEVICE_MDAC + 2e-15) / 600e-15)


def test_plate_shares_missing_cell_and_garbled_value(tmp_path):
    with pytest.raises(bench.BenchError, match="no subcircuit sampler"):
        bench.wiring(CASES / "overstress_cell.spice")
    with pytest.raises(bench.BenchError, match="not read"):
        bench.wiring(CASES / "sampler_garbled.spice")
    with pytest.raises(bench.BenchError, match="no such netlist"):
        bench.wiring(tmp_path / "none.spice")


def test_sine_aperture_follows_the_extracted_load(tmp_path, monkeypatch, capsys):
    # 10 mV of motion, half on TMP, read with 30 fF more on it is 0.25 mV of aperture
    sine_case(tmp_path, monkeypatch, lambda vin: 0.0 * vin, top_motion=10e-3)
    text = (tmp_path / "cells.spice").read_text().replace("Cw0   TMP  VSS  8e-15", "Cw0   TMP  VSS  38e-15")
    (tmp_path / "cells.spice").write_text(text)
    assert bench.main(["sine"]) == 0
    assert figures(capsys)["aperture_mv"] == pytest.approx(0.25, rel=0.1)


def test_comparator_plates_settling_and_missing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    rows = [(k, 0.0, 1.0) for k in range(1, 7)]

    # 4 mV decaying with a 50 ps time constant, 4 e^-3 mV left at the third
    write_trips(tmp_path / "trips.csv", rows, plates=[4.0 * np.exp(-k) for k in (1, 2, 3)])
    assert bench.main(["comparator"]) == 0
    assert figures(capsys)["plate_error_mv"] == pytest.approx(4.0 * np.exp(-3.0), rel=1e-4)

    # rising toward -1 mV from below reads the same distance
    write_trips(tmp_path / "trips.csv", rows, plates=[-1.0 - 4.0 * np.exp(-k) for k in (1, 2, 3)])
    assert bench.main(["comparator"]) == 0
    assert figures(capsys)["plate_error_mv"] == pytest.approx(4.0 * np.exp(-3.0), rel=1e-4)

    (tmp_path / "plates.csv").unlink()
    assert bench.main(["comparator"]) == 1
    write_plates(tmp_path / "plates.csv", [1.0, 0.5])
    assert bench.main(["comparator"]) == 1
    write_plates(tmp_path / "plates.csv", [1.0, 0.5, 0.2], before=(50, 100, 150))
    assert bench.main(["comparator"]) == 1
    write_plates(tmp_path / "plates.csv", [1.0, "open", 0.2])
    assert bench.main(["comparator"]) == 1


def test_comparator_case_file(tmp_path, monkeypatch, capsys):
    case = Path(__file__).parent / "cases" / "trips_unequal.csv"
    (tmp_path / "trips.csv").write_text(case.read_text())
    write_plates(tmp_path / "plates.csv", [3.0, 1.2, 0.48])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["comparator"]) == 0
    result = figures(capsys)
    assert result["offset_mv"] == pytest.approx(13.5)
    assert result["offset1_mv"] == pytest.approx(-1.0)


def test_phi2e_lead_sign_and_missing_edge():
    vectors = with_phi2(stage_record([0.0] * 4, [3] * 4, [0.0] * 4), 0.3e-9)
    assert bench.phi2e_lead(vectors) == pytest.approx(0.3e-9, abs=2e-11)
    vectors["v(xdut.phi2)"] = np.zeros_like(vectors["time"])
    with pytest.raises(bench.BenchError):
        bench.phi2e_lead(vectors)
