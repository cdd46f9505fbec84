# ==============================================================================
# size_integrator_core.py : integrator core switches and capacitor array
# ==============================================================================
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import size_integrator_amp  # noqa: E402

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------
UNITS = 32
UNIT_CAPACITANCE = 1e-12
MIM_AREA = 1.5e-15         # F/um2, kit typical
MIM_FRINGE = 40e-18        # F/um
PLATE_BUDGET = 5e-15       # switch parasitic on the plate that moves to S
PLATE_DEVICES = 4          # two transmission gates on each plate
DIFFUSION = 0.34           # um, drain extension used for ad and pd
JUNCTION_AREA = 1.0e-15    # F/um2, estimate for both device types
JUNCTION_EDGE = 0.1e-15    # F/um
OVERLAP = 0.3e-15          # F/um of width
SWITCH_L = 0.5             # mid-rail conduction at slow_cold
RESET_W = 1.0
PLATE_RESET_W = 6.0       # plate short, 3 mV to 0.02 LSB inside Reset at slow_cold
STEERING = {"w": 1.0, "l": 0.5}
STEERING_CURRENT = 0.45e-6


def unit_side():
    """Side in um of the square cap_cmim that gives UNIT_CAPACITANCE at typical."""
    b = 4 * MIM_FRINGE / MIM_AREA
    return round((-b + math.sqrt(b * b + 4 * UNIT_CAPACITANCE / MIM_AREA)) / 2, 2)


def switch_parasitic(width):
    """Drain junction and overlap capacitance of one switch device, in F."""
    area = width * DIFFUSION
    edge = 2 * (width + DIFFUSION)
    return area * JUNCTION_AREA + edge * JUNCTION_EDGE + width * OVERLAP


def switch_width():
    """Largest width in 0.05 um steps whose plate total stays in PLATE_BUDGET."""
    width = 0.15
    while PLATE_DEVICES * switch_parasitic(width + 0.05) <= PLATE_BUDGET:
        width += 0.05
    return round(min(width, 0.5), 2)


def design():
    plate = switch_width()
    sizes = {
        "XM1": dict(STEERING), "XM2": dict(STEERING),
        "XM3": {"w": plate, "l": SWITCH_L}, "XM4": {"w": plate, "l": SWITCH_L},
        "XM5": {"w": plate, "l": SWITCH_L}, "XM6": {"w": plate, "l": SWITCH_L},
        "XM7": {"w": plate, "l": SWITCH_L}, "XM8": {"w": plate, "l": SWITCH_L},
        "XM9": {"w": plate, "l": SWITCH_L}, "XM10": {"w": plate, "l": SWITCH_L},
        "XM11": {"w": RESET_W, "l": SWITCH_L}, "XM12": {"w": RESET_W, "l": SWITCH_L},
        "XM13": {"w": PLATE_RESET_W, "l": SWITCH_L}, "XM14": {"w": PLATE_RESET_W, "l": SWITCH_L},
    }
    for name, size in size_integrator_amp.sizes().items():
        sizes[f"XAMP.{name}"] = size
    figures = {
        "unit side (um)": unit_side(),
        "plate parasitic (fF)": PLATE_DEVICES * switch_parasitic(plate) * 1e15,
        "steering current density (uA/um)": STEERING_CURRENT / STEERING["w"] * 1e6,
    }
    return sizes, figures


def sizes():
    return design()[0]


def main():
    table, figures = design()
    print(f"{'device':10} {'W (um)':>8} {'L (um)':>8}")
    for name, size in table.items():
        print(f"{name:10} {size['w']:8.2f} {size['l']:8.2f}")
    for name, value in figures.items():
        print(f"{name:34} {value:8.2f}")


if __name__ == "__main__":
    main()
