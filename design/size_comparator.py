# ==============================================================================
# size_comparator.py : comparator sizes from gm/ID
# ==============================================================================
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gmid  # noqa: E402

CORNER = "typical"

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------
I_BIAS = 1e-6
I_SIDE = 7.5e-6          # each preamplifier input device
CROSS_RATIO = 0.85       # cross-coupled load current over diode load current
INPUT_CAP = 1e-12        # each auto-zero capacitor
LATCH_SIGMA = 2.8e-3     # latch offset before division by the preamplifier gain
PELGROM_AVT = 3.9e-3     # V um, kit threshold matching

MIRROR_L, MIRROR_GMID = 1.0, 18.0   # tail keeps saturation near 0.1 V at slow_cold
PAIR_L, PAIR_GMID = 0.5, 15.0
LOAD_L, LOAD_GMID = 0.5, 15.0
SWITCH_AZ_L, SWITCH_AZ_W = 0.5, 0.15
LATCH_INPUT_L = 0.5

SWITCH_L = 0.13
LOGIC_N, LOGIC_P = 0.3, 0.6
MIM_AREA = 1.5e-15       # F/um2, kit typical
MIM_FRINGE = 40e-18      # F/um


def mim_side(capacitance):
    """Side in um of a square cap_cmim of the given capacitance."""
    b = 4 * MIM_FRINGE / MIM_AREA
    return math.ceil((-b + math.sqrt(b * b + 4 * capacitance / MIM_AREA)) / 2 * 10) / 10


def design():
    width = lambda kind, length, gm_id, current: gmid.width_um(kind, length, gm_id, current, CORNER)

    # The tail is built from fingers of the diode width, as a plain width
    # ratio does not copy narrow devices faithfully.
    unit = width("nmos", MIRROR_L, MIRROR_GMID, I_BIAS)
    tail_fingers = round(2 * I_SIDE / I_BIAS)
    i_diode = I_SIDE / (1 + CROSS_RATIO)
    i_cross = I_SIDE - i_diode
    diode_width = width("pmos", LOAD_L, LOAD_GMID, i_diode)
    latch_input = math.ceil((PELGROM_AVT / LATCH_SIGMA) ** 2 / LATCH_INPUT_L * 10) / 10

    sizes = {
        "XMB1":  {"w": unit, "l": MIRROR_L},
        "XMB2":  {"w": round(unit * tail_fingers, 2), "l": MIRROR_L},
        "XMB3":  {"w": 4.0, "l": SWITCH_L},
        "XM1":   {"w": width("nmos", PAIR_L, PAIR_GMID, I_SIDE), "l": PAIR_L},
        "XM3":   {"w": diode_width, "l": LOAD_L},
        "XM5":   {"w": round(diode_width * CROSS_RATIO, 2), "l": LOAD_L},
        "XM7":   {"w": SWITCH_AZ_W, "l": SWITCH_AZ_L},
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
    }
    pairs = {"XM2": "XM1", "XM4": "XM3", "XM6": "XM5", "XM9": "XM7",
             "XML4": "XML3", "XML6": "XML5", "XML8": "XML7", "XML10": "XML9", "XML11": "XML9", "XML12": "XML9",
             "XMS3": "XMS1", "XMS4": "XMS2", "XMS5": "XMS1", "XMS6": "XMS1", "XMS7": "XMS2", "XMS8": "XMS2",
             "XMS9": "XMS1", "XMS10": "XMS2", "XMS11": "XMS1", "XMS12": "XMS2", "XMI3": "XMI1", "XMI4": "XMI2",
             "XMO2": "XMO1", "XMO4": "XMO3"}
    for name, twin in pairs.items():
        sizes[name] = dict(sizes[twin])

    gm_pair = PAIR_GMID * I_SIDE
    load = LOAD_GMID * i_diode * (1 - CROSS_RATIO)
    load += gm_pair / gmid.lookup("nmos", PAIR_L, PAIR_GMID, "gm_gds", CORNER)
    load += LOAD_GMID * I_SIDE / gmid.lookup("pmos", LOAD_L, LOAD_GMID, "gm_gds", CORNER)
    figures = {
        "tail fingers": tail_fingers,
        "diode load uA": i_diode * 1e6,
        "cross load uA": i_cross * 1e6,
        "preamp gain": gm_pair / load,
        "input cap side um": mim_side(INPUT_CAP),
        "latch input W um": latch_input,
    }
    return sizes, figures


def sizes():
    return design()[0]


def main():
    table, figures = design()
    print(f"{'device':8} {'W (um)':>8} {'L (um)':>8}")
    for name in sorted(table, key=lambda key: (key[:-1].rstrip("0123456789"), int("".join(c for c in key if c.isdigit())))):
        print(f"{name:8} {table[name]['w']:8.2f} {table[name]['l']:8.2f}")
    for name, value in figures.items():
        print(f"{name:20} {value:8.2f}")


if __name__ == "__main__":
    main()
