#!/usr/bin/env python3
# ==============================================================================
# model_blocks.py : block runs that set the model's figures
# ==============================================================================
"""python3 tools/model_blocks.py FOLDER

Runs the charge and comparator benches at the corner in FOLDER, writes
FOLDER/model_parameters.txt and prints the CPU seconds of each run.
"""
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import chip_bench  # noqa: E402
import chip_run  # noqa: E402
import model_run  # noqa: E402

ROOT = chip_run.ROOT
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
POINT = re.compile(r"^(width|gap) ([\d.]+)([fpnum]?) shrink (\S+)\s*$", re.M)
NOMINAL_LSB_V = 1.41e-3          # mismatch_comparator's LSB
WINDOW_PULSES = 512
PERIOD = 100e-9


# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------
def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"reads {text}")
    return value


def charge_figures(text):
    """Current, capacitance, leakage and the width and gap points of a
    model_charge log. Widths and gaps in seconds, shrink in seconds of full
    current. Raises ValueError when a figure is missing or garbled."""
    if "model_charge: a measure failed" in text:
        raise ValueError("a model_charge measure failed")
    figures = chip_bench.figures(text, ["current", "capacitance", "leakage"])
    if figures["current"] <= 0 or figures["capacitance"] <= 0:
        raise ValueError("current and capacitance must be positive")
    points = {"width": {}, "gap": {}}
    for kind, at, unit, shrink in POINT.findall(text):
        try:
            points[kind][float(at) * SCALE[unit]] = number(shrink)
        except ValueError:
            raise ValueError(f"{kind} {at}{unit} shrink reads {shrink!r}") from None
    widths = sorted(points["width"].items())
    gaps = sorted(points["gap"].items())
    if len(widths) < 2 or len(gaps) < 1:
        raise ValueError("model_charge printed too few width or gap points")
    far_width, far = widths[-1]
    if far_width < 20e-9 or far_width <= gaps[-1][0]:
        raise ValueError("model_charge printed no long-pulse point")
    return figures, widths, gaps + [(far_width, far)], far


def mismatch_points(errors):
    """Width and gap points from mismatch_pulse's errors over 512 pulses at
    6.25, 50 and 93.75 % (LSB of 100 ns of full current). A pulse short of
    charge has a positive shrink."""
    shrink = {key: -errors[key] * PERIOD / WINDOW_PULSES for key in ("error_6_lsb", "error_50_lsb", "error_94_lsb")}
    widths = [(3.125e-9, shrink["error_6_lsb"]), (25e-9, shrink["error_50_lsb"])]
    gaps = [(3.125e-9, shrink["error_94_lsb"]), (25e-9, shrink["error_50_lsb"])]
    return widths, gaps, shrink["error_50_lsb"]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run_deck(deck, folder):
    """Run one deck with the corner's header and netlist; its log and CPU seconds."""
    before = model_run.cpu_seconds()
    text = chip_run.run(ROOT / deck, folder)
    return text, model_run.cpu_seconds() - before


def characterise(folder):
    """Charge and comparator runs at the corner: the model's parameter text
    and the CPU seconds of each run."""
    folder = pathlib.Path(folder)
    text, charge_seconds = run_deck("benches/model_charge.sp", folder / "model_charge")
    figures, widths, gaps, far = charge_figures(text)
    text, comparator_seconds = run_deck("benches/comparator_hold.sp", folder / "comparator_hold")
    comparator = chip_bench.figures(text, ["residual_mv", "delay_ns"])
    figures.update(threshold=comparator["residual_mv"] * 1e-3, delay=comparator["delay_ns"] * 1e-9, shrink_far=far)
    parameters = model_run.parameter_text(figures, widths, gaps)
    (folder / "model_parameters.txt").write_text(parameters)
    return parameters, {"charge_cpu_s": charge_seconds, "comparator_cpu_s": comparator_seconds}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(__doc__)
        return 2
    try:
        _, seconds = characterise(argv[0])
    except (OSError, RuntimeError, ValueError) as error:
        print(f"Error: {error}")
        return 1
    for name, value in seconds.items():
        print(f"{name} = {value:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
