# ==============================================================================
# size_bias_mirror.py : bias mirror sizes from gm/ID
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
I_REF = 1e-6
OUTPUTS = 5
HEAD_DROP = 0.16          # V across each head resistor, the bottom devices' VDS

NMOS_L, NMOS_GMID = 2.0, 20.0
NMOS_CASCODE_L, NMOS_CASCODE_GMID = 1.0, 22.0   # L 1u, so DIBL leaves the copies' VDS equal
PMOS_L, PMOS_GMID = 1.0, 12.0
PMOS_CASCODE_L, PMOS_CASCODE_GMID = 1.0, 18.0

SWITCH_L = 0.13


def sizes():
    width = lambda kind, length, gm_id: gmid.width_um(kind, length, gm_id, I_REF, CORNER)
    nmos = {"w": width("nmos", NMOS_L, NMOS_GMID), "l": NMOS_L}
    nmos_cascode = {"w": width("nmos", NMOS_CASCODE_L, NMOS_CASCODE_GMID), "l": NMOS_CASCODE_L}
    pmos = {"w": width("pmos", PMOS_L, PMOS_GMID), "l": PMOS_L}
    pmos_cascode = {"w": width("pmos", PMOS_CASCODE_L, PMOS_CASCODE_GMID), "l": PMOS_CASCODE_L}
    result = {
        "XM1": nmos, "XM2": nmos_cascode,
        "XM3": nmos, "XM4": {"w": 1.0, "l": SWITCH_L}, "XM5": nmos_cascode,
        "XM6": pmos, "XM7": pmos_cascode, "XM8": {"w": 0.3, "l": SWITCH_L},
        "XM30": {"w": 0.6, "l": SWITCH_L}, "XM31": {"w": 0.3, "l": SWITCH_L},
    }
    for output in range(OUTPUTS):
        first = 10 + 3 * output
        result[f"XM{first}"] = pmos
        result[f"XM{first + 1}"] = {"w": 1.0, "l": SWITCH_L}
        result[f"XM{first + 2}"] = pmos_cascode
    return {name: dict(size) for name, size in sorted(result.items(), key=lambda item: int(item[0][2:]))}


def resistors():
    return {"XR1": rhigh_length(HEAD_DROP / I_REF), "XR2": rhigh_length(HEAD_DROP / I_REF)}


def main():
    print_sizes(sizes())
    for name, length in resistors().items():
        print(f"{name:8} rhigh w 0.50 l {length:6.1f}")
    supply = I_REF * (1 + OUTPUTS)
    print(f"supply at typical {supply * 1e6:.1f} uA, of which {OUTPUTS} uA leave through the outputs")


if __name__ == "__main__":
    main()
