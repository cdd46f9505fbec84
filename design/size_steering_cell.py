# ==============================================================================
# size_steering_cell.py : integration current sink and dump clamp sizes
# ==============================================================================
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gmid  # noqa: E402
from passives import print_sizes, rhigh_length  # noqa: E402

CORNER = "typical"

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------
# Copies are made from fingers of one width: the reference has 9, the sink 4
# (0.444 uA), the PMOS bias leg 2 and the clamp sink 10. The follower carries
# four copies of the PMOS leg, its replica one.
I_BIAS = 1e-6
FINGERS = {"reference": 9, "sink": 4, "pmos_bias": 2, "clamp_sink": 10}
FOLLOWER_COPIES = 4
I_DUMP = I_BIAS * FINGERS["sink"] / FINGERS["reference"]
I_REPLICA = I_BIAS * FINGERS["pmos_bias"] / FINGERS["reference"]
I_FOLLOWER = FOLLOWER_COPIES * I_REPLICA     # 1/gm of the follower sets DUMP's dip when the load steps
I_SHUNT_MAX = I_BIAS * FINGERS["clamp_sink"] / FINGERS["reference"] - I_FOLLOWER + I_DUMP
HEAD_DROP = 0.16

MIRROR_L, MIRROR_GMID = 2.0, 22.0
CASCODE_L, CASCODE_GMID = 1.0, 22.0
PMOS_L, PMOS_GMID = 2.0, 18.0         # weak inversion, saturated at 0.15 V at fast_hot
FOLLOWER_L, FOLLOWER_GMID = 1.0, 28.0   # low VGS leaves the replica source 0.15 V of headroom
SHUNT_L, SHUNT_GMID = 0.5, 26.0         # low VSG keeps the follower's drain 0.1 V above DUMP at slow_cold

SWITCH_L = 0.13


def sizes():
    width = lambda kind, length, gm_id, current: gmid.width_um(kind, length, gm_id, current, CORNER)
    unit = I_BIAS / FINGERS["reference"]
    finger = width("nmos", MIRROR_L, MIRROR_GMID, unit)
    cascode_finger = width("nmos", CASCODE_L, CASCODE_GMID, unit)
    bottom = lambda count: {"w": round(finger * count, 2), "l": MIRROR_L, "ng": count}
    cascode = lambda count: {"w": round(cascode_finger * count, 2), "l": CASCODE_L, "ng": count}
    pmos = {"w": width("pmos", PMOS_L, PMOS_GMID, I_REPLICA), "l": PMOS_L}
    follower = {"w": width("nmos", FOLLOWER_L, FOLLOWER_GMID, I_REPLICA), "l": FOLLOWER_L}
    copies = lambda size: {"w": round(size["w"] * FOLLOWER_COPIES, 2), "l": size["l"], "ng": FOLLOWER_COPIES}
    switch = lambda w: {"w": w, "l": SWITCH_L}
    return {
        "XM1":  bottom(FINGERS["reference"]),
        "XM2":  cascode(FINGERS["reference"]),
        "XM3":  bottom(FINGERS["sink"]),
        "XM4":  switch(1.0),
        "XM5":  cascode(FINGERS["sink"]),
        "XM6":  bottom(FINGERS["pmos_bias"]),
        "XM7":  switch(0.5),
        "XM8":  cascode(FINGERS["pmos_bias"]),
        "XM9":  dict(pmos),
        "XM10": copies(pmos),
        "XM11": switch(0.5),
        "XM12": dict(pmos),
        "XM13": switch(0.5),
        "XM14": copies(follower),
        "XM15": dict(follower),
        "XM16": {"w": width("pmos", SHUNT_L, SHUNT_GMID, I_SHUNT_MAX), "l": SHUNT_L},
        "XM17": switch(1.0),
        "XM18": bottom(FINGERS["clamp_sink"]),
        "XM19": switch(0.5),
        "XM20": cascode(FINGERS["clamp_sink"]),
        "XM21": switch(0.3),
        "XM22": switch(0.3),
        "XM30": switch(0.6),
        "XM31": switch(0.3),
    }


def main():
    print_sizes(sizes())
    print(f"XR1      rhigh l {rhigh_length(HEAD_DROP / I_BIAS)} um")
    print(f"dump current {I_DUMP * 1e9:.0f} nA, follower {I_FOLLOWER * 1e9:.0f} nA, replica {I_REPLICA * 1e9:.0f} nA, shunt up to {I_SHUNT_MAX * 1e9:.0f} nA")


if __name__ == "__main__":
    main()
