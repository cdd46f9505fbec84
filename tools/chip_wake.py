#!/usr/bin/env python3
# ==============================================================================
# chip_wake.py : chip wake-up from three starting states
# ==============================================================================
"""python3 tools/chip_wake.py [FOLDER] [--state NAME ...]

Runs benches/chip_wake.sp once from each starting state of the logic, in
FOLDER/STATE ($SIGNOFF_DIR under signoff), or from the one state that
$SIGNOFF_STATE numbers (0 op, 1 low, 2 high) where signoff sets it, and prints for each the clock edges
from PD release to BUSY, the worst departure of a control from its reset level
before the release synchroniser lets go, and the dip of the switched rail at
the clock edges of Wake. Exits non-zero when a run or a reading fails.
"""
import argparse
import os
import pathlib
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import chip_run  # noqa: E402

ROOT = chip_run.ROOT
LOGIC = ROOT / "build/synth/pwdc_logic.sp"

# storage nodes of the kit cells, as (stored value, complement)
STORAGE = {
    "sg13g2_dfrbpq_1": [("net4", "net6"), ("net5", "net2")],
    "sg13g2_lgcp_1":   [("int_GATE", "net1")],
}

# reset level of each control, as a share of the switched rail
CONTROLS = {
    "v(xip.logic_window)": 0, "v(xip.logic_deint)": 0, "v(xip.logic_strobe)": 0, "v(xip.logic_phi_a)": 1,
    "v(xip.logic_phi_b)": 0, "v(xip.logic_reset)": 1, "v(xip.logic_az)": 1,
}
PINS = ["v(busy)", "v(valid)", "v(overflow)", "v(waiting)", *(f"v(code{bit})" for bit in range(8))]

# name: (stored level, switched rail, PD release), levels as shares of VDD
STATES = {
    "op":   (None, None, "300n"),
    "low":  (0.0, 0.0, "300n"),
    "high": (1.0, 0.5, "270n"),
}
WORDS = {"op": "from the operating point", "low": "from every node low", "high": "from every node high at half VDD"}


def storage_ics(netlist, level, rail, vdd):
    """.ic cards that set every latch of the switched logic to level (0 or 1), the always-on stages to
    their cleared state, and the switched rail to rail x VDD."""
    supplies, cards, module = {}, [], None
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            module = words[1]
        elif words[0].lower() == ".ends":
            module = None
        elif module == "pwdc_logic" and words[0].lower().startswith("x"):
            supplies[words[-1]] = words[-3]
    cells = []
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            module = words[1]
        elif words and module and module != "pwdc_logic" and words[-1] in STORAGE:
            cells.append((module, words[0], words[-1]))
    if not cells or not supplies:
        raise ValueError("no flip-flops or no pwdc_logic wrapper in the logic netlist")
    for module, instance, kind in cells:
        if module not in supplies:
            raise ValueError(f"module {module} is not in pwdc_logic")
        # PD holds the always-on stages cleared on their own supply, so only
        # the switched logic starts from the given state.
        switched = supplies[module].upper() == "VDDD_SW"
        high, stored_level = (vdd * rail, level) if switched else (vdd, 0.0)
        for stored, complement in STORAGE[kind]:
            path = f"xip.xlogic.x{module}.{instance}".lower()
            cards.append(f".ic v({path}.{stored.lower()})={high * stored_level:g} v({path}.{complement.lower()})={high * (1 - stored_level):g}")
    cards.append(f".ic v(xip.vddd_sw)={vdd * rail:g}")
    return cards


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines:
        raise ValueError(f"{path} is empty")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise ValueError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            for name, word in zip(names, words):
                columns[name].append(float(word))
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
    if len(columns[names[0]]) < 2:
        raise ValueError(f"{path} holds no waveform")
    return columns


def crossing(times, values, level, after, rising=True):
    """The first time after `after` at which values cross level in the given sense, or None."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        low, high = values[index - 1], values[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            time = times[index - 1] + (times[index] - times[index - 1]) * (level - low) / (high - low)
            if time > after:
                return time
    return None


def analyse(columns, vdd):
    """Clock edges from PD release to BUSY, worst reset-level error (V) and rail dip in Wake (V)."""
    times = columns["time"]
    missing = [name for name in ["v(clk)", "v(pd)", "v(busy)", "v(xip.vddd_sw)", "v(xip.xlogic.run)", *CONTROLS, *PINS]
               if name not in columns]
    if missing:
        raise ValueError(f"no column {missing[0]}")
    release = crossing(times, columns["v(pd)"], vdd / 2, 0, rising=False)
    if release is None:
        raise ValueError("PD never falls")
    busy = crossing(times, columns["v(busy)"], vdd / 2, release)
    if busy is None:
        raise ValueError("BUSY never rises after PD release")
    edges, start = 0, release
    while (edge := crossing(times, columns["v(clk)"], vdd / 2, start)) is not None and edge <= busy:
        edges, start = edges + 1, edge
    run = crossing(times, columns["v(xip.xlogic.run)"], vdd / 2, release)
    rail_up = crossing(times, columns["v(xip.vddd_sw)"], 0.9 * vdd, release)
    if run is None or rail_up is None or rail_up >= run:
        raise ValueError("the switched rail is not up before the synchroniser lets go")
    error = 0.0
    for index, time in enumerate(times):
        if time >= run:
            break
        for name in PINS:
            error = max(error, abs(columns[name][index]))
        if time >= rail_up:
            rail = columns["v(xip.vddd_sw)"][index]
            for name, level in CONTROLS.items():
                error = max(error, abs(columns[name][index] - level * rail))
    wake = [value for time, value in zip(times, columns["v(xip.vddd_sw)"]) if run + 0.2e-6 <= time <= busy - 0.1e-6]
    if not wake:
        raise ValueError("no clock edges in Wake")
    return edges, error, max(wake) - min(wake)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "build/chip_wake"))
    number = os.environ.get("SIGNOFF_STATE")
    parser.add_argument("--state", nargs="*", default=list(STATES), choices=list(STATES))
    arguments = parser.parse_args(argv)

    # The deck header carries the state as a .param, so signoff numbers it.
    if number is not None:
        names = {f"{index}": name for index, name in enumerate(STATES)}
        names.update({f"{index}.0": name for index, name in enumerate(STATES)})
        if number.strip() not in names:
            print(f"Error: no starting state {number}")
            return 1
        arguments.state = [names[number.strip()]]
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    folder = pathlib.Path(arguments.folder).resolve()
    failed = False
    for state in arguments.state:
        level, rail, release = STATES[state]
        try:
            cards = [] if level is None else storage_ics(LOGIC.read_text(), level, rail, vdd)
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            chip_run.run(ROOT / "benches/chip_wake.sp", folder / state, [f"pd_release={release}"], cards=cards)
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            edges, error, dip = analyse(read_table(folder / state / "wake.txt"), vdd)
        except (OSError, RuntimeError, ValueError) as error:
            print(f"Error: {state}: {error}")
            failed = True
            continue
        print(f"edges_to_busy = {edges} {WORDS[state]}")
        print(f"reset_hold_error_v = {error:.4f} {WORDS[state]}")
        print(f"rail_dip_mv = {dip * 1e3:.1f} {WORDS[state]}")
        print(f"cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.0f} {WORDS[state]}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
