# ==============================================================================
# size_comparator.py : comparator sizes from gm/ID and leakage targets
# ==============================================================================
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gmid  # noqa: E402
import passives  # noqa: E402

CORNER = "typical"

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------
I_BIAS = 1e-6
I_TAIL1 = 15e-6          # first stage, sets the input noise
I_TAIL2 = 5e-6           # second stage, its noise is divided by the first gain
LOAD_DROP = 0.3          # V across each load resistor at balance
INPUT_DENSITY = 3.75     # uA/um at L 0.13u, the lowest VGS that keeps gate leakage small
INPUT_L = 0.13
LATCH_SIGMA = 2.8e-3     # latch offset before division by both stage gains
PELGROM_AVT = 3.9e-3     # V um, kit threshold matching
LATCH_INPUT_L = 1.0

# Held-node capacitors. Gate leakage at fast_hot droops each held node, and
# the later stages' droop is divided by the gain in front of them.
C_INPUT = 3e-12
C_SECOND = 2e-12
C_LATCH = 2e-12
C_BAND = 14e-15          # second-stage output, bounds the noise bandwidth

# Held-gate level: a copy of the input device over a resistor. The level needs
# 1.4 uA, and the string runs at ten times that to recharge the held nodes
# within Wake.
VB_SCALE = 10
VB_TOP = 400e3 / VB_SCALE
VB_BOTTOM = 180e3 / VB_SCALE
VB_COPY_W, VB_COPY_L = 1.0 * VB_SCALE, 0.25
VB_SWITCH_W = 0.5 * VB_SCALE

# Auto-zero switches, NMOS alone. Near VB at slow_cold they barely conduct
# (0.15u x 0.5u read 860 kohm), but each micron of width adds about 2.7 pA of
# drain-edge tunnelling between a lifted and a level held gate at fast_hot.
# The later stages divide that droop by the gain in front of them, so their
# switches are wider. Longer devices have the lower threshold in this kit.
SWITCH_AZ_L = 1.0
SWITCH_AZ_W = 0.3        # first stage
SWITCH_SECOND_W = 0.6    # divided by the first gain
SWITCH_LATCH_W = 1.0     # divided by both gains

MIRROR_L, MIRROR_GMID = 1.0, 18.0
SWITCH_L = 0.13
LOGIC_N, LOGIC_P = 0.3, 0.6


def design():
    unit = gmid.width_um("nmos", MIRROR_L, MIRROR_GMID, I_BIAS, CORNER)
    input1 = round(I_TAIL1 / 2 * 1e6 / INPUT_DENSITY, 2)
    input2 = round(I_TAIL2 / 2 * 1e6 / INPUT_DENSITY, 2)
    load1 = LOAD_DROP / (I_TAIL1 / 2)
    load2 = LOAD_DROP / (I_TAIL2 / 2)
    latch_input = math.ceil((PELGROM_AVT / LATCH_SIGMA) ** 2 / LATCH_INPUT_L * 10) / 10
    side = passives.mim_side
    length = passives.rhigh_length

    sizes = {
        "XMB1":  {"w": unit, "l": MIRROR_L},
        "XMB2":  {"w": round(unit * I_TAIL1 / I_BIAS, 2), "l": MIRROR_L},
        "XMB4":  {"w": round(unit * I_TAIL2 / I_BIAS, 2), "l": MIRROR_L},
        "XMB6":  {"w": VB_COPY_W, "l": VB_COPY_L},
        "XR1":   {"l": length(VB_TOP)},
        "XR2":   {"l": length(VB_BOTTOM)},
        "XMB5":  {"w": VB_SWITCH_W, "l": SWITCH_L},
        "XM1":   {"w": input1, "l": INPUT_L},
        "XR6":   {"l": length(load1)},
        "XM7":   {"w": SWITCH_AZ_W, "l": SWITCH_AZ_L},
        "XM17":  {"w": SWITCH_SECOND_W, "l": SWITCH_AZ_L},
        "XM21":  {"w": SWITCH_LATCH_W, "l": SWITCH_AZ_L},
        "XM11":  {"w": input2, "l": INPUT_L},
        "XR8":   {"l": length(load2)},
        "XC1":   {"w": side(C_INPUT), "l": side(C_INPUT)},
        "XC3":   {"w": side(C_SECOND), "l": side(C_SECOND)},
        "XC5":   {"w": side(C_LATCH), "l": side(C_LATCH)},
        "XC7":   {"w": side(C_BAND), "l": side(C_BAND)},
        "XML1":  {"w": 0.5, "l": SWITCH_L},
        "XML2":  {"w": 1.0, "l": SWITCH_L},
        "XML3":  {"w": latch_input, "l": LATCH_INPUT_L},
        "XML5":  {"w": 1.0, "l": SWITCH_L},
        "XML7":  {"w": 1.0, "l": SWITCH_L},
        "XML9":  {"w": 0.5, "l": SWITCH_L},
        "XMS1":  {"w": LOGIC_P, "l": SWITCH_L},
        "XMS2":  {"w": LOGIC_N, "l": SWITCH_L},
        "XMO1":  {"w": LOGIC_P, "l": SWITCH_L},
        "XMO3":  {"w": LOGIC_N, "l": SWITCH_L},
        "XMP1":  {"w": LOGIC_P, "l": SWITCH_L},
        "XMI1":  {"w": LOGIC_P, "l": SWITCH_L},
        "XMI2":  {"w": LOGIC_N, "l": SWITCH_L},
        "XMP2":  {"w": LOGIC_N, "l": SWITCH_L},
        "XMZ1":  {"w": LOGIC_P, "l": SWITCH_L},
        "XMZ3":  {"w": LOGIC_N, "l": SWITCH_L},
    }
    pairs = {"XM2": "XM1", "XR7": "XR6", "XM9": "XM7", "XM12": "XM11", "XR9": "XR8",
             "XM19": "XM17", "XM23": "XM21",
             "XC2": "XC1", "XC4": "XC3", "XC6": "XC5", "XC8": "XC7",
             "XML4": "XML3", "XML6": "XML5", "XML8": "XML7", "XML10": "XML9", "XML11": "XML9", "XML12": "XML9",
             "XMS3": "XMS1", "XMS4": "XMS2", "XMS5": "XMS1", "XMS6": "XMS1", "XMS7": "XMS2", "XMS8": "XMS2",
             "XMS9": "XMS1", "XMS10": "XMS2", "XMS11": "XMS1", "XMS12": "XMS2", "XMI3": "XMI1", "XMI4": "XMI2",
             "XMO2": "XMO1", "XMO4": "XMO3",
             "XMZ2": "XMZ1", "XMZ4": "XMZ3", "XMZ5": "XMZ1", "XMZ6": "XMZ3"}
    for name, twin in pairs.items():
        sizes[name] = dict(sizes[twin])

    figures = {
        "tail fingers 1": round(I_TAIL1 / I_BIAS),
        "tail fingers 2": round(I_TAIL2 / I_BIAS),
        "load 1 kohm": load1 / 1e3,
        "load 2 kohm": load2 / 1e3,
        "latch input W um": latch_input,
    }
    return sizes, figures


def sizes():
    return design()[0]


def main():
    table, figures = design()
    print(f"{'device':8} {'W (um)':>8} {'L (um)':>8}")
    for name in sorted(table, key=lambda key: (key[:-1].rstrip("0123456789"), int("".join(c for c in key if c.isdigit())))):
        print(f"{name:8} {table[name].get('w', 0.5):8.2f} {table[name]['l']:8.2f}")
    for name, value in figures.items():
        print(f"{name:20} {value:8.2f}")


if __name__ == "__main__":
    main()
