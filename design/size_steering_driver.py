# ==============================================================================
# size_steering_driver.py : steering driver, VHI and VLO rail sizes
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
P_TO_N = 2.0                     # PMOS twice the NMOS in every inverter of the chains
FIRST_GATE = {"p": 4.0, "n": 2.6}  # both chains, stacked pairs, about 20 fF on PULSE
CHAIN_A = [1.5, 3.0, 8.0]        # PMOS widths, one inverter more than chain B, fan-out 2
CHAIN_B = [2.5, 8.0]             # fan-out 3, so the two ends arrive together
KEEPER = {"outer": 2.0, "inner": 1.5}  # cross-coupled aligners, a quarter of the stage they load
NAND_W = {"p": 12.0, "n": 12.0}  # switch drivers, 9.5 um of switch gates each
NOR_W = {"p": 20.0, "n": 6.0}    # stacked PMOS, so wider than the NAND2's
PULL_UP_W = 7.0                  # PMOS to VHI, the strongest switch, so the rising gate leads
PULL_DOWN_W = 2.5                # NMOS to VLO
PARTNER_W = 2.0                  # the other device of each switch pair
VLO_COPIES = 2                   # replica of the steering device at its own current density
VLO_CAPACITANCE = 0.96e-12       # takes the charge of each falling gate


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
        # rail VLO
        "XM80": {"w": STEERING_W * VLO_COPIES, "l": STEERING_L, "ng": VLO_COPIES},
        "XM81": pmos_copies(2 * VLO_COPIES),
        "XM82": switch(1.0),
        "XM83": switch(0.5),
    }
    for first in (32, 38):
        result.update({f"XM{first}": switch(LOGIC["p"]), f"XM{first + 1}": switch(LOGIC["p"]),
                       f"XM{first + 2}": switch(LOGIC["n"]), f"XM{first + 3}": switch(LOGIC["n"])})
    result.update({"XM36": switch(LOGIC["p"]), "XM37": switch(LOGIC["n"]),
                   "XM42": switch(LOGIC["p"]), "XM43": switch(LOGIC["n"])})
    inverter = lambda first, width: {f"XM{first}": switch(width), f"XM{first + 1}": switch(width / P_TO_N)}
    # pulse chains
    for first in (50, 62):
        result.update({
            f"XM{first}": switch(FIRST_GATE["p"]), f"XM{first + 1}": switch(FIRST_GATE["p"]),
            f"XM{first + 2}": switch(LOGIC["p"]), f"XM{first + 3}": switch(FIRST_GATE["n"]),
            f"XM{first + 4}": switch(FIRST_GATE["n"]), f"XM{first + 5}": switch(LOGIC["n"]),
        })
    for first, width in zip((56, 58, 60), CHAIN_A):
        result.update(inverter(first, width))
    for first, width in zip((68, 70), CHAIN_B):
        result.update(inverter(first, width))
    for first, width in ((72, KEEPER["outer"]), (74, KEEPER["outer"]), (76, KEEPER["inner"]), (78, KEEPER["inner"])):
        result.update(inverter(first, width))
    # switch drivers
    for first in (92, 100):
        result.update({f"XM{first}": switch(NOR_W["p"]), f"XM{first + 1}": switch(NOR_W["p"]),
                       f"XM{first + 2}": switch(NOR_W["n"]), f"XM{first + 3}": switch(LOGIC["p"])})
    for first in (96, 104):
        result.update({f"XM{first}": switch(NAND_W["p"]), f"XM{first + 1}": switch(LOGIC["p"]),
                       f"XM{first + 2}": switch(NAND_W["n"]), f"XM{first + 3}": switch(NAND_W["n"])})
    # output stages, with half-size dummies on the output
    for first in (84, 108):
        result.update({
            f"XM{first}": switch(PULL_UP_W), f"XM{first + 1}": switch(PARTNER_W),
            f"XM{first + 2}": switch(PARTNER_W), f"XM{first + 3}": switch(PULL_DOWN_W),
            f"XM{first + 4}": switch(PULL_UP_W / 2), f"XM{first + 5}": switch(PULL_DOWN_W / 2),
        })
    return {name: result[name] for name in sorted(result, key=lambda name: int(name[2:]))}


def passives():
    return {
        "XR1": rhigh_length(HEAD_DROP / I_BIAS),
        "XR2..XR6": rhigh_length(DIVIDER_SEGMENT),
        "XC1": mim_side(RAIL_CAPACITANCE),
        "XC3": mim_side(VLO_CAPACITANCE),
    }


def main():
    print_sizes(sizes(), passives())
    segments = round(REFERENCE_RATIO / (1 - REFERENCE_RATIO))
    print(f"divider: 1 segment over {segments}, REF = {segments / (segments + 1):.2f} VCM")
    print(f"replica {I_REPLICA * 1e9:.0f} nA, tail {I_PMOS * TAIL_COPIES * 1e9:.0f} nA, slew {I_PMOS * TAIL_COPIES * OUTPUT_RATIO * 1e6:.2f} uA")


if __name__ == "__main__":
    main()
