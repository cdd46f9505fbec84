#!/usr/bin/env python3
# ==============================================================================
# chip_bench.py : chip bench, gate-level conversion and logic supply
# ==============================================================================
"""python3 tools/chip_bench.py [FOLDER]

Runs benches/chip_logic.sp (the logic alone as transistors, PD release into
Integrate) and benches/chip_cosim.sp (one whole conversion, the top level on
transistors and the logic as its gate-level netlist in Icarus), each in its
own folder under FOLDER ($SIGNOFF_DIR under signoff), and prints the code
error and the supply power of the conversion. Exits non-zero when a run or a
measure fails.
"""
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import chip_run  # noqa: E402

ROOT = chip_run.ROOT
KIT_VERILOG = chip_run.KIT / "libs.ref/sg13g2_stdcell/verilog"
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
FAILED = re.compile(r"(?i)^\s*(?:error: measure\s+(\w+)|\.?meas\w*\s+\w+\s+(\w+).*failed)", re.M)


def figures(text, names):
    """The last value printed under each name. A missing, failed or garbled one raises ValueError."""
    failed = {(match[1] or match[2]).lower() for match in FAILED.finditer(text)}
    found = {}
    for line in text.splitlines():
        if match := VALUE.match(line):
            found[match[1].lower()] = match[2]
    values = {}
    for name in names:
        if name in failed or name not in found:
            raise ValueError(f"{name} was not measured")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise ValueError(f"{name} reads {found[name]!r}, not a number") from None
        if not math.isfinite(values[name]):
            raise ValueError(f"{name} reads {found[name]}")
    return values


def total_power(conversion, logic):
    """Analog and driver supplies over the conversion plus the logic's own supply, in uW."""
    return conversion["power_uw"] + logic["logic_power_uw"]


def compile_gates(folder):
    folder.mkdir(parents=True, exist_ok=True)
    sources = [ROOT / "benches/chip_gates.v", ROOT / "build/synth/pwdc_sequencer.v", ROOT / "build/synth/pwdc_always_on.v",
               KIT_VERILOG / "sg13g2_stdcell.v", KIT_VERILOG / "sg13g2_udp.v"]
    if missing := [str(path) for path in sources if not path.exists()]:
        raise RuntimeError(f"missing {', '.join(missing)} (make synth)")
    done = subprocess.run(["iverilog", "-g2012", "-s", "pwdc_control", "-o", str(folder / "pwdc_gates.vvp"), *map(str, sources)],
                          capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise RuntimeError(f"iverilog failed, see {folder / 'iverilog.log'}")


def timed(deck, folder):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = chip_run.run(deck, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return text, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = pathlib.Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "build/chip_bench")).resolve()
    try:
        text, logic_seconds = timed(ROOT / "benches/chip_logic.sp", folder / "logic")
        logic = figures(text, ["t_window", "logic_power_uw"])
        compile_gates(folder / "cosim")
        text, cosim_seconds = timed(ROOT / "benches/chip_cosim.sp", folder / "cosim")
        conversion = figures(text, ["code", "code_error_lsb", "power_uw"])
    except (RuntimeError, ValueError) as error:
        print(f"Error: {error}")
        return 1
    print(f"code = {conversion['code']:g}")
    print(f"code_error_lsb = {conversion['code_error_lsb']:g}")
    print(f"analog_power_uw = {conversion['power_uw']:.3f}")
    print(f"logic_power_uw = {logic['logic_power_uw']:.3f}")
    print(f"power_uw = {total_power(conversion, logic):.3f}")
    print(f"logic_cpu_s = {logic_seconds:.0f}")
    print(f"conversion_cpu_s = {cosim_seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
