# ==============================================================================
# size_vcm_buffer.py : VCM buffer sizes from gm/ID
# ==============================================================================
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gmid  # noqa: E402
from passives import mim_side, print_sizes, rhigh_length  # noqa: E402

CORNER = "typical"

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------
I_BIAS = 1e-6
I_TAIL = 1e-6
I_FOLLOWER = 3e-6          # sink under the follower, loads add to it
I_DIVIDER = 0.75e-6
HEAD_DROP = 0.16           # V across the head resistor
UNITY_GAIN_HZ = 6e6        # pair gm over XC1; the follower brings the loop crossing to about 5 MHz
MIRROR_FINGERS = 2         # reference fingers; tail 2, follower sink 6

MIRROR_L, MIRROR_GMID = 2.0, 20.0
CASCODE_L, CASCODE_GMID = 1.0, 22.0
PAIR_L, PAIR_GMID = 1.0, 28.0       # weak inversion keeps the tail above 0.15 V at slow_cold
PAIR_TOP_L = 0.5                    # self-cascode top device
SELF_CASCODE_RATIO = 4              # top W/L over bottom W/L
LOAD_L, LOAD_GMID = 2.0, 15.0
FOLLOWER_L, FOLLOWER_GMID = 1.0, 24.0  # low VGS so the gate stays 0.15 V under VDDA at slow_cold

SWITCH_L = 0.13
SUBTHRESHOLD_N = 1.3
THERMAL_VOLTAGE = 0.0259


def sizes():
    width = lambda kind, length, gm_id, current: gmid.width_um(kind, length, gm_id, current, CORNER)
    finger = width("nmos", MIRROR_L, MIRROR_GMID, I_BIAS / MIRROR_FINGERS)
    cascode_finger = width("nmos", CASCODE_L, CASCODE_GMID, I_BIAS / MIRROR_FINGERS)
    pair = width("nmos", PAIR_L, PAIR_GMID, I_TAIL / 2)
    load = width("pmos", LOAD_L, LOAD_GMID, I_TAIL / 2)
    switch = lambda w: {"w": w, "l": SWITCH_L}
    return {
        "XM1":  {"w": round(finger * MIRROR_FINGERS, 2), "l": MIRROR_L, "ng": MIRROR_FINGERS},
        "XM2":  {"w": round(cascode_finger * MIRROR_FINGERS, 2), "l": CASCODE_L, "ng": MIRROR_FINGERS},
        "XM3":  {"w": pair, "l": PAIR_L},
        "XM4":  {"w": pair, "l": PAIR_L},
        "XM5":  {"w": round(pair * SELF_CASCODE_RATIO * PAIR_TOP_L / PAIR_L, 2), "l": PAIR_TOP_L},
        "XM6":  {"w": round(pair * SELF_CASCODE_RATIO * PAIR_TOP_L / PAIR_L, 2), "l": PAIR_TOP_L},
        "XM7":  {"w": load, "l": LOAD_L},
        "XM8":  {"w": load, "l": LOAD_L},
        "XM9":  switch(1.0),
        "XM10": {"w": round(finger * 2, 2), "l": MIRROR_L, "ng": 2},
        "XM11": switch(1.0),
        "XM12": {"w": width("nmos", FOLLOWER_L, FOLLOWER_GMID, I_FOLLOWER), "l": FOLLOWER_L},
        "XM13": switch(1.0),
        "XM14": {"w": round(cascode_finger * 6, 2), "l": CASCODE_L, "ng": 6},
        "XM15": switch(1.0),
        "XM16": {"w": round(finger * 6, 2), "l": MIRROR_L, "ng": 6},
        "XM17": switch(1.0),
        "XM18": switch(1.0),
        "XM19": switch(0.3),
        "XM20": switch(0.5),
        "XM30": switch(0.6),
        "XM31": switch(0.3),
    }


def passives():
    gm_pair = I_TAIL / 2 / (SUBTHRESHOLD_N * THERMAL_VOLTAGE)
    compensation = gm_pair / (2 * math.pi * UNITY_GAIN_HZ)
    return {
        "XR1": rhigh_length(HEAD_DROP / I_BIAS),
        "XR2..XR5": rhigh_length(1.2 / I_DIVIDER / 4),
        "XC1": mim_side(compensation),
    }


def main():
    print_sizes(sizes(), passives())


if __name__ == "__main__":
    main()
