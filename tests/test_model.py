# ==============================================================================
# test_model.py  model bench readers, fits and SNDR on known cases
# ==============================================================================
from pathlib import Path

import numpy as np
import pytest

from bidfront import model
from bidfront.model import ModelError

CASES     = Path(__file__).parent / "cases"
AMPLITUDE = 0.5 * 10 ** (-1 / 20)


def parameters():
    values = {name: 1e-15 * (n + 1) for n, name in enumerate(model.NAMES)}
    values.update(vr=0.5, gain=2600.0, cubic=0.15, trip1=-0.3125)
    return values


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def test_parameters_round_trip(tmp_path):
    path = tmp_path / "stage.params"
    model.write_parameters(path, parameters(), ["noise is an estimate"])
    assert path.read_text().startswith("# noise is an estimate\n")
    read = model.read_parameters(path)
    assert list(read) == model.NAMES
    for name, value in parameters().items():
        assert read[name] == pytest.approx(value, rel=1e-9)


def test_writer_refuses_missing_or_unknown_names(tmp_path):
    values = parameters()
    del values["cp"]
    with pytest.raises(ModelError, match="cp"):
        model.write_parameters(tmp_path / "stage.params", values)
    with pytest.raises(ModelError, match="trip7"):
        model.write_parameters(tmp_path / "stage.params", {**parameters(), "trip7": 0.4375})
    with pytest.raises(ModelError, match="gain"):
        model.write_parameters(tmp_path / "stage.params", {**parameters(), "gain": float("nan")})


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("tau", "# tau"), "missing tau"),
    (lambda text: text.replace("window ", "windows "), "not a parameter line"),
    (lambda text: text.replace("gain         2600", "gain         2.6k"), "not a number"),
    (lambda text: text + "vr 0.5\n", "twice"),
    (lambda text: text.replace("cubic        0.15", "cubic"), "not a parameter line"),
])
def test_reader_refuses_missing_or_garbled_lines(tmp_path, edit, message):
    path = tmp_path / "stage.params"
    model.write_parameters(path, parameters())
    path.write_text(edit(path.read_text()))
    with pytest.raises(ModelError, match=message):
        model.read_parameters(path)


def test_reader_needs_a_file(tmp_path):
    with pytest.raises(ModelError, match="no parameter file"):
        model.read_parameters(tmp_path / "absent.params")


# ------------------------------------------------------------------------------
# SNDR of a coherent record
# ------------------------------------------------------------------------------

def quantized_sine(amplitude, tone=model.TONE, points=model.POINTS):
    n = np.arange(points)
    return np.round(512 + 1024 * amplitude * np.sin(2 * np.pi * tone * n / points + 0.3))


def test_sndr_of_an_ideal_ten_bit_sine():
    # 6.02 x 10 + 1.76 - 1 dB = 60.96 dB for a -1 dBFS tone
    assert model.sndr_db(quantized_sine(AMPLITUDE), model.TONE) == pytest.approx(60.96, abs=0.25)
    assert model.signal_dbfs(quantized_sine(AMPLITUDE), model.TONE) == pytest.approx(-1.0, abs=0.02)


def test_sndr_follows_the_amplitude():
    # half the amplitude over the same quantization loses 6 dB
    assert model.sndr_db(quantized_sine(AMPLITUDE / 2), model.TONE) == pytest.approx(54.94, abs=0.3)
    assert model.signal_dbfs(quantized_sine(AMPLITUDE / 2), model.TONE) == pytest.approx(-7.02, abs=0.02)


def test_sndr_takes_the_signal_bin_alone_and_no_dc():
    n = np.arange(model.POINTS)
    tone = np.sin(2 * np.pi * model.TONE * n / model.POINTS)
    spur = 0.01 * np.cos(2 * np.pi * 100 * n / model.POINTS)
    assert model.sndr_db(300 + 200 * (tone + spur), model.TONE) == pytest.approx(40.0, abs=1e-6)
    assert model.sndr_db(200 * (0.5 * tone + spur), model.TONE) == pytest.approx(33.98, abs=0.01)


def test_sndr_refuses_a_record_it_cannot_judge():
    with pytest.raises(ModelError, match="coherent"):
        model.sndr_db(quantized_sine(AMPLITUDE), 2048)
    with pytest.raises(ModelError, match="coherent"):
        model.sndr_db(quantized_sine(AMPLITUDE, tone=2006), 2006)
    with pytest.raises(ModelError, match="too short"):
        model.sndr_db([1.0, 2.0, 3.0], 1)
    with pytest.raises(ModelError, match="no noise"):
        model.sndr_db(np.sin(2 * np.pi * model.TONE * np.arange(4096) / 4096), model.TONE)


def write_record(path, codes, backend=None, ones=None):
    backend = np.zeros(len(codes), dtype=int) if backend is None else backend
    ones = np.full(len(codes), 3) if ones is None else ones
    path.write_text("".join(f"{int(c)} {int(b)} {int(n)}\n" for c, b, n in zip(codes, backend, ones)))


def test_record_reading(tmp_path):
    path = tmp_path / "codes.txt"
    write_record(path, quantized_sine(AMPLITUDE))
    codes, backend, ones = model.read_record(path)
    assert codes.size == backend.size == ones.size == model.POINTS
    write_record(path, [512] * 4095)
    with pytest.raises(ModelError, match="4095 rows"):
        model.read_record(path)
    path.write_text("512 0 3\n" * 4095 + "512 x 3\n")
    with pytest.raises(ModelError, match="garbled"):
        model.read_record(path)
    path.write_text("512 0 3\n" * 4095 + "65536 0 3\n")
    with pytest.raises(ModelError, match="outside"):
        model.read_record(path)
    path.write_text("512 0 3\n" * 4095 + "512 0 7\n")
    with pytest.raises(ModelError, match="out of range"):
        model.read_record(path)


def test_corrected_output_keeps_the_fractional_weights():
    weights = [8192 + 32, 8192 - 16, 8192, 8192 + 8, 8192, 8192 + 640]
    ones = np.array([0, 1, 2, 3, 6, 6])
    backend = np.array([-100, 20, -5, 0, 127, 90])
    steps = np.array([0, 128.5, 256.25, 384.25, 512.375, 640.375, 778.375])
    values = backend + 128 + steps[ones]
    codes = np.clip(np.round(values * 64), 0, model.FULL_CODE).astype(int)
    output = model.corrected(codes, backend, ones, weights)
    assert output[:4] == pytest.approx(values[:4])
    assert output[1] == pytest.approx(276.5)
    assert output[4] == pytest.approx(model.FULL_CODE / 64)


def test_corrected_output_finds_a_misaligned_record():
    weights = [8192 + 32] * 6
    ones = np.array([0, 1, 2, 3, 4, 5, 6])
    backend = np.array([5, -5, 10, -10, 20, -20, 30])
    values = backend + 128 + np.cumsum([0] + [128.5] * 6)[ones]
    codes = np.round(values * 64).astype(int)
    with pytest.raises(ModelError, match="do not follow"):
        model.corrected(codes, np.roll(backend, 1), ones, weights)
    with pytest.raises(ModelError, match="do not follow"):
        model.corrected(codes, backend, np.roll(ones, 1), weights)


# ------------------------------------------------------------------------------
# Gain curve
# ------------------------------------------------------------------------------

def test_gain_curve_fit():
    vout = np.linspace(-0.5, 0.5, 41)
    error = -2.3e-3 + vout / 2600 * (1 + 0.15 * vout ** 2) + 1e-6 * vout ** 2
    gain, cubic = model.fit_gain_curve(vout, error)
    assert gain == pytest.approx(2600, rel=1e-6)
    assert cubic == pytest.approx(0.15, rel=1e-6)


def test_gain_curve_refuses_wrong_sign_or_lost_feedback():
    vout = np.linspace(-0.5, 0.5, 41)
    with pytest.raises(ModelError, match="sign"):
        model.fit_gain_curve(vout, -vout / 2600)
    with pytest.raises(ModelError, match="out of feedback"):
        model.fit_gain_curve(vout, np.where(vout > 0.45, 0.05, vout / 2600))
    with pytest.raises(ModelError, match="spans"):
        model.fit_gain_curve(vout / 4, vout / 2600)


# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------

def test_capacitors_read_from_a_netlist():
    values = model.netlist_capacitors(CASES / "model_sampler.spice")
    assert values["c1_p"] == pytest.approx(152.1e-15)
    assert values["c2_p"] == pytest.approx(151.6e-15)
    assert values["c3_p"] == pytest.approx(121.44e-15)
    assert values["c4_p"] == pytest.approx(151.6e-15)
    assert values["c1_n"] == pytest.approx(151.6e-15)
    assert values["wiring_p"] == pytest.approx(29e-15)
    assert values["wiring_n"] == pytest.approx(33e-15)


def test_capacitors_follow_the_cap_corner():
    values = model.netlist_capacitors(CASES / "model_sampler.spice", corner=1.1)
    assert values["c2_p"] == pytest.approx(1.1 * 150e-15 + 1.6e-15)
    assert values["wiring_p"] == pytest.approx(29e-15)


def test_capacitor_reading_refuses_a_broken_netlist(tmp_path):
    text = (CASES / "model_sampler.spice").read_text()
    path = tmp_path / "sampler.spice"
    path.write_text(text.replace("X8 TMN BN4", "X8 TMN VSS"))
    with pytest.raises(ModelError, match="BN4"):
        model.netlist_capacitors(path)
    path.write_text(text.replace("X2 TMP BP2 cap_cmim l=10u w=10u", "X2 TMP BP2 cap_cmim l=10u w=ten"))
    with pytest.raises(ModelError, match="w and l"):
        model.netlist_capacitors(path)
    with pytest.raises(ModelError, match="no such netlist"):
        model.netlist_capacitors(tmp_path / "absent.spice")


def test_plate_loads_leave_out_the_own_bus_and_drive_plate():
    loads = model.plate_loads(CASES / "model_sampler.spice")
    assert loads["tp1"] == pytest.approx(3.5e-15)
    assert loads["tn4"] == pytest.approx(0.5e-15)
    assert loads["tp2"] == 0.0


def admittances(steps_p, steps_n, cross, across, extra_p, extra_n):
    """Measured capacitances of a made-up array, as the capacitance deck echoes them."""
    found = {}
    for side, steps, extra in (("p", steps_p, extra_p), ("n", steps_n, extra_n)):
        other = "n" if side == "p" else "p"
        for k in range(1, 5):
            found[f"c{side}_b{side}{k}"] = steps[k - 1]
            found[f"c{side}_b{other}{k}"] = cross
        found[f"total_{side}"] = sum(steps) + 4 * cross + across + extra
        found[f"across_{side}"] = across
    return found


def test_summing_capacitors_from_admittances():
    found = admittances([150e-15, 151e-15, 149e-15, 152e-15], [148e-15, 150e-15, 150e-15, 150e-15],
                        cross=1e-15, across=10e-15, extra_p=60e-15, extra_n=70e-15)
    values = model.summing_capacitors(found)
    assert values["c1"] == pytest.approx(148e-15)
    assert values["c4"] == pytest.approx(150e-15)
    # load: extra, the top-plate coupling twice and each cross coupling twice
    assert values["cp"] == pytest.approx(65e-15 + 20e-15 + 8e-15)


def test_summing_capacitors_refuse_a_sign_error():
    found = admittances([150e-15] * 4, [150e-15] * 4, cross=0.0, across=0.0, extra_p=60e-15, extra_n=60e-15)
    found["total_p"] = -found["total_p"]
    with pytest.raises(ModelError, match="not positive"):
        model.summing_capacitors(found)


# ------------------------------------------------------------------------------
# Comparator trips
# ------------------------------------------------------------------------------

def write_trips(path, trips_mv):
    rows = ["comparator,threshold_mv,trip_mv"]
    rows += [f"{k},{threshold * 1e3},{trip}" for k, (threshold, trip)
             in enumerate(zip(model.THRESHOLDS, trips_mv), 1)]
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("offsets_mv", [[-15, 3, 9, -1, 2, 5], [5, 2, -1, 9, 3, -15]])
def test_trip_reading_keeps_each_comparator(tmp_path, monkeypatch, offsets_mv):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_trips(tmp_path / "trips.csv", model.THRESHOLDS * 1e3 + offsets_mv)
    trips, offsets = model.read_trips("trips.csv")
    assert offsets * 1e3 == pytest.approx(offsets_mv)
    assert trips == pytest.approx(model.THRESHOLDS + np.array(offsets_mv) * 1e-3)
    assert model.worst_offset(offsets) == pytest.approx(15e-3)


@pytest.mark.parametrize("offsets_mv, worst", [([4, -9, 0, 0, 0, 0], 9), ([-4, 9, 0, 0, 0, 0], 9),
                                               ([9, -4, 0, 0, 0, 0], 9), ([-9, 4, 0, 0, 0, 0], 9)])
def test_worst_offset_is_the_largest_magnitude(offsets_mv, worst):
    assert model.worst_offset(np.array(offsets_mv) * 1e-3) == pytest.approx(worst * 1e-3)


def test_trip_reading_refuses_a_short_or_garbled_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    path = tmp_path / "trips.csv"
    write_trips(path, model.THRESHOLDS[:5] * 1e3)
    with pytest.raises(ModelError, match="5 comparators"):
        model.read_trips("trips.csv")
    write_trips(path, model.THRESHOLDS * 1e3)
    path.write_text(path.read_text().replace("-312.5,", "-300.0,", 1))
    with pytest.raises(ModelError, match="thresholds"):
        model.read_trips("trips.csv")
    write_trips(path, model.THRESHOLDS * 1e3)
    path.write_text(path.read_text().replace("187.5\n", "nan\n"))
    with pytest.raises(ModelError, match="not a number"):
        model.read_trips("trips.csv")
    path.unlink()
    with pytest.raises(ModelError, match="missing"):
        model.read_trips("trips.csv")


# ------------------------------------------------------------------------------
# Decks and logs
# ------------------------------------------------------------------------------

def test_gain_curve_deck_moves_the_dc_paths(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    text = model.ota_curve_deck({"outp": 0.6, "xota.mid": 0.7215})
    assert text.splitlines()[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert "v(outp) - v(outn) - v(target)" in text
    assert text.count("v(target)") == 2
    assert "\n.nodeset v(outp)=0.6\n.nodeset v(xota.mid)=0.7215\n" in text
    assert text.index(".nodeset") < text.index(".control")

    # each half of the sweep starts at 0 V, where the node sets hold
    assert "dc vtarget 0 0.5 0.025" in text and "dc vtarget 0 -0.5 -0.025" in text
    assert "cells/bidfront.spice" not in text
    assert ".subckt backend" in text
    assert text.count("\n.end\n") == 1


def test_operating_point_keeps_node_voltages_alone(tmp_path):
    path = tmp_path / "ota_op.txt"
    path.write_text("bedcp#branch = -7.47e-13\nedcp_int1 = 7.47e-01\ngp = 6.8022e-01\n"
                    "xota.mid = 7.2150000000e-01\n\nvdda#branch = -1.2e-04\n")
    assert model.operating_point(path) == {"gp": 0.68022, "xota.mid": 0.7215}


def test_operating_point_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(ModelError, match="no operating point"):
        model.operating_point(tmp_path / "ota_op.txt")
    path = tmp_path / "ota_op.txt"
    path.write_text("gp = 6.8e-01\nxota.mid 7.2e-01\n")
    with pytest.raises(ModelError, match="not a 'name = value' line"):
        model.operating_point(path)
    path.write_text("gp = nan\n")
    with pytest.raises(ModelError):
        model.operating_point(path)
    path.write_text("vdda#branch = -1.2e-04\n")
    with pytest.raises(ModelError, match="no node voltages"):
        model.operating_point(path)


def test_gain_curve_halves_are_read_once_at_zero(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(model, "simulate", lambda name, text: "")
    (tmp_path / "ota_op.txt").write_text("gp = 0.68\n")
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    gain, cubic = 2600.0, 0.15
    for name, sign in (("up", 1), ("down", -1)):
        vout = sign * np.arange(0, 21) * 0.025
        error = vout / gain * (1 + cubic * vout ** 2)
        rows = ["v-sweep vout error"] + [f"{v:.6e} {v:.10e} {e:.10e}" for v, e in zip(vout, error)]
        (tmp_path / f"gain_curve_{name}.txt").write_text("\n".join(rows) + "\n")
    assert model.ota_curve() == pytest.approx((gain, cubic), rel=1e-6)
    (tmp_path / "gain_curve_down.txt").write_text("v-sweep vout error\n")
    with pytest.raises(ModelError, match="gain curve"):
        model.ota_curve()


def test_printed_figures():
    log = "fcross              =  6.8e+07 at= 1\nfcross_hz = 6.8e+07\nnoise_uv_rms = 111.2\n"
    assert model.printed(log, ["fcross_hz", "noise_uv_rms"], "deck") == {"fcross_hz": 6.8e7, "noise_uv_rms": 111.2}
    with pytest.raises(ModelError, match="no dc_gain_db"):
        model.printed(log, ["dc_gain_db"], "deck")
    with pytest.raises(ModelError, match="not a number"):
        model.printed("window = -nan(ind)\n", ["window"], "deck")


# ------------------------------------------------------------------------------
# Sine record in Icarus
# ------------------------------------------------------------------------------

def test_ideal_stage_records_an_ideal_ten_bit_sine(tmp_path, monkeypatch):
    # Equal capacitors, no parasitic, a huge gain and no noise give steps of
    # exactly 128 back-end LSB, so the record is that of an ideal converter.
    # A record read one cycle early starts with a held threshold.
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    values = {name: 0.0 for name in model.NAMES}
    values.update(vr=0.5, c1=150e-15, c2=150e-15, c3=150e-15, c4=150e-15, gain=1e12,
                  tau=1e-12, window=48e-9)
    values.update({f"trip{k}": threshold for k, threshold in enumerate(model.THRESHOLDS, 1)})
    model.write_parameters(tmp_path / "ideal.params", values)
    output, figures = model.sine_record(tmp_path / "ideal.params", 1)
    assert figures["calibration_cycles"] == 992
    assert [figures[f"weight{i}"] for i in range(6)] == [8192] * 6
    assert model.sndr_db(output, model.TONE) == pytest.approx(60.96, abs=0.25)
    assert model.signal_dbfs(output, model.TONE) == pytest.approx(-1.0, abs=0.02)
    assert np.all(output == np.round(output))


def test_sampling_delay_curvature_gives_the_third_harmonic(tmp_path, monkeypatch):
    # tau2 = 4 / (A^2 w) x 10^(-50/20) gives a held-value HD3 of -50 dBc,
    # which the noiseless record shows beside the ideal 61 dB of quantization.
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    omega = 2 * np.pi * model.RATE * model.TONE / model.POINTS
    tau2 = 4 / (AMPLITUDE ** 2 * omega) * 10 ** (-50 / 20)
    values = {name: 0.0 for name in model.NAMES}
    values.update(vr=0.5, c1=150e-15, c2=150e-15, c3=150e-15, c4=150e-15, gain=1e12,
                  tau=1e-12, window=48e-9, noise=1e-3, delay_mdac0=300e-12, delay_mdac2=tau2,
                  delay_flash0=300e-12, delay_flash2=tau2)
    values.update({f"trip{k}": threshold for k, threshold in enumerate(model.THRESHOLDS, 1)})
    model.write_parameters(tmp_path / "curved.params", values)
    assert model.held_hd3_dbc([300e-12, 0.0, tau2]) == pytest.approx(-50.0, abs=0.05)
    output, _ = model.sine_record(tmp_path / "curved.params", 1, noise=False)
    assert model.sndr_db(output, model.TONE) == pytest.approx(-10 * np.log10(1e-5 + 10 ** -6.1), abs=0.5)
    assert (tmp_path / "codes_noiseless.txt").is_file()
    assert not (tmp_path / "codes.txt").exists()

    # the 1 mV of noise sets the noisy record far lower
    noisy, _ = model.sine_record(tmp_path / "curved.params", 1)
    assert model.sndr_db(noisy, model.TONE) < 48
    assert (tmp_path / "codes.txt").is_file()


def test_held_third_harmonic_follows_tau2_alone():
    omega = 2 * np.pi * model.RATE * model.TONE / model.POINTS
    tau2 = 1.3e-9
    expected = 20 * np.log10(tau2 * AMPLITUDE ** 2 * omega / 4)
    assert model.held_hd3_dbc([0.4e-9, 0.0, tau2]) == pytest.approx(expected, abs=0.05)
    assert model.held_hd3_dbc([0.4e-9, 0.0, 2 * tau2]) == pytest.approx(expected + 6.02, abs=0.05)
    assert model.held_hd3_dbc([0.4e-9, 0.0, -tau2]) == pytest.approx(expected, abs=0.05)

    # a linear delay makes the second harmonic only
    assert model.held_hd3_dbc([0.4e-9, 200e-12, 0.0]) < -150
    with pytest.raises(ModelError):
        model.held_hd3_dbc([0.0, 0.0, tau2], tone=2048)


def test_sine_record_fails_when_the_model_refuses_its_parameters(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    path = tmp_path / "short.params"
    path.write_text("vr 0.5\nc1 150e-15\n")
    with pytest.raises(ModelError, match="vvp exited with 1"):
        model.sine_record(path, 1)


# ------------------------------------------------------------------------------
# MDAC offset
# ------------------------------------------------------------------------------

def test_mdac_offset_takes_the_dac_step_out_of_the_field_zero():
    caps = {"c1": 151e-15, "c2": 150e-15, "c3": 149e-15, "c4": 150e-15}
    offset = model.mdac_offset(1e-3, caps, 0.5)
    assert offset == pytest.approx(1e-3 + 2e-15 * 0.5 / 600e-15, rel=1e-9)

    # a DAC mismatch of the other sign moves it the other way
    caps["c1"], caps["c3"] = caps["c3"], caps["c1"]
    assert model.mdac_offset(1e-3, caps, 0.5) == pytest.approx(1e-3 - 2e-15 * 0.5 / 600e-15, rel=1e-9)


def test_mdac_offset_solves_the_model_charge_to_zero_at_the_field_zero():
    caps = {"c1": 152e-15, "c2": 150e-15, "c3": 148e-15, "c4": 150e-15}
    zero_input = -2e-3
    offset = model.mdac_offset(-zero_input, caps, 0.5)
    sampled = sum(caps.values())
    charge = sampled * (zero_input + offset) - (caps["c1"] - caps["c3"]) * 0.5
    assert abs(charge) < 1e-24


def test_mdac_offset_refuses_missing_capacitors():
    with pytest.raises(KeyError):
        model.mdac_offset(0.0, {"c1": 1e-13}, 0.5)
    with pytest.raises(model.ModelError):
        model.mdac_offset(0.0, {"c1": 0.0, "c2": 0.0, "c3": 0.0, "c4": 0.0}, 0.5)
