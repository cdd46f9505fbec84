#!/usr/bin/env python3
# ==============================================================================
# chip_run.py : run a whole-IP deck in its own folder
# ==============================================================================
"""python3 tools/chip_run.py DECK FOLDER [--param NAME=VALUE ...] [--save NODE ...] [--line CARD ...]

Writes FOLDER/run.sp from the models, the analog blocks and DECK, and runs
ngspice there with its log in FOLDER/run.log. Under signoff the models and
blocks are $SIGNOFF_HEADER and $SIGNOFF_NETLIST, otherwise the typical corner
and the schematics. Prints the measured figures and the CPU seconds of the run, and exits
non-zero when ngspice reports an error.
"""
import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
BLOCKS = ["bias_mirror", "vcm_buffer", "steering_cell", "steering_driver", "integrator_core", "comparator"]

ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                   r"unable to open input file|no such command|^too (few|many) parameters", re.I | re.M)


def typical_header():
    models = KIT / "libs.tech/ngspice/models"
    sections = {"MOSlv": "mos_tt", "MOShv": "mos_tt", "RES": "res_typ", "CAP": "cap_typ", "HBT": "hbt_typ", "DIO": "dio_tt"}
    lines = [f".lib {models}/corner{file}.lib {section}" for file, section in sections.items()]
    lines += [f".include {models}/sg13g2_bondpad.lib", ".option seed=1 method=gear klu", ".temp 27", ".param vdd=1.2"]
    return "\n".join(lines)


def blocks():
    """The analog blocks and the kit's standard cells."""
    cells = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if netlist := os.environ.get("SIGNOFF_NETLIST"):
        lines = [f'.include "{netlist}"']
        text = pathlib.Path(netlist).read_text(errors="replace").lower()
    else:
        lines = [f'.include "{ROOT}/spice/{block}.sp"' for block in BLOCKS]
        text = ""
    if ".subckt sg13g2_inv_1 " not in text:
        lines.append(f'.include "{cells}"')
    return "\n".join(lines)


def body(deck):
    """The deck less its title and .end, with its includes made absolute."""
    lines = pathlib.Path(deck).read_text().splitlines()[1:]
    kept = []
    for line in lines:
        if line.strip().lower() == ".end":
            continue
        match = re.match(r"(?i)(\.include\s+)(['\"]?)([^'\"\s]+)\2\s*$", line)
        if match and not os.path.isabs(match[3]):
            line = f'{match[1]}"{(pathlib.Path(deck).resolve().parent / match[3]).resolve()}"'
        kept.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(kept)


def compose(deck, params=(), saves=(), cards=()):
    header = os.environ.get("SIGNOFF_HEADER")
    parts = [f"* {pathlib.Path(deck).name} in its own folder",
             f'.include "{header}"' if header else typical_header(),
             blocks(),
             body(deck)]
    parts += [f".param {item}" for item in params]
    parts += [f".save {node}" for node in saves]
    parts += list(cards)
    return "\n".join(parts) + "\n.end\n"


def spiceinit(folder):
    if os.environ.get("SPICE_USERINIT_DIR"):
        return
    osdi = sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *(f"osdi {path}" for path in osdi)]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, params=(), saves=(), cards=(), echo=False, usage=None):
    """Run the deck in folder and return its log. Raises RuntimeError on any
    ngspice error. A dict given as usage receives the run's own CPU seconds."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(compose(deck, params, saves, cards))
    spiceinit(folder)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    environment.setdefault("SPICE_USERINIT_DIR", str(folder))
    # Reaped with wait4, so that runs in parallel threads each get their own CPU time
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, own = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    if usage is not None:
        usage["cpu_s"] = own.ru_utime + own.ru_stime
    text = (folder / "run.log").read_text(errors="replace")
    if echo:
        print(text, flush=True)
    if found := ERROR.search(text):
        raise RuntimeError(f"ngspice failed in {folder}: {found.group(0).strip()}")
    if process.returncode:
        raise RuntimeError(f"ngspice exited with {process.returncode} in {folder}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("folder")
    parser.add_argument("--param", nargs="*", default=[])
    parser.add_argument("--save", nargs="*", default=[])
    parser.add_argument("--line", nargs="*", default=[])
    arguments = parser.parse_args(argv)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        text = run(arguments.deck, arguments.folder, arguments.param, arguments.save, arguments.line)
    except RuntimeError as error:
        print(error, file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    for line in text.splitlines():
        if re.match(r"\s*\w+\s*=\s*-?[\d.]+(e[-+]?\d+)?(\s|$)", line, re.I):
            print(line.strip())
    print(f"cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
