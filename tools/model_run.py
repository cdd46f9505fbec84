#!/usr/bin/env python3
# ==============================================================================
# model_run.py : compile and run the PWDC8 real-number model
# ==============================================================================
"""python3 tools/model_run.py PARAMETERS FOLDER DUTY [DUTY ...]

Compiles model/pwdc_model.sv with the conversion control into FOLDER, runs
the listed duties through it with the block figures of PARAMETERS, and prints
one line a conversion. Exits non-zero when the compile, the run or its
reading fails.
"""
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_VERILOG = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
SOURCES = [ROOT / "model/pwdc_model_tb.sv", ROOT / "model/pwdc_model.sv", ROOT / "rtl/pwdc_control.sv",
           KIT_VERILOG / "sg13g2_stdcell.v", KIT_VERILOG / "sg13g2_udp.v"]
PHASE_NS = 13.7

FIGURES = ("current", "capacitance", "leakage", "threshold", "delay", "shrink_far")
CONVERSION = re.compile(r"^conversion (\d+) duty (\S+) code (\d+) overflow ([01]) "
                        r"plate_error_lsb (\S+) comparator_error_lsb (\S+)\s*$")
DONE = re.compile(r"^done (\d+) conversions\s*$", re.M)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------
def parameter_text(figures, widths, gaps):
    """The model's parameter file from the block figures (SI units) and the
    (width, shrink) and (gap, shrink) points in seconds."""
    lines = []
    for name in FIGURES:
        if name not in figures:
            raise ValueError(f"model figure {name} is missing")
        value = float(figures[name])
        if not math.isfinite(value):
            raise ValueError(f"model figure {name} reads {value}")
        lines.append(f"{name} {value:.9e}")
    for kind, points in (("width", widths), ("gap", gaps)):
        points = sorted(points)
        if not points:
            raise ValueError(f"no {kind} points")
        if points[0][0] <= 0 or len({at for at, _ in points}) != len(points):
            raise ValueError(f"{kind} points must be positive and distinct")
        lines += [f"{kind} {at:.9e} {shrink:.9e}" for at, shrink in points]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------------------
def compile_model(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if missing := [str(path) for path in SOURCES if not path.exists()]:
        raise RuntimeError(f"missing {', '.join(missing)}")
    target = folder / "pwdc_model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "pwdc_model_tb", "-o", str(target), *map(str, SOURCES)],
                          capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode or not target.exists():
        raise RuntimeError(f"iverilog failed, see {folder / 'iverilog.log'}")
    return target


def conversions(text, duties):
    """Records (duty, code, overflow, plate_error_lsb, comparator_error_lsb) of
    the model's log, one a listed duty in order. Raises ValueError when a
    conversion is missing, garbled or out of order."""
    records = []
    for line in text.splitlines():
        if line.startswith("conversion"):
            match = CONVERSION.match(line)
            if not match:
                raise ValueError(f"garbled model line: {line!r}")
            duty, plate, comparator = float(match[2]), float(match[5]), float(match[6])
            if not all(map(math.isfinite, (duty, plate, comparator))):
                raise ValueError(f"garbled model line: {line!r}")
            records.append((duty, int(match[3]), int(match[4]), plate, comparator))
    done = DONE.search(text)
    if not done or int(done[1]) != len(records) or len(records) != len(duties):
        raise ValueError(f"model ran {len(records)} of {len(duties)} conversions")
    for record, duty in zip(records, duties):
        if abs(record[0] - duty) > 1e-8:
            raise ValueError(f"model converted duty {record[0]} where {duty} was listed")
        if not 0 <= record[1] <= 255:
            raise ValueError(f"model code {record[1]} out of range")
    return records


def run_model(vvp, folder, parameters, duties, phase_ns=PHASE_NS, name="model"):
    """Run the duties through the compiled model with the given parameter text."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}_parameters.txt").write_text(parameters)
    (folder / f"{name}_duties.txt").write_text("".join(f"{duty:.12f}\n" for duty in duties))
    done = subprocess.run(["vvp", "-n", str(vvp), f"+parameters={name}_parameters.txt", f"+duties={name}_duties.txt",
                           f"+phase={phase_ns}"], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode or re.search(r"(?im)^\s*error", text):
        raise RuntimeError(f"model run failed, see {folder / (name + '.log')}")
    return conversions(text, [float(f"{duty:.12f}") for duty in duties])


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3:
        print(__doc__)
        return 2
    try:
        parameters = pathlib.Path(argv[0]).read_text()
        vvp = compile_model(argv[1])
        records = run_model(vvp, argv[1], parameters, [float(duty) for duty in argv[2:]])
    except (OSError, RuntimeError, ValueError) as error:
        print(f"Error: {error}")
        return 1
    for duty, code, overflow, plate, comparator in records:
        print(f"duty {duty:g} code {code} overflow {overflow} plate_error_lsb {plate:.4f} "
              f"comparator_error_lsb {comparator:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
