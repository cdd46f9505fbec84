# ==============================================================================
# spicerun.py : batch ngspice runs on the SG13G2 models
# ==============================================================================
import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"

SECTIONS = {
    "typical":   {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "vdd": 1.20, "temp": 27},
    "slow_cold": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_bcs", "vdd": 1.08, "temp": -40},
    "fast_hot":  {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_wcs", "vdd": 1.32, "temp": 125},
}


def header(corner="typical"):
    section = SECTIONS[corner]
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib {section['mos']}",
        f".lib {MODELS}/cornerRES.lib {section['res']}",
        f".lib {MODELS}/cornerCAP.lib {section['cap']}",
        f".temp {section['temp']}",
        f".param vdd={section['vdd']}",
    ]) + "\n"


def run(deck, folder):
    """Run one deck in its own folder and return the log; any ngspice error raises."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in osdi))
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=3000)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.splitlines() if line.lower().startswith(("error", "fatal")) or "aborted" in line]
    if done.returncode or bad:
        raise RuntimeError(f"ngspice failed in {folder}: {(bad or [log[-400:]])[0]}")
    return log
