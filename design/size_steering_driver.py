# ==============================================================================
# size_steering_driver.py : steering driver and high-level rail sizes
# ==============================================================================
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gmid  # noqa: E402
from passives import mim_side, print_sizes, rhigh_length  # noqa: E402

CORNER = "typical"

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------
# Copies are fingers of one width: the reference has 9, the replica sink 4
# (0.444 uA, the steering current) and the PMOS bias leg 2.
I_BIAS = 1e-6
FINGERS = {"reference": 9, "replica": 4, "pmos_bias": 2}
I_REPLICA = I_BIAS * FINGERS["replica"] / FINGERS["reference"]
I_PMOS = I_BIAS * FINGERS["pmos_bias"] / FINGERS["reference"]
TAIL_COPIES = 2                  # amplifier tail, 0.444 uA
OUTPUT_RATIO = 8                 # amplifier output mirrors, slew 3.6 uA into the rail capacitor
STATIC_COPIES = 2                # static rail source, carries the replica's own current
HEAD_DROP = 0.16
REFERENCE_RATIO = 0.8            # replica source held at 0.8 VCM, the ON device's VDS is 0.2 VCM
DIVIDER_SEGMENT = 400e3
RAIL_CAPACITANCE = 6e-12         # rail step per edge about 2 mV

MIRROR_L, MIRROR_GMID = 2.0, 22.0
CASCODE_L, CASCODE_GMID = 1.0, 22.0
PMOS_L, PMOS_GMID = 2.0, 18.0
PAIR_L, PAIR_GMID = 1.0, 22.0    # PMOS inputs at 0.43 V leave the tail 0.15 V at slow_cold
DIODE_L, DIODE_GMID = 1.0, 18.0
STEERING_W, STEERING_L = 1.0, 0.5  # the steering pair's device, copied exactly

SWITCH_L = 0.13
LOGIC = {"n": 0.3, "p": 0.6}
PULL_UP_W = 6.0                  # pulse device, 0.1 ns edges into 10 fF at slow_cold
ENABLE_W = {"n": 1.2, "p": 12.0}  # static series enables, twice the pulse devices
PULL_DOWN_W = 0.6                # weaker than the pull-up, so the outputs cross above mid-swing
STATIC_W = {"n": 0.5, "p": 1.0}
BUFFER = {"first": (2.5, 5.0), "second": (1.5, 3.0), "pass": (0.8, 1.6)}   # (n, p); the pass gate matches the inverter delay


# The buffer rail is cut in power-down, so the running pulse draws nothing
# from VDDA; 4 um keeps its drop under 20 mV at the buffer's edge currents.
BUFFER_SUPPLY_SWITCH = 4.0


def sizes():
    width = lambda kind, length, gm_id, current: gmid.width_um(kind, length, gm_id, current, CORNER)
    unit = I_BIAS / FINGERS["reference"]
    finger = width("nmos", MIRROR_L, MIRROR_GMID, unit)
    cascode_finger = width("nmos", CASCODE_L, CASCODE_GMID, unit)
    bottom = lambda count: {"w": round(finger * count, 2), "l": MIRROR_L, "ng": count}
    cascode = lambda count: {"w": round(cascode_finger * count, 2), "l": CASCODE_L, "ng": count}
    pmos = width("pmos", PMOS_L, PMOS_GMID, I_PMOS)
    pmos_copies = lambda count: {"w": round(pmos * count, 2), "l": PMOS_L, "ng": count}
    i_side = I_PMOS * TAIL_COPIES / 2
    pair = {"w": width("pmos", PAIR_L, PAIR_GMID, i_side), "l": PAIR_L}
    diode_n = width("nmos", DIODE_L, DIODE_GMID, i_side)
    diode_p = width("pmos", DIODE_L, DIODE_GMID, i_side)
    switch = lambda w: {"w": w, "l": SWITCH_L}
    result = {
        # bias
        "XM1":  bottom(FINGERS["reference"]),
        "XM2":  cascode(FINGERS["reference"]),
        "XM3":  bottom(FINGERS["pmos_bias"]),
        "XM4":  switch(0.5),
        "XM5":  cascode(FINGERS["pmos_bias"]),
        "XM6":  pmos_copies(1),
        # replica and its sink
        "XM7":  bottom(FINGERS["replica"]),
        "XM8":  switch(1.0),
        "XM9":  cascode(FINGERS["replica"]),
        "XM10": {"w": STEERING_W, "l": STEERING_L},
        # rail amplifier
        "XM11": pmos_copies(TAIL_COPIES),
        "XM12": switch(1.0),
        "XM13": dict(pair),
        "XM14": dict(pair),
        "XM15": {"w": diode_n, "l": DIODE_L},
        "XM16": {"w": diode_n, "l": DIODE_L},
        "XM17": {"w": round(diode_n * OUTPUT_RATIO, 2), "l": DIODE_L, "ng": OUTPUT_RATIO},
        "XM18": switch(1.0),
        "XM19": {"w": diode_n, "l": DIODE_L},
        "XM20": {"w": diode_p, "l": DIODE_L},
        "XM21": {"w": round(diode_p * OUTPUT_RATIO, 2), "l": DIODE_L, "ng": OUTPUT_RATIO},
        "XM22": switch(2.0),
        "XM23": pmos_copies(STATIC_COPIES),
        "XM24": switch(1.0),
        "XM25": switch(0.5),
        "XM26": switch(0.5),
        # logic
        "XM30": switch(LOGIC["p"]), "XM31": switch(LOGIC["n"]),
    }
    for first in (32, 38, 44):
        result.update({f"XM{first}": switch(LOGIC["p"]), f"XM{first + 1}": switch(LOGIC["p"]),
                       f"XM{first + 2}": switch(LOGIC["n"]), f"XM{first + 3}": switch(LOGIC["n"])})
    result.update({"XM36": switch(LOGIC["p"]), "XM37": switch(LOGIC["n"]),
                   "XM42": switch(LOGIC["p"]), "XM43": switch(LOGIC["n"])})
    # pulse path
    result.update({
        "XM50": switch(BUFFER["first"][1]), "XM51": switch(BUFFER["first"][0]),
        "XM52": switch(BUFFER["second"][1]), "XM53": switch(BUFFER["second"][0]),
        "XM54": switch(BUFFER["pass"][0]), "XM55": switch(BUFFER["pass"][1]),
        "XM56": switch(BUFFER_SUPPLY_SWITCH),
    })
    result.update({
        "XM60": switch(ENABLE_W["p"]), "XM61": switch(PULL_UP_W), "XM62": switch(STATIC_W["p"]),
        "XM63": switch(PULL_DOWN_W), "XM64": switch(STATIC_W["n"]), "XM65": switch(ENABLE_W["n"]),
        "XM70": switch(ENABLE_W["p"]), "XM71": switch(PULL_UP_W), "XM72": switch(STATIC_W["p"]),
        "XM73": switch(PULL_DOWN_W), "XM74": switch(ENABLE_W["n"]), "XM75": switch(STATIC_W["n"]),
    })
    return {name: result[name] for name in sorted(result, key=lambda name: int(name[2:]))}


def passives():
    return {
        "XR1": rhigh_length(HEAD_DROP / I_BIAS),
        "XR2..XR6": rhigh_length(DIVIDER_SEGMENT),
        "XC1": mim_side(RAIL_CAPACITANCE),
    }


def main():
    print_sizes(sizes(), passives())
    segments = round(REFERENCE_RATIO / (1 - REFERENCE_RATIO))
    print(f"divider: 1 segment over {segments}, REF = {segments / (segments + 1):.2f} VCM")
    print(f"replica {I_REPLICA * 1e9:.0f} nA, tail {I_PMOS * TAIL_COPIES * 1e9:.0f} nA, slew {I_PMOS * TAIL_COPIES * OUTPUT_RATIO * 1e6:.2f} uA")


if __name__ == "__main__":
    main()
