#!/usr/bin/env python3
# ==============================================================================
# logic_bench.py : self-checking logic bench in Icarus
# ==============================================================================
"""python3 tools/logic_bench.py [FOLDER] [--analog FILE ...]

Builds tests/logic/logic_bench.sv around the RTL of the conversion control,
and again around its synthesised netlist, in FOLDER ($SIGNOFF_DIR under
signoff), runs both and prints every case of the RTL run, then its failing
cases as `failures` and those of the netlist as `gate_failures`. --analog
replaces the behavioural stand-in; the files must define
pwdc_analog_standin with its ports. Exits non-zero when a build or a run
fails or its output is incomplete.
"""
import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_VERILOG = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
KIT_MODELS = [KIT_VERILOG / "sg13g2_stdcell.v", KIT_VERILOG / "sg13g2_udp.v"]
RTL = [ROOT / "rtl/pwdc_control.sv"]
GATES = [ROOT / "benches/chip_gates.v", ROOT / "build/synth/pwdc_sequencer.v", ROOT / "build/synth/pwdc_always_on.v"]
STANDIN = [ROOT / "tests/logic/analog_standin.sv"]

CASE = re.compile(r"^case (\S+): (pass|miss, .+)$")
COUNT = re.compile(r"^(cases|failures) = (\d+)$")


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------
def compile_bench(folder, name, top, sources, defines=(), include=None):
    """Builds FOLDER/NAME.vvp; a missing source or a build error raises RuntimeError."""
    folder.mkdir(parents=True, exist_ok=True)
    if missing := [str(path) for path in sources if not pathlib.Path(path).exists()]:
        raise RuntimeError(f"missing {', '.join(missing)}")
    command = ["iverilog", "-g2012", "-s", top, "-o", str(folder / f"{name}.vvp")]
    command += [f"-D{define}" for define in defines]
    if include:
        command += ["-I", str(include)]
    done = subprocess.run(command + [str(path) for path in sources], capture_output=True, text=True)
    (folder / f"{name}.iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise RuntimeError(f"iverilog failed for {name}, see {folder / (name + '.iverilog.log')}")
    return folder / f"{name}.vvp"


def simulate(program, log, plusargs=()):
    """Runs vvp on PROGRAM into LOG and returns its output; a failed run raises RuntimeError."""
    done = subprocess.run(["vvp", "-n", str(program), *plusargs], capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise RuntimeError(f"vvp exited with {done.returncode}, see {log}")
    return done.stdout


# ------------------------------------------------------------------------------
# Bench output
# ------------------------------------------------------------------------------
def read_cases(text):
    """Case lines and the failure count of one run.

    Raises ValueError when the counts are missing or disagree with the case
    lines, so that a run cut short never reads as a pass.
    """
    cases = []
    counts = {}
    for line in text.splitlines():
        if match := CASE.match(line.strip()):
            cases.append((match[1], None if match[2] == "pass" else match[2][len("miss, "):]))
        elif match := COUNT.match(line.strip()):
            counts[match[1]] = int(match[2])
    for name in ("cases", "failures"):
        if name not in counts:
            raise ValueError(f"the bench printed no {name} count")
    if not cases:
        raise ValueError("the bench printed no case")
    missed = sum(note is not None for _, note in cases)
    if counts["cases"] != len(cases) or counts["failures"] != missed:
        raise ValueError(f"the bench counts {counts['cases']} cases and {counts['failures']} failures, "
                         f"its lines {len(cases)} and {missed}")
    return cases, missed


def run(folder, name, sources):
    program = compile_bench(folder, name, "logic_bench", sources)
    return read_cases(simulate(program, folder / f"{name}.log"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "build/logic_bench"))
    parser.add_argument("--analog", nargs="+", type=pathlib.Path, default=STANDIN)
    arguments = parser.parse_args(argv)
    folder = pathlib.Path(arguments.folder).resolve()
    bench = [ROOT / "tests/logic/logic_bench.sv", *arguments.analog]
    try:
        cases, failures = run(folder, "rtl", bench + RTL + KIT_MODELS)
        gate_cases, gate_failures = run(folder, "gates", bench + GATES + KIT_MODELS)
    except (RuntimeError, ValueError) as error:
        print(f"Error: {error}")
        return 1

    for case, note in cases:
        print(f"case {case}: {'pass' if note is None else 'miss, ' + note}")
    for case, note in gate_cases:
        if note is not None:
            print(f"gate-level case {case}: miss, {note}")
    print(f"failures = {failures}")
    print(f"gate_failures = {gate_failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
