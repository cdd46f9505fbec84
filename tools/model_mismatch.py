#!/usr/bin/env python3
# ==============================================================================
# model_mismatch.py : code error of one mismatch sample in the model
# ==============================================================================
"""python3 tools/model_mismatch.py [FOLDER]

Runs the block mismatch benches (mismatch_pulse, mismatch_comparator) for
this sample, and comparator_hold for the preamplifier delay, feeds their
figures to the model, and prints the worst |code - 256 P| over 6.25, 50 and
93.75 % duty. The sample's shrink of 0.1 ns pulses and gaps and of 25 ns
pulses sets both ends of the model's transfer. Works in FOLDER ($SIGNOFF_DIR
under signoff, one call a sample). Exits non-zero when a run or a reading
fails.
"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import chip_bench  # noqa: E402
import model_blocks  # noqa: E402
import model_run  # noqa: E402

DUTIES = (0.0625, 0.5, 0.9375)
CURRENT = 0.45e-6                # scale only: the errors come in LSB


def sample_parameters(pulse, comparator, delay_ns):
    """The model's parameter text from one sample's block figures. The
    current and capacitance only scale the charge, so they are set to give
    mismatch_comparator's own LSB of 1.41 mV on 100 ns of current."""
    widths, gaps, far = model_blocks.mismatch_points(pulse)
    figures = {"current": CURRENT,
               "capacitance": CURRENT * model_blocks.PERIOD / model_blocks.NOMINAL_LSB_V,
               "leakage": 0.0,
               "threshold": comparator["offset_mv"] * 1e-3,
               "delay": delay_ns * 1e-9,
               "shrink_far": far}
    return model_run.parameter_text(figures, widths, gaps)


def code_error(records):
    """Worst |code - 256 P| of the model's records, and its duty."""
    if not records:
        raise ValueError("no conversions")
    return max((abs(code - 256 * duty), duty) for duty, code, *_ in records)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = pathlib.Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "build/model_mismatch")).resolve()
    seconds = {}
    try:
        text, seconds["pulse"] = model_blocks.run_deck("benches/mismatch_pulse.sp", folder / "mismatch_pulse")
        pulse = chip_bench.figures(text, ["error_50_lsb", *model_blocks.MISMATCH_FIGURES])
        text, seconds["comparator"] = model_blocks.run_deck("benches/mismatch_comparator.sp", folder / "mismatch_comparator")
        comparator = chip_bench.figures(text, ["offset_mv", "offset_lsb"])
        text, seconds["delay"] = model_blocks.run_deck("benches/comparator_hold.sp", folder / "comparator_hold")
        delay_ns = chip_bench.figures(text, ["delay_ns"])["delay_ns"]

        before = model_run.cpu_seconds()
        parameters = sample_parameters(pulse, comparator, delay_ns)
        vvp = model_run.compile_model(folder / "model")
        records = model_run.run_model(vvp, folder / "model", parameters, list(DUTIES))
        seconds["model"] = model_run.cpu_seconds() - before
    except (OSError, RuntimeError, ValueError) as error:
        print(f"Error: {error}")
        return 1
    error, duty = code_error(records)
    print(f"code_error_lsb = {error:g}")
    print(f"worst_duty = {duty:g}")
    for duty, code, _, plate, comparator_error in records:
        label = f"{100 * duty:g}".replace(".", "p")
        print(f"code_{label} = {code}")
        print(f"comparator_error_{label}_lsb = {comparator_error:.4f}")
    print(f"pulse_error_50_lsb = {pulse['error_50_lsb']:.4f}")
    for name in ("shrink_w0p1_ps", "shrink_g0p1_ps", "shrink_w25_ps"):
        print(f"{name} = {pulse[name]:.2f}")
    print(f"threshold_lsb = {comparator['offset_lsb']:.4f}")
    print(f"mismatch_pulse_cpu_s = {seconds['pulse']:.0f}")
    print(f"mismatch_comparator_cpu_s = {seconds['comparator']:.0f}")
    print(f"comparator_hold_cpu_s = {seconds['delay']:.0f}")
    print(f"model_cpu_s = {seconds['model']:.0f}")
    print(f"cpu_s = {sum(seconds.values()):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
