# ==============================================================================
# spice.py  run ngspice decks against the kit for sizing sweeps
# ==============================================================================
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT      = PDK_ROOT / "ihp-sg13g2"
MODELS   = KIT / "libs.tech" / "ngspice" / "models"
STDCELL  = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# process, resistor and capacitor sections of each corner
CORNERS = {
    "tt":      ("mos_tt", "res_typ", "cap_typ", 1.20,  25),
    "ss_hot":  ("mos_ss", "res_wcs", "cap_wcs", 1.08,  85),
    "ss_cold": ("mos_ss", "res_wcs", "cap_wcs", 1.08, -20),
    "ff_cold": ("mos_ff", "res_bcs", "cap_bcs", 1.32, -20),
}


def header(corner):
    """Model and supply lines of a sizing deck at one corner."""
    mos, res, cap, vdd, temp = CORNERS[corner]
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib {mos}",
        f".lib {MODELS}/cornerRES.lib {res}",
        f".lib {MODELS}/cornerCAP.lib {cap}",
        f".include {STDCELL}",
        ".option num_threads=1",
        f".temp {temp}",
        f".param vdd={vdd}",
    ])


def run(deck, name="sweep"):
    """Run one deck in a scratch folder and return its standard output."""
    with tempfile.TemporaryDirectory(prefix=f"bidfront_{name}_") as folder:
        shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder)
        Path(folder, "deck.sp").write_text(deck)
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=600)
        if done.returncode != 0:
            raise RuntimeError(f"ngspice failed on {name}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        return done.stdout


def values(output):
    """Collect 'name = number' lines printed by .meas or echo."""
    found = {}
    for line in output.splitlines():
        parts = line.replace("\t", " ").split("=")
        if len(parts) < 2:
            continue
        key = parts[0].strip().lower()
        word = parts[1].split()
        if not key or " " in key or not word:
            continue
        try:
            found[key] = float(word[0])
        except ValueError:
            continue
    return found
