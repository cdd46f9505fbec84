#!/usr/bin/env python3
# ==============================================================================
# reset_test.py : unknown outputs of the control after reset, in Icarus
# ==============================================================================
"""python3 tools/reset_test.py [FOLDER]

Runs tests/logic/reset_bench.sv on the RTL and on the synthesised netlist, in
FOLDER ($SIGNOFF_DIR under signoff), from unknown registers and from seeded
random states, with reset by RST_N and by PD, and prints the sum of output
bits seen unknown after reset as `unknown_outputs`. Exits non-zero when a
build or a run fails, or a run prints no count.
"""
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from logic_bench import GATES, KIT_MODELS, ROOT, RTL, STANDIN, compile_bench, simulate  # noqa: E402

SEEDS = range(7)
NETLISTS = {"pwdc_always_on": "dut.u_always_on", "pwdc_sequencer": "dut.u_sequencer"}
INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\(", re.M)
FLOP = re.compile(r"sg13g2_dfrbpq?_\d+$")
LATCH = re.compile(r"sg13g2_lgcp_\d+$")
SEQUENTIAL = re.compile(r"sg13g2_(df|dl|sdf|lgcp)\w*$")
COUNT = re.compile(r"^unknown_outputs = (\d+)$", re.M)


# ------------------------------------------------------------------------------
# Seeding of the netlist
# ------------------------------------------------------------------------------
def storage_cells(text, prefix):
    """(kind, path) of every flip-flop and clock-gate latch in one netlist."""
    cells = []
    for cell, name in INSTANCE.findall(text):
        path = f"{prefix}.{name}"
        if FLOP.match(cell):
            cells.append(("flop", path))
        elif LATCH.match(cell):
            cells.append(("latch", path))
        elif SEQUENTIAL.match(cell):
            raise ValueError(f"no seeding for {cell} {name}")
    return cells


def seed_task(cells):
    """A task that loads a seeded random bit into each storage cell through its own nets.

    A flip-flop gets its reset held off, its data forced and one edge on its
    internal clock; a latch is opened on its data and closed again.
    """
    width = max(len(cells), 1)
    lines = [f"logic [{width - 1}:0] seed_bits;", "", "task seed_state(input int seed);", "  int draw;",
             "  draw = seed;", "  void'($random(draw));"]
    for low in range(0, width, 32):
        lines.append(f"  seed_bits[{min(low + 31, width - 1)}:{low}] = $random(draw);")
    for index, (kind, path) in enumerate(cells):
        if kind == "flop":
            lines += [f"  force {path}.int_fwire_r = 1'b0;", f"  force {path}.delayed_D = seed_bits[{index}];",
                      f"  force {path}.delayed_CLK = 1'b0;"]
        else:
            lines += [f"  force {path}.int_fwire_clk = 1'b1;", f"  force {path}.delayed_GATE = seed_bits[{index}];"]
    lines.append("  #0.001;")
    for kind, path in cells:
        lines.append(f"  force {path}.delayed_CLK = 1'b1;" if kind == "flop" else f"  force {path}.int_fwire_clk = 1'b0;")
    lines.append("  #0.001;")
    for kind, path in cells:
        nets = ("delayed_CLK", "delayed_D", "int_fwire_r") if kind == "flop" else ("delayed_GATE", "int_fwire_clk")
        lines += [f"  release {path}.{net};" for net in nets]
    lines.append("endtask")
    return "\n".join(lines) + "\n"


def write_gate_seeding(folder):
    cells = []
    for module, prefix in NETLISTS.items():
        path = ROOT / f"build/synth/{module}.v"
        if not path.exists():
            raise RuntimeError(f"missing {path} (make synth)")
        cells += storage_cells(path.read_text(), prefix)
    if not any(kind == "flop" for kind, _ in cells):
        raise ValueError("the netlists hold no flip-flop")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "seed_state.svh").write_text(seed_task(cells))
    return len(cells)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def unknown_count(text):
    """The count printed by one run; a missing or repeated one raises ValueError."""
    found = COUNT.findall(text)
    if len(found) != 1:
        raise ValueError(f"a run printed {len(found)} unknown_outputs counts, not one")
    return int(found[0])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = pathlib.Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "build/reset_test")).resolve()
    bench = [ROOT / "tests/logic/reset_bench.sv", *STANDIN]
    total = 0
    try:
        cells = write_gate_seeding(folder / "gates")
        builds = {
            "rtl": compile_bench(folder / "rtl", "reset_bench", "reset_bench", bench + RTL + KIT_MODELS,
                                 include=ROOT / "tests/logic"),
            "gates": compile_bench(folder / "gates", "reset_bench", "reset_bench", bench + GATES + KIT_MODELS,
                                   include=folder / "gates"),
        }
        for name, program in builds.items():
            for seed in SEEDS:
                for power_down in (0, 1):
                    log = program.parent / f"seed_{seed}_{'pd' if power_down else 'rst_n'}.log"
                    count = unknown_count(simulate(program, log, [f"+seed={seed}", f"+power_down={power_down}"]))
                    start = "unknown registers" if seed == 0 else f"seed {seed}"
                    print(f"{name}, {start}, reset by {'PD' if power_down else 'RST_N'}: {count} unknown output bits")
                    total += count
    except (RuntimeError, ValueError) as error:
        print(f"Error: {error}")
        return 1
    print(f"netlist storage cells seeded: {cells}")
    print(f"unknown_outputs = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
