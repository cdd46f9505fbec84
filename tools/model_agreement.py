#!/usr/bin/env python3
# ==============================================================================
# model_agreement.py : model code against the transistors at 50 % duty
# ==============================================================================
"""python3 tools/model_agreement.py [FOLDER]

Characterises the blocks at the corner, converts 50 % duty in the model and
in benches/conversion.sp (analog blocks on transistors, control RTL in
d_cosim), and prints both codes, their difference and the fractional errors
of both. Works in FOLDER ($SIGNOFF_DIR under signoff). Exits non-zero when a
run or a reading fails.
"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import chip_bench  # noqa: E402
import model_blocks  # noqa: E402
import model_run  # noqa: E402

ROOT = model_blocks.ROOT
DUTY = 0.5
COSIM = ROOT / "build/rtl/pwdc_control.vvp"


def delta(model_code, transistor_code):
    """|model code - transistor code| in LSB."""
    return abs(model_code - transistor_code)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = pathlib.Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "build/model_agreement")).resolve()
    try:
        parameters, seconds = model_blocks.characterise(folder)
        parameters = parameters[model_blocks.EDGE]
        charge_seconds = seconds["charge_cpu_s"][model_blocks.EDGE]
        before = model_run.cpu_seconds()
        vvp = model_run.compile_model(folder / "model")
        (_, model_code, _, model_plate, model_comparator), = model_run.run_model(vvp, folder / "model", parameters, [DUTY])
        model_seconds = model_run.cpu_seconds() - before

        if not COSIM.exists():
            raise RuntimeError(f"missing {COSIM} (make cosim)")
        text, conversion_seconds = model_blocks.run_deck("benches/conversion.sp", folder / "conversion")
        conversion = chip_bench.figures(text, ["code", "plate_error_lsb", "comparator_error_lsb"])
    except (OSError, RuntimeError, ValueError) as error:
        print(f"Error: {error}")
        return 1
    transistor_code = int(conversion["code"])
    print(f"code_delta_lsb = {delta(model_code, transistor_code)}")
    print(f"model_code = {model_code}")
    print(f"transistor_code = {transistor_code}")
    print(f"model_plate_error_lsb = {model_plate:.4f}")
    print(f"model_comparator_error_lsb = {model_comparator:.4f}")
    print(f"transistor_plate_error_lsb = {conversion['plate_error_lsb']:.4f}")
    print(f"transistor_comparator_error_lsb = {conversion['comparator_error_lsb']:.4f}")
    print(f"charge_cpu_s = {charge_seconds:.0f}")
    print(f"comparator_cpu_s = {seconds['comparator_cpu_s']:.0f}")
    print(f"model_cpu_s = {model_seconds:.0f}")
    print(f"conversion_cpu_s = {conversion_seconds:.0f}")
    print(f"cpu_s = {charge_seconds + seconds['comparator_cpu_s'] + model_seconds + conversion_seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
