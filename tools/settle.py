#!/usr/bin/env python3
# ==============================================================================
# settle.py : settling time of a waveform to its final level
# ==============================================================================
"""python3 tools/settle.py WAVE.txt --start T0 --tolerance 1e-3 [--final-window 0.2e-6] [--name settle_us]

WAVE.txt holds ngspice wrdata columns: time, value (further column pairs are
ignored). The final level is the mean over the last final-window seconds. The
settling time is the last instant after T0 at which the value lies outside
final +- tolerance, less T0; it is printed in us as `NAME = value`.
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


def settling_time(times, values, start, tolerance, final_window):
    if not times[0] <= start < times[-1]:
        raise ValueError(f"start {start} lies outside the waveform ({times[0]} to {times[-1]})")
    if times[-1] - final_window <= start:
        raise ValueError("the final window reaches back before the start")
    tail = [value for time, value in zip(times, values) if time >= times[-1] - final_window]
    final = sum(tail) / len(tail)
    if max(tail) - min(tail) > tolerance:
        raise ValueError(f"not settled by the end: the last {final_window:g} s span {max(tail) - min(tail):g}")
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
    parser.add_argument("--name", default="settle_us")
    arguments = parser.parse_args(argv)
    try:
        times, values = read_wave(arguments.wave)
        seconds, final = settling_time(times, values, arguments.start, arguments.tolerance, arguments.final_window)
    except (OSError, ValueError) as error:
        print(f"Error: settle.py: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.name} = {seconds * 1e6:.6g}")
    print(f"{arguments.name}_final_v = {final:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
