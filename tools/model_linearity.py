#!/usr/bin/env python3
# ==============================================================================
# model_linearity.py : DNL over all 256 codes from the model
# ==============================================================================
"""python3 tools/model_linearity.py [FOLDER]

Characterises the pulse charge from PULSE edges of 0.05 and 0.1 ns, the ends
of the accepted range, and the comparator at the corner, in parallel. For each
edge, again in parallel, it sweeps the model over all codes, locates every
code transition and writes transitions_EDGE.txt and error_EDGE.txt (the plate
error of the sweep). Prints
the worse DNL of the two edges and each edge's own, with the codes where they
occur. Works in FOLDER ($SIGNOFF_DIR under signoff). Exits non-zero when a run
or a reading fails.
"""
import concurrent.futures
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model_blocks  # noqa: E402
import model_run  # noqa: E402

CODES = 256
EDGES = (0.05e-9, 0.1e-9)      # ends of the PULSE edge range
SWEEP_STEPS = 4                # duty points per LSB in the sweep
HALVINGS = 5                   # bisections of each transition after it


# ------------------------------------------------------------------------------
# Transitions and DNL
# ------------------------------------------------------------------------------
def brackets(records):
    """For every code c of 1 to 255, the (below, above) duties around the
    first sweep point whose code reaches c. Codes never reached get None."""
    records = sorted(records)
    found = {}
    for (low_duty, _, *_), (duty, code, *_) in zip(records, records[1:]):
        for target in range(1, CODES):
            if target not in found and code >= target:
                found[target] = (low_duty, duty)
    if records and records[0][1] >= 1:
        raise ValueError(f"the sweep starts at code {records[0][1]}, above code 0")
    return {target: found.get(target) for target in range(1, CODES)}


def transitions(bounds):
    """Transition points in LSB (256 x duty) from the brackets. A code never
    reached takes the end of the range, 256."""
    return {target: CODES * (pair[0] + pair[1]) / 2 if pair else float(CODES) for target, pair in bounds.items()}


def dnl(points):
    """DNL of codes 1 to 254 from the transition points of codes 1 to 255: the
    width of code c is T(c+1) - T(c). A missing code reads -1, a missing
    code 255 widens code 254."""
    if sorted(points) != list(range(1, CODES)):
        raise ValueError("transition points must cover codes 1 to 255")
    return {code: points[code + 1] - points[code] - 1 for code in range(1, CODES - 1)}


def worst(values):
    """The largest magnitude and every code that reaches it within 1e-9."""
    if not values:
        raise ValueError("no DNL values")
    largest = max(abs(value) for value in values.values())
    return largest, [code for code, value in sorted(values.items()) if abs(value) >= largest - 1e-9]


def worse_edge(summaries):
    """The edge whose worst DNL is larger, from {edge: (largest, codes)}."""
    if not summaries:
        raise ValueError("no edges characterised")
    return max(summaries, key=lambda edge: summaries[edge][0])


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------
def locate(vvp, folder, parameters):
    """Transition points and the codes never reached, from a sweep of
    SWEEP_STEPS points per LSB and HALVINGS bisections of each bracket. The
    sweep's records are returned too."""
    sweep = [step / (CODES * SWEEP_STEPS) for step in range(CODES * SWEEP_STEPS + 1)]
    records = model_run.run_model(vvp, folder, parameters, sweep, name="sweep")
    bounds = brackets(records)
    for round_ in range(HALVINGS):
        middles = sorted({(pair[0] + pair[1]) / 2 for pair in bounds.values() if pair})
        if not middles:
            break
        codes = {duty: code for duty, code, *_ in
                 model_run.run_model(vvp, folder, parameters, middles, name=f"halving{round_}")}
        for target, pair in bounds.items():
            if pair:
                middle = (pair[0] + pair[1]) / 2
                key = min(codes, key=lambda duty: abs(duty - middle))
                bounds[target] = (pair[0], middle) if codes[key] >= target else (middle, pair[1])
    missing = [target for target, pair in bounds.items() if pair is None]
    return transitions(bounds), missing, records


def write_tables(folder, label, points, values, records):
    with open(folder / f"transitions_{label}.txt", "w") as table:
        table.write("code transition_lsb dnl_lsb\n")
        for code in range(1, CODES):
            table.write(f"{code} {points[code]:.4f} {values.get(code, float('nan')):.4f}\n")
    with open(folder / f"error_{label}.txt", "w") as table:
        table.write("duty code plate_error_lsb\n")
        for duty, code, _, plate, _ in records:
            table.write(f"{duty:.8f} {code} {plate:.4f}\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = pathlib.Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "build/model_linearity")).resolve()
    results = {}
    try:
        parameters, seconds = model_blocks.characterise(folder, EDGES)
        before = model_run.cpu_seconds()
        vvp = model_run.compile_model(folder / "model")
        with concurrent.futures.ThreadPoolExecutor(len(EDGES)) as pool:
            sweeps = {edge: pool.submit(locate, vvp, folder / f"model_{model_blocks.edge_label(edge)}", parameters[edge])
                      for edge in EDGES}
        for edge in EDGES:
            label = model_blocks.edge_label(edge)
            points, missing, records = sweeps[edge].result()
            values = dnl(points)
            write_tables(folder, label, points, values, records)
            missing = len(missing) + sum(1 for value in values.values() if value <= -1 + 1e-9)
            results[edge] = (*worst(values), missing, points)
        model_seconds = model_run.cpu_seconds() - before
    except (OSError, RuntimeError, ValueError) as error:
        print(f"Error: {error}")
        return 1

    edge = worse_edge(results)
    largest, codes, _, _ = results[edge]
    print(f"dnl_lsb = {largest:.4f}")
    print(f"dnl_code = {codes[0]}")
    print(f"dnl_codes: {' '.join(map(str, codes))}")
    print(f"dnl_edge_ns = {edge * 1e9:g}")
    print(f"missing_codes = {max(result[2] for result in results.values())}")
    for edge in EDGES:
        label = model_blocks.edge_label(edge)
        largest, codes, missing, points = results[edge]
        print(f"dnl_{label}_lsb = {largest:.4f}")
        print(f"dnl_{label}_code = {codes[0]}")
        print(f"missing_codes_{label} = {missing}")
        print(f"transition_1_{label}_lsb = {points[1]:.4f}")
        print(f"transition_255_{label}_lsb = {points[255]:.4f}")

    charge_seconds = seconds["charge_cpu_s"]
    for edge in EDGES:
        print(f"charge_{model_blocks.edge_label(edge)}_cpu_s = {charge_seconds[edge]:.0f}")
    print(f"comparator_cpu_s = {seconds['comparator_cpu_s']:.0f}")
    print(f"model_cpu_s = {model_seconds:.0f}")
    print(f"cpu_s = {sum(charge_seconds.values()) + seconds['comparator_cpu_s'] + model_seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
