# ==============================================================================
# switch.py  switch on-resistance and gate capacitance tables
# ==============================================================================
import os
import subprocess
import sys
import tempfile

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
TABLES = os.path.join(HERE, "tables")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
SPICEINIT = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")

# ------------------------------------------------------------------------------
# Sweep settings
# ------------------------------------------------------------------------------
CORNERS = {
    "tt":      {"mos": "mos_tt", "vdd": 1.20, "temp": 25},
    "ss_cold": {"mos": "mos_ss", "vdd": 1.08, "temp": -20},
    "ff_cold": {"mos": "mos_ff", "vdd": 1.32, "temp": -20},
}
WIDTH_UM = 1.0
LENGTH_UM = 0.13
VDS_PROBE = 0.005
GATE_DRIVES = np.round(np.arange(0.30, 1.401, 0.05), 3)
CHANNEL_VOLTAGES = np.round(np.arange(0.0, 1.001, 0.1), 3)
CAP_FREQUENCY = 1e6


# ------------------------------------------------------------------------------
# ngspice runner
# ------------------------------------------------------------------------------
def run_deck(text, workdir):
    deck = os.path.join(workdir, "deck.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    result = subprocess.run(["ngspice", "-b", deck], cwd=workdir, env=env,
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise RuntimeError("ngspice failed")
    return result.stdout


def parse_rows(stdout, tag):
    rows = []
    for line in stdout.splitlines():
        if line.startswith(tag):
            rows.append([float(field) for field in line.split()[1:]])
    if not rows:
        raise RuntimeError("no %s rows in ngspice output" % tag)
    return np.array(rows)


# ------------------------------------------------------------------------------
# On-resistance per square
# ------------------------------------------------------------------------------
def resistance_deck(corner, device):
    settings = CORNERS[corner]
    if device == "nmos":
        model, gate_sign, bulk = "sg13_lv_nmos", 1.0, "0"
    else:
        model, gate_sign, bulk = "sg13_lv_pmos", -1.0, "vdd"
    lines = [
        "* switch on-resistance sweep",
        ".lib cornerMOSlv.lib %s" % settings["mos"],
        ".option num_threads=1",
        ".temp %g" % settings["temp"],
        "vsupply vdd 0 dc %g" % settings["vdd"],
        "vchannel s 0 dc 0",
        "vprobe d s dc %g" % VDS_PROBE,
        "vgate g s dc 0",
        "xm d g s %s %s w=%gu l=%gu ng=1" % (bulk, model, WIDTH_UM, LENGTH_UM),
        ".control",
    ]
    for channel in CHANNEL_VOLTAGES:
        lines.append("alter vchannel dc = %g" % channel)
        for drive in GATE_DRIVES:
            lines.append("alter vgate dc = %g" % (gate_sign * drive))
            lines.append("op")
            lines.append("let current = i(vprobe)")
            lines.append("echo ROW %g %g $&current" % (drive, channel))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def resistance_table(corner, device, workdir):
    rows = parse_rows(run_deck(resistance_deck(corner, device), workdir), "ROW")
    current = np.abs(rows[:, 2])
    squares = WIDTH_UM / LENGTH_UM
    with np.errstate(divide="ignore"):
        per_square = np.where(current > 0, VDS_PROBE / current * squares, np.inf)
    return rows[:, 0], rows[:, 1], per_square


# ------------------------------------------------------------------------------
# Gate capacitance per micron
# ------------------------------------------------------------------------------
def gate_cap_deck(corner, device):
    settings = CORNERS[corner]
    model = "sg13_lv_nmos" if device == "nmos" else "sg13_lv_pmos"
    bulk = "0" if device == "nmos" else "vdd"
    sign = 1.0 if device == "nmos" else -1.0
    lines = [
        "* switch gate capacitance sweep",
        ".lib cornerMOSlv.lib %s" % settings["mos"],
        ".option num_threads=1",
        ".temp %g" % settings["temp"],
        "vsupply vdd 0 dc %g" % settings["vdd"],
        "vchannel s 0 dc 0",
        "vgate g s dc 0 ac 1",
        "xm s g s %s %s w=%gu l=%gu ng=1" % (bulk, model, WIDTH_UM, LENGTH_UM),
        ".control",
    ]
    off_level = 0.0 if device == "nmos" else settings["vdd"]
    for channel in CHANNEL_VOLTAGES:
        for state, gate in (("on", sign * settings["vdd"]), ("off", off_level - channel)):
            lines.append("alter vchannel dc = %g" % channel)
            lines.append("alter vgate dc = %g" % gate)
            lines.append("ac lin 1 %g %g" % (CAP_FREQUENCY, CAP_FREQUENCY))
            lines.append("let cgate = abs(imag(i(vgate)))/(2*pi*%g)" % CAP_FREQUENCY)
            lines.append("echo CAP %g %d $&cgate" % (channel, 1 if state == "on" else 0))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    os.makedirs(TABLES, exist_ok=True)
    header = ("# generated by sizing/switch.py, W=%gu L=%gu, VDS %g mV, nmos bulk at VSS, pmos bulk at VDD\n"
              % (WIDTH_UM, LENGTH_UM, VDS_PROBE * 1e3))
    with tempfile.TemporaryDirectory() as workdir:
        if os.path.exists(SPICEINIT):
            with open(SPICEINIT) as source, open(os.path.join(workdir, ".spiceinit"), "w") as target:
                target.write(source.read())

        for device in ("nmos", "pmos"):
            path = os.path.join(TABLES, "switch_ron_%s.csv" % device)
            with open(path, "w") as table:
                table.write(header)
                table.write("corner,vdd,gate_drive_v,channel_v,ron_per_square_ohm\n")
                for corner in CORNERS:
                    drive, channel, per_square = resistance_table(corner, device, workdir)
                    for row in zip(drive, channel, per_square):
                        table.write("%s,%.2f,%.2f,%.2f,%.1f\n" % (corner, CORNERS[corner]["vdd"], *row))
            print("wrote", path)

        path = os.path.join(TABLES, "switch_gatecap.csv")
        with open(path, "w") as table:
            table.write(header)
            table.write("corner,device,channel_v,state,gate_cap_ff_per_um\n")
            for corner in CORNERS:
                for device in ("nmos", "pmos"):
                    rows = parse_rows(run_deck(gate_cap_deck(corner, device), workdir), "CAP")
                    for channel, state, cap in rows:
                        table.write("%s,%s,%.2f,%s,%.3f\n" % (corner, device, channel,
                                    "on" if state > 0.5 else "off", cap * 1e15 / WIDTH_UM))
        print("wrote", path)


if __name__ == "__main__":
    main()
