# ==============================================================================
# size_integrator_amp.py : integrator amplifier sizes from gm/ID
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
I_PAIR = 2e-6            # each input device
I_CASCODE_BIAS = 1e-6    # cascode gate diode, returned into the tail node
I_OUTPUT = 12e-6
UNITY_GAIN_HZ = 4e6
CASCODE_HEADROOM = 0.20  # drain-source voltage left to each input device

MIRROR_L, MIRROR_GMID = 2.0, 18.0     # high gm/ID so the tail and sink saturate near 0.12 V
PAIR_L, PAIR_GMID = 2.0, 20.0
CASCODE_L = 1.0
LOAD_L, LOAD_GMID = 1.0, 15.0
DIODE_L = 4.0
PBIAS_L, PBIAS_GMID = 2.0, 10.0

SWITCH_L = 0.13
MIM_AREA = 1.5e-15       # F/um2, kit typical
MIM_FRINGE = 40e-18      # F/um
RPPD_SHEET = 260.0       # ohm/sq, kit typical


def mim_side(capacitance):
    """Side in um of a square cap_cmim of the given capacitance."""
    b = 4 * MIM_FRINGE / MIM_AREA
    return math.ceil((-b + math.sqrt(b * b + 4 * capacitance / MIM_AREA)) / 2 * 100) / 100


def cascode_diode_gmid():
    """gm/ID at which the diode's VGS exceeds the cascode's by CASCODE_HEADROOM."""
    target = gmid.lookup("nmos", CASCODE_L, PAIR_GMID, "vgs", CORNER) + CASCODE_HEADROOM
    low, high = 5.0, PAIR_GMID
    for _ in range(40):
        middle = (low + high) / 2
        if gmid.lookup("nmos", DIODE_L, middle, "vgs", CORNER) > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def design():
    width = lambda kind, length, gm_id, current: gmid.width_um(kind, length, gm_id, current, CORNER)
    i_tail = 2 * I_PAIR + I_CASCODE_BIAS
    diode_gmid = cascode_diode_gmid()

    # Mirror copies are built from fingers of the reference width because
    # narrow devices shift threshold and a plain width ratio copies up to 1.9 times.
    unit = width("nmos", MIRROR_L, MIRROR_GMID, I_BIAS)
    load_width = width("pmos", LOAD_L, LOAD_GMID, I_PAIR)
    fingers = {"XM5": round(i_tail / I_BIAS), "XM7": round(I_OUTPUT / I_BIAS), "XM6": round(I_OUTPUT / I_PAIR)}
    sizes = {
        "XM0":  {"w": unit, "l": MIRROR_L},
        "XM1":  {"w": width("nmos", PAIR_L, PAIR_GMID, I_PAIR), "l": PAIR_L},
        "XM3":  {"w": load_width, "l": LOAD_L},
        "XM5":  {"w": round(unit * fingers["XM5"], 2), "l": MIRROR_L},
        "XM6":  {"w": round(load_width * fingers["XM6"], 2), "l": LOAD_L},
        "XM7":  {"w": round(unit * fingers["XM7"], 2), "l": MIRROR_L},
        "XM8":  {"w": width("nmos", CASCODE_L, PAIR_GMID, I_PAIR), "l": CASCODE_L},
        "XM10": {"w": max(0.15, width("nmos", DIODE_L, diode_gmid, I_CASCODE_BIAS)), "l": DIODE_L},
        "XM11": {"w": unit, "l": MIRROR_L},
        "XM12": {"w": width("pmos", PBIAS_L, PBIAS_GMID, I_CASCODE_BIAS), "l": PBIAS_L},
        "XM14": {"w": 1.0, "l": SWITCH_L},
        "XM15": {"w": 10.0, "l": SWITCH_L},
        "XM16": {"w": 0.5, "l": SWITCH_L},
        "XM17": {"w": 0.5, "l": SWITCH_L},
        "XM18": {"w": 0.5, "l": SWITCH_L},
        "XM19": {"w": 0.5, "l": SWITCH_L},
        "XM20": {"w": 0.5, "l": SWITCH_L},
        "XM21": {"w": 0.5, "l": SWITCH_L},
        "XM22": {"w": 0.5, "l": SWITCH_L},
        "XM23": {"w": 2.0, "l": SWITCH_L},
        "XM24": {"w": 5.0, "l": SWITCH_L},
    }
    sizes["XM2"] = dict(sizes["XM1"])
    sizes["XM4"] = dict(sizes["XM3"])
    sizes["XM9"] = dict(sizes["XM8"])
    sizes["XM13"] = dict(sizes["XM12"])

    gm_pair = PAIR_GMID * I_PAIR
    gm_output = LOAD_GMID * I_OUTPUT
    miller = gm_pair / (2 * math.pi * UNITY_GAIN_HZ)
    load = 2.2e-12
    nulling = (1 + load / miller) / gm_output
    passive = {
        "XC1": {"side": mim_side(miller), "c": miller},
        "XR1": {"w": 0.5, "l": round(nulling / RPPD_SHEET * 0.5, 1), "r": nulling},
    }
    currents = {"tail": i_tail, "output": I_OUTPUT, "cascode bias": I_CASCODE_BIAS, "pbias": I_CASCODE_BIAS}
    return sizes, passive, currents, diode_gmid, fingers


def sizes():
    return design()[0]


def main():
    table, passive, currents, diode_gmid, fingers = design()
    print(f"{'device':8} {'W (um)':>8} {'L (um)':>8} {'ng':>4}")
    for name in sorted(table, key=lambda key: int(key[2:])):
        print(f"{name:8} {table[name]['w']:8.2f} {table[name]['l']:8.2f} {fingers.get(name, 1):4}")
    print(f"XC1      side {passive['XC1']['side']:.2f} um for {passive['XC1']['c'] * 1e12:.2f} pF")
    print(f"XR1      w 0.5 l {passive['XR1']['l']:.1f} um for {passive['XR1']['r'] / 1e3:.1f} kohm")
    print(f"cascode diode at gm/ID {diode_gmid:.1f}")
    for name, value in currents.items():
        print(f"{name:14} {value * 1e6:6.2f} uA")


if __name__ == "__main__":
    main()
