#!/usr/bin/env python3
# ==============================================================================
# settle.py : settling time of a waveform to its final level
# ==============================================================================
"""python3 tools/settle.py WAVE.txt --start T0 --tolerance 1e-3 [--final-window 0.2e-6] [--drift D] [--name settle_us]

WAVE.txt holds ngspice wrdata columns: time, value (further column pairs are
ignored). The final level is the mean over the last final-window seconds. With
--drift, that mean must lie within D of the mean over the window before it,
or the level is not final and the reading fails. The settling time is the
last instant after T0 at which the value lies outside final +- tolerance, less
T0; it is printed in us as `NAME = value`.
"""
import argparse
import sys


def read_wave(path):
    times, values = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                time, value = float(words[0]), float(words[1])
            except (ValueError, IndexError):
                raise ValueError(f"{path}:{number}: not a time and a value: {line.strip()!r}") from None
            if times and time < times[-1]:
                raise ValueError(f"{path}:{number}: time runs backwards")
            times.append(time)
            values.append(value)
    if len(times) < 3:
        raise ValueError(f"{path}: fewer than three samples")
    return times, values


def window_mean(times, values, begin, end):
    """Time-weighted mean of the waveform over [begin, end], linear between samples."""
    area = 0.0
    for index in range(1, len(times)):
        low, high = max(times[index - 1], begin), min(times[index], end)
        if high <= low:
            continue
        span = times[index] - times[index - 1]
        at = [values[index - 1] + (values[index] - values[index - 1]) * (moment - times[index - 1]) / span
              for moment in (low, high)]
        area += (at[0] + at[1]) / 2 * (high - low)
    return area / (end - begin)


def settling_time(times, values, start, tolerance, final_window, drift=None):
    if not times[0] <= start < times[-1]:
        raise ValueError(f"start {start} lies outside the waveform ({times[0]} to {times[-1]})")
    reach = final_window * (2 if drift is not None else 1)
    if times[-1] - reach <= start:
        raise ValueError("the final window reaches back before the start")
    tail = [value for time, value in zip(times, values) if time >= times[-1] - final_window]
    final = window_mean(times, values, times[-1] - final_window, times[-1])
    if max(tail) - min(tail) > tolerance:
        raise ValueError(f"not settled by the end: the last {final_window:g} s span {max(tail) - min(tail):g}")
    if drift is not None:
        before = window_mean(times, values, times[-1] - 2 * final_window, times[-1] - final_window)
        if abs(final - before) >= drift:
            raise ValueError(f"not final by the end: the mean of the last {final_window:g} s moved "
                             f"{final - before:+.4g} from the window before, against {drift:g}")
    last = start
    for time, value in zip(times, values):
        if time >= start and abs(value - final) > tolerance:
            last = time
    return last - start, final


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("wave")
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--tolerance", type=float, required=True)
    parser.add_argument("--final-window", type=float, default=0.2e-6)
    parser.add_argument("--drift", type=float)
    parser.add_argument("--name", default="settle_us")
    arguments = parser.parse_args(argv)
    try:
        times, values = read_wave(arguments.wave)
        seconds, final = settling_time(times, values, arguments.start, arguments.tolerance, arguments.final_window,
                                       arguments.drift)
    except (OSError, ValueError) as error:
        print(f"Error: settle.py: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.name} = {seconds * 1e6:.6g}")
    print(f"{arguments.name}_final_v = {final:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
