#!/usr/bin/env python3
# ==============================================================================
# conversion.py : transistor conversion, and the model at 50 %
# ==============================================================================
"""python3 tools/conversion.py [FOLDER]

Runs benches/conversion.sp at SIGNOFF_DUTY (SIGNOFF_EDGE sets the pulse
edges) in FOLDER, $SIGNOFF_DIR under signoff, and at 50 % compares the model
with it. SIGNOFF_HELD, in volts, starts the run from a power-down state in
which the comparator's six held nodes sit at that level: the operating point
holds them there and they are free from time 0, 300 ns before PD release.
Exits non-zero when a run or a reading fails.
"""
import math
import os
import pathlib
import re
import signal
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import chip_bench  # noqa: E402
import chip_run  # noqa: E402
import model_blocks  # noqa: E402
import model_run  # noqa: E402

ROOT = chip_run.ROOT
DECK = ROOT / "benches/conversion.sp"
COSIM = ROOT / "build/rtl/pwdc_control.vvp"
MODEL_DUTY = 0.5
FIGURES = ["code", "code_error_lsb", "plate_error_lsb", "comparator_error_lsb"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")
EDGE = re.compile(r"^(?:\d+\.?\d*|\.\d+)(?:e-?\d+)?[fpnu]?$", re.I)
HELD_NODES = ["gp", "gn", "g2p", "g2n", "kp", "kn"]
HELD_RANGE = (-0.3, 1.5)


# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------
def delta(model_code, transistor_code):
    """|model code - transistor code| in LSB."""
    return abs(model_code - transistor_code)


def duty_of(environment):
    text = environment.get("SIGNOFF_DUTY")
    if text is None:
        raise ValueError("SIGNOFF_DUTY is not set (signoff sim ... --at duty=D)")
    try:
        duty = float(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_DUTY reads {text!r}, not a number") from None
    if not 0 < duty < 1:
        raise ValueError(f"SIGNOFF_DUTY {text} is outside (0, 1)")
    return duty


def edge_of(environment):
    text = environment.get("SIGNOFF_EDGE")
    if text is not None and not EDGE.match(text):
        raise ValueError(f"SIGNOFF_EDGE reads {text!r}, not a time")
    return text


def held_of(environment):
    """The held nodes' starting level in volts, or None for the bench's own
    power-down operating point."""
    text = environment.get("SIGNOFF_HELD")
    if text is None:
        return None
    try:
        level = float(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_HELD reads {text!r}, not a number of volts") from None
    if not HELD_RANGE[0] <= level <= HELD_RANGE[1]:
        raise ValueError(f"SIGNOFF_HELD {text} V is outside {HELD_RANGE[0]} to {HELD_RANGE[1]} V")
    return level


def held_cards(level):
    """The .ic cards that start the comparator's held nodes at level."""
    if level is None:
        return []
    return [" ".join([".ic"] + [f"v(xcore.xcmp.{node})={level:g}" for node in HELD_NODES])]


def printed(text):
    """Each `name = number` of an ngspice log, its last value as printed, in
    the order first met. A failed measure or a missing figure of FIGURES
    raises ValueError."""
    if failed := [match[1] or match[2] for match in chip_bench.FAILED.finditer(text)]:
        raise ValueError(f"measure {', '.join(failed)} failed")
    values = {}
    for line in text.splitlines():
        if match := VALUE.match(line):
            values[match[1].lower()] = match[2]
    chip_bench.figures(text, FIGURES)
    return values


def held_offset(values):
    """The held node furthest from VB as auto-zero ends, in mV, and its name.
    A missing or garbled reading raises ValueError."""
    worst = None
    for node in HELD_NODES:
        name = f"held_{node}_mv"
        if name not in values:
            raise ValueError(f"{name} was not measured")
        try:
            offset = float(values[name])
        except ValueError:
            raise ValueError(f"{name} reads {values[name]!r}") from None
        if not math.isfinite(offset):
            raise ValueError(f"{name} reads {values[name]!r}")
        if worst is None or abs(offset) > abs(worst[0]):
            worst = (offset, node)
    return worst


def model_parameters(folder):
    """The parameter text and CPU seconds that the block runs left in folder."""
    folder = pathlib.Path(folder)
    log = (folder / "command.log").read_text(errors="replace")
    if error := re.search(r"(?m)^Error: .*", log):
        raise RuntimeError(f"model block runs: {error[0][7:]}")
    seconds = chip_bench.figures(log, ["charge_cpu_s", "comparator_cpu_s"])
    return (folder / f"model_parameters_{model_blocks.edge_label(model_blocks.EDGE)}.txt").read_text(), seconds


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def start_blocks(folder):
    """The model's block runs as a second process beside the conversion."""
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "command.log", "w") as log:
        return subprocess.Popen([sys.executable, str(ROOT / "tools/model_blocks.py"), str(folder)], cwd=ROOT,
                                stdout=log, stderr=subprocess.STDOUT, start_new_session=True)


def stop(process):
    if process.poll() is None:
        os.killpg(process.pid, signal.SIGTERM)
        process.wait()


def convert(folder, duty, edge, held=None):
    """The transistor conversion: its printed figures and CPU seconds."""
    if not COSIM.exists():
        raise RuntimeError(f"missing {COSIM} (make cosim)")
    params = [f"duty={duty!r}"] + ([f"edge={edge}"] if edge else [])
    usage = {}
    text = chip_run.run(DECK, folder, params, cards=held_cards(held), usage=usage)
    return printed(text), usage["cpu_s"]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = pathlib.Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "build/conversion")).resolve()
    blocks = None
    try:
        duty, edge, held = duty_of(os.environ), edge_of(os.environ), held_of(os.environ)

        # Blocks beside the conversion, at 50 % only
        if duty == MODEL_DUTY:
            blocks = start_blocks(folder / "model_blocks")
        figures, conversion_seconds = convert(folder / "conversion", duty, edge, held)
        for name, value in figures.items():
            print(f"{name} = {value}")
        offset, node = held_offset(figures)
        print(f"held_offset_mv = {abs(offset):.4g}")
        print(f"held node furthest from VB: {node}")
        print(f"conversion_cpu_s = {conversion_seconds:.0f}")
        if blocks is None:
            return 0

        # Model at the same duty
        blocks.wait()
        parameters, seconds = model_parameters(folder / "model_blocks")
        before = model_run.cpu_seconds()
        vvp = model_run.compile_model(folder / "model")
        (_, model_code, _, model_plate, model_comparator), = model_run.run_model(vvp, folder / "model", parameters,
                                                                                 [duty])
        model_seconds = model_run.cpu_seconds() - before
    except (OSError, RuntimeError, ValueError) as error:
        print(f"Error: {error}")
        return 1
    finally:
        if blocks is not None:
            stop(blocks)

    transistor_code = float(figures["code"])
    if not math.isfinite(transistor_code) or transistor_code != int(transistor_code):
        print(f"Error: transistor code reads {figures['code']}")
        return 1
    print(f"model_delta_lsb = {delta(model_code, int(transistor_code))}")
    print(f"model_code = {model_code}")
    print(f"transistor_code = {int(transistor_code)}")
    print(f"model_plate_error_lsb = {model_plate:.4f}")
    print(f"model_comparator_error_lsb = {model_comparator:.4f}")
    print(f"charge_cpu_s = {seconds['charge_cpu_s']:.0f}")
    print(f"comparator_cpu_s = {seconds['comparator_cpu_s']:.0f}")
    print(f"model_cpu_s = {model_seconds:.1f}")
    print(f"cpu_s = {conversion_seconds + seconds['charge_cpu_s'] + seconds['comparator_cpu_s'] + model_seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
