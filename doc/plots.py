#!/usr/bin/env python3
# ==============================================================================
# plots.py : datasheet plots from a sign-off run
# ==============================================================================
"""python3 doc/plots.py RUN_FOLDER --run "CI of commit abc1234" [--out doc]

Reads the spec folder of a `signoff run` of signoff/pwdc.toml and writes the
transfer error, DNL, mismatch, wake-up and power-down plots of the datasheet.
Each plot names the run in its footnote. A missing or garbled file stops the script.
"""
import argparse
import bisect
import math
import pathlib
import re
import sys

CORNERS = ["typical", "slow_cold", "fast_hot"]
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
EDGES = {"0p1ns": ("-", "0.1 ns"), "0p05ns": ("--", "0.05 ns")}     # model_linearity's PULSE edges
ERROR_LIMIT_LSB = 2.0
EXACT_CODE_LSB = 0.5


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------
def read_transitions(path):
    """Code transition points and DNL from a model_linearity transitions.txt."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines or lines[0].split() != ["code", "transition_lsb", "dnl_lsb"]:
        raise ValueError(f"{path}: no transition table")
    codes, points, dnl = [], [], []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != 3:
            raise ValueError(f"{path}:{number}: {len(words)} values for 3 columns")
        codes.append(int(words[0]))
        points.append(float(words[1]))
        dnl.append(float(words[2]))
    if len(codes) < 255:
        raise ValueError(f"{path}: {len(codes)} transitions, 255 expected")
    return codes, points, dnl


def read_errors(path):
    """Duty and plate error (LSB) of a model_linearity error table."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines or lines[0].split() != ["duty", "code", "plate_error_lsb"]:
        raise ValueError(f"{path}: no error table")
    duties, errors = [], []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != 3:
            raise ValueError(f"{path}:{number}: {len(words)} values for 3 columns")
        duty, error = float(words[0]), float(words[2])
        if not (math.isfinite(duty) and math.isfinite(error)):
            raise ValueError(f"{path}:{number}: not a number")
        if duties and duty <= duties[-1]:
            raise ValueError(f"{path}:{number}: duty does not rise")
        duties.append(duty)
        errors.append(error)
    if len(duties) < 2:
        raise ValueError(f"{path}: no sweep")
    return duties, errors


def conversion_errors(spec, corner):
    """(duty, plate error in LSB) of every transistor conversion at the corner
    from the bench's own power-down state. Runs with a further parameter in
    their folder name (the held-node start) are other conditions and left
    out."""
    folders = sorted((spec / "conversion").glob(f"{corner}_duty_*"))
    points = []
    for folder in folders:
        words = folder.name.split("_duty_")[1].split("_")
        if len(words) > 1:
            continue
        try:
            duty = float(words[0])
        except ValueError:
            raise ValueError(f"{folder}: no duty in the folder name") from None
        points.append((duty, read_figure(folder / "command.log", "plate_error_lsb")))
    if not points:
        raise ValueError(f"{spec / 'conversion'}: no conversion at {corner}")
    return sorted(points)


def read_figure(path, name):
    """The value of `name = value` in a log; a missing figure is an error."""
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", pathlib.Path(path).read_text(), re.M)
    if not match:
        raise ValueError(f"{path}: no {name}")
    return float(match.group(1))



def read_waveform(path):
    """Time and value columns of a wrdata file with a header line."""
    times, values = [], []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines()[1:], 2):
        words = line.split()
        if len(words) < 2:
            raise ValueError(f"{path}:{number}: no value")
        times.append(float(words[0]))
        values.append(float(words[1]))
    if len(times) < 2:
        raise ValueError(f"{path}: no waveform")
    return times, values


def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines or lines[0].split() != ["time"] + names:
        raise ValueError(f"{path}: the header is not time {' '.join(names)}")
    columns = [[] for _ in range(len(names) + 1)]
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(columns):
            raise ValueError(f"{path}:{number}: {len(words)} values for {len(columns)} columns")
        for column, word in zip(columns, words):
            column.append(float(word))
        if len(columns[0]) > 1 and columns[0][-1] <= columns[0][-2]:
            raise ValueError(f"{path}:{number}: time does not advance")
    if len(columns[0]) < 2:
        raise ValueError(f"{path}: no waveform")
    return columns


def window_averages(times, values, width, origin):
    """Averages over windows of `width` placed on `origin`, by the trapezoid rule."""
    cumulative = [0.0]
    for index in range(1, len(times)):
        cumulative.append(cumulative[-1] + (times[index] - times[index - 1]) * (values[index] + values[index - 1]) / 2)

    def integral(time):
        index = bisect.bisect_right(times, time)
        if index == len(times):
            return cumulative[-1]
        left = times[index - 1]
        return cumulative[index - 1] + (time - left) * (values[index - 1] + interpolate(times, values, index, time)) / 2

    start = origin - math.floor((origin - times[0]) / width) * width
    starts, averages = [], []
    while start + width <= times[-1]:
        starts.append(start)
        averages.append((integral(start + width) - integral(start)) / width)
        start += width
    if not starts:
        raise ValueError(f"the waveform is shorter than one window of {width:g} s")
    return starts, averages


def interpolate(times, values, index, time):
    """Value at `time`, which lies between samples index - 1 and index."""
    span = times[index] - times[index - 1]
    return values[index - 1] + (values[index] - values[index - 1]) * (time - times[index - 1]) / span


def last_rise(times, values, level):
    """Time of the last upward crossing of `level`; none is an error."""
    for index in range(len(times) - 1, 0, -1):
        if values[index - 1] < level <= values[index]:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    raise ValueError(f"no rise through {level:g}")


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------
def footnote(figure, run):
    figure.text(0.99, 0.01, run, ha="right", va="bottom", fontsize=7, color="0.4")


def transfer(spec, run, out, pyplot):
    from matplotlib.lines import Line2D

    figure, axis = pyplot.subplots(figsize=(6.5, 3.6), dpi=110)
    for corner in CORNERS:
        for label, (style, _) in EDGES.items():
            duties, errors = read_errors(spec / "model_linearity" / corner / f"error_{label}.txt")
            axis.plot([100 * duty for duty in duties], errors, style, color=COLOURS[corner], linewidth=0.7)
        points = conversion_errors(spec, corner)
        axis.plot([100 * duty for duty, _ in points], [error for _, error in points], "o", color=COLOURS[corner],
                  markersize=4)
    for level, style, width in ((ERROR_LIMIT_LSB, "-", 1.4), (EXACT_CODE_LSB, ":", 0.9)):
        for sign in (1, -1):
            axis.axhline(sign * level, color="black", linewidth=width, linestyle=style)

    keys = [Line2D([], [], color=COLOURS[corner], linewidth=2, label=corner) for corner in CORNERS]
    keys += [Line2D([], [], color="0.3", linestyle=style, linewidth=0.7, label=f"model, {words} edges")
             for style, words in EDGES.values()]
    keys += [Line2D([], [], color="0.3", marker="o", markersize=4, linestyle="none", label="transistors"),
             Line2D([], [], color="black", linewidth=1.4, label=f"limit, {ERROR_LIMIT_LSB:g} LSB"),
             Line2D([], [], color="black", linestyle=":", linewidth=0.9, label=f"exact code, {EXACT_CODE_LSB:g} LSB")]
    axis.legend(handles=keys, fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0))
    axis.set_xlabel("duty P (%)")
    axis.set_ylabel("plate error (LSB)")
    axis.set_xlim(0, 100)
    low, high = axis.get_ylim()
    axis.set_ylim(min(low, -1.25 * ERROR_LIMIT_LSB), max(high, 1.25 * ERROR_LIMIT_LSB))
    axis.grid(linewidth=0.3)
    footnote(figure, run)
    figure.tight_layout()
    figure.savefig(out / "transfer.png")


def dnl(spec, run, out, pyplot):
    figure, axis = pyplot.subplots(figsize=(5.5, 3.0), dpi=110)
    for corner in CORNERS:
        for label, (style, words) in EDGES.items():
            codes, _, values = read_transitions(spec / "model_linearity" / corner / f"transitions_{label}.txt")
            axis.plot(codes, values, style, color=COLOURS[corner], linewidth=0.7, label=f"{corner}, {words} edges")
    axis.axhline(0.5, color="0.3", linewidth=0.6, linestyle="--")
    axis.axhline(-0.5, color="0.3", linewidth=0.6, linestyle="--")
    axis.set_xlabel("code")
    axis.set_ylabel("DNL (LSB)")
    axis.set_xlim(0, 256)
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=7)
    footnote(figure, run)
    figure.tight_layout()
    figure.savefig(out / "dnl.png")


def mismatch(spec, run, out, pyplot):
    folders = sorted((spec / "model_mismatch").glob("typical_sample_*"))
    if not folders:
        raise ValueError(f"{spec / 'model_mismatch'}: no samples")
    thresholds = [read_figure(folder / "command.log", "threshold_lsb") for folder in folders]
    pulses = [read_figure(folder / "command.log", "pulse_error_50_lsb") for folder in folders]
    errors = [read_figure(folder / "command.log", "code_error_lsb") for folder in folders]
    figure, axes = pyplot.subplots(1, 3, figsize=(7.5, 2.6), dpi=110)
    for axis, values, label in zip(axes, [thresholds, pulses, errors],
                                   ["comparator threshold (LSB)", "pulse error at 50 % (LSB)",
                                    "worst code error (LSB)"]):
        axis.hist(values, bins=10, color="tab:blue", edgecolor="white")
        axis.set_xlabel(label, fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel(f"samples of {len(folders)}", fontsize=8)
    footnote(figure, run)
    figure.tight_layout()
    figure.savefig(out / "mismatch.png")


def wakeup(spec, run, out, pyplot):
    figure, axis = pyplot.subplots(figsize=(5.5, 3.0), dpi=110)
    for corner in CORNERS:
        times, values = read_waveform(spec / "wakeup" / corner / "integrator_out.txt")
        axis.plot([1e6 * time for time in times], values, color=COLOURS[corner], linewidth=0.8, label=corner)
    axis.axvline(1.0, color="0.3", linewidth=0.6, linestyle="--")
    axis.set_xlabel("time (us), PD released at 1 us")
    axis.set_ylabel("integrator output (V)")
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=7)
    footnote(figure, run)
    figure.tight_layout()
    figure.savefig(out / "wakeup.png")


def powerdown(spec, run, out, pyplot):
    figure, (current_axis, output_axis) = pyplot.subplots(2, 1, figsize=(5.5, 4.4), dpi=110, sharex=True)
    for corner in CORNERS:
        path = spec / "powerdown_entry" / corner / "powerdown_entry.txt"
        times, current, pd, output = read_columns(path, ["idda_ua", "pd_v", "out_v"])
        try:
            t_pd = last_rise(times, pd, max(pd) / 2)
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None
        # Every pulse edge draws a spike, so the current is shown averaged over one pulse period.
        starts, averages = window_averages(times, current, 50e-9, t_pd)
        current_axis.step([1e6 * (start - t_pd) for start in starts], averages, where="post",
                          color=COLOURS[corner], linewidth=0.8, label=corner)
        output_axis.plot([1e6 * (time - t_pd) for time in times], output, color=COLOURS[corner], linewidth=0.8,
                         label=corner)
    for axis in (current_axis, output_axis):
        axis.axvline(0.0, color="0.3", linewidth=0.6, linestyle="--")
        axis.grid(linewidth=0.3)
        axis.set_xlim(-2, 2)
    current_axis.axhline(2.0, color="0.3", linewidth=0.6, linestyle=":")
    current_axis.set_yscale("log")
    current_axis.set_ylabel("VDDA current (uA),\n50 ns average", fontsize=8)
    current_axis.legend(fontsize=7)
    output_axis.set_ylabel("integrator output (V)", fontsize=8)
    output_axis.set_xlabel("time from PD asserted in Integrate (us)")
    footnote(figure, run)
    figure.tight_layout()
    figure.savefig(out / "powerdown.png")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=pathlib.Path)
    parser.add_argument("--run", required=True)
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc"))
    arguments = parser.parse_args(argv)
    spec = arguments.folder / "spec"
    if not spec.is_dir():
        print(f"Error: {spec} is not a sign-off spec folder")
        return 1

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    try:
        for plot in (transfer, dnl, mismatch, wakeup, powerdown):
            plot(spec, arguments.run, arguments.out, pyplot)
    except (OSError, ValueError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
