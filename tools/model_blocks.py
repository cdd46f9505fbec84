#!/usr/bin/env python3
# ==============================================================================
# model_blocks.py : block runs that set the model's figures
# ==============================================================================
"""python3 tools/model_blocks.py FOLDER

Runs the charge bench at 0.1 ns source edges and the comparator bench at the
corner in FOLDER, writes FOLDER/model_parameters_0p1ns.txt and prints the CPU
seconds of each run.
"""
import concurrent.futures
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
EDGE = 0.1e-9                    # source edge of the characterisation
MISMATCH_FIGURES = ("error_6_lsb", "error_94_lsb", "shrink_w0p1_ps", "shrink_g0p1_ps", "shrink_w25_ps")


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


def mismatch_points(figures):
    """Width and gap points of one mismatch_pulse sample: the errors over 512
    pulses at 6.25 and 93.75 % (LSB of 100 ns of full current) and the shrink
    of 0.1 ns pulses and gaps and of 25 ns pulses (ps). A pulse short of
    charge has a positive shrink."""
    missing = [name for name in MISMATCH_FIGURES if name not in figures]
    if missing:
        raise ValueError(f"mismatch_pulse figures missing: {', '.join(missing)}")
    values = {name: number(figures[name]) for name in MISMATCH_FIGURES}
    runt_width = values["shrink_w0p1_ps"] * 1e-12
    runt_gap = values["shrink_g0p1_ps"] * 1e-12
    far = values["shrink_w25_ps"] * 1e-12
    widths = [(0.1e-9, runt_width), (3.125e-9, -values["error_6_lsb"] * PERIOD / WINDOW_PULSES), (25e-9, far)]
    gaps = [(0.1e-9, runt_gap), (3.125e-9, -values["error_94_lsb"] * PERIOD / WINDOW_PULSES), (25e-9, far)]
    return widths, gaps, far


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run_deck(deck, folder, params=()):
    """Run one deck with the corner's header and netlist; its log and CPU seconds."""
    usage = {}
    text = chip_run.run(ROOT / deck, folder, params, usage=usage)
    return text, usage["cpu_s"]


def edge_label(edge):
    """0.05e-9 reads 0p05ns."""
    return f"{edge * 1e9:g}ns".replace(".", "p")


def charge_run(folder, edge=EDGE):
    """model_charge from source edges of `edge` seconds: its figures, width
    and gap points, far shrink and CPU seconds."""
    text, seconds = run_deck("benches/model_charge.sp", folder, [f"edge={edge:.6g}"])
    printed = chip_bench.figures(text, ["edge"])["edge"]
    if abs(printed - edge) > 1e-3 * edge:
        raise ValueError(f"model_charge ran with {printed:g} s edges where {edge:g} s was set")
    return (*charge_figures(text), seconds)


def comparator_run(folder):
    """comparator_hold: the threshold (V), the delay (s) and the CPU seconds."""
    text, seconds = run_deck("benches/comparator_hold.sp", folder)
    comparator = chip_bench.figures(text, ["residual_mv", "delay_ns"])
    return comparator["residual_mv"] * 1e-3, comparator["delay_ns"] * 1e-9, seconds


def characterise(folder, edges=(EDGE,)):
    """Charge runs at each source edge and one comparator run at the corner,
    all in parallel. Returns the model's parameter text by edge and the CPU
    seconds of the runs, the charge runs' by edge."""
    folder = pathlib.Path(folder)
    with concurrent.futures.ThreadPoolExecutor(1 + len(edges)) as pool:
        comparator = pool.submit(comparator_run, folder / "comparator_hold")
        charges = {edge: pool.submit(charge_run, folder / f"model_charge_{edge_label(edge)}", edge) for edge in edges}
    threshold, delay, comparator_seconds = comparator.result()
    parameters, charge_seconds = {}, {}
    for edge in edges:
        label = edge_label(edge)
        figures, widths, gaps, far, charge_seconds[edge] = charges[edge].result()
        figures.update(threshold=threshold, delay=delay, shrink_far=far)
        parameters[edge] = model_run.parameter_text(figures, widths, gaps)
        (folder / f"model_parameters_{label}.txt").write_text(parameters[edge])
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
    print(f"charge_cpu_s = {seconds['charge_cpu_s'][EDGE]:.0f}")
    print(f"comparator_cpu_s = {seconds['comparator_cpu_s']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
