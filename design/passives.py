# ==============================================================================
# passives.py : kit resistor and MIM sizing, size tables
# ==============================================================================
import math

RHIGH_SHEET = 1360.0      # ohm/sq, kit typical
RHIGH_W = 0.5             # um drawn, 0.46 um effective
MIM_AREA = 1.5e-15        # F/um2, kit typical
MIM_FRINGE = 40e-18       # F/um


def rhigh_length(resistance):
    """Drawn length in um of a 0.5 um wide rhigh resistor."""
    return round(resistance * (RHIGH_W - 0.04) / RHIGH_SHEET, 1)


def mim_side(capacitance):
    """Side in um, rounded up to 0.1 um, of a square cap_cmim."""
    b = 4 * MIM_FRINGE / MIM_AREA
    return math.ceil((-b + math.sqrt(b * b + 4 * capacitance / MIM_AREA)) / 2 * 10) / 10


def print_sizes(sizes, passives=None):
    print(f"{'device':8} {'W um':>8} {'L um':>6} {'ng':>3}")
    for name, size in sizes.items():
        print(f"{name:8} {size['w']:8.2f} {size['l']:6.2f} {size.get('ng', 1):3}")
    for name, value in (passives or {}).items():
        print(f"{name:8} {'side' if name.startswith('XC') else 'rhigh l'} {value} um")
