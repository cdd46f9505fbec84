#!/usr/bin/env python3
# ==============================================================================
# integrator_core.py : integrator core layout, gdstk
# ==============================================================================
import argparse
import json
import math
import os
import pathlib
import subprocess
import sys

import gdstk

# ------------------------------------------------------------------------------
# Steering pair
# ------------------------------------------------------------------------------
STEER_W = 1.0
STEER_L = 0.5

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
VIA1      = (19, 0)
METAL2    = (10, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
NWELL     = (31, 0)
PSD       = (14, 0)
PIN_LAYER = {"Metal3": (30, 2), "Metal4": (50, 2), "Metal5": (67, 2)}

# ------------------------------------------------------------------------------
# Routing pitches
# ------------------------------------------------------------------------------
GRID          = 0.005
TRACK_PITCH   = 0.5
TRACK_WIDTH   = 0.24
SPINE_PITCH   = 0.9
SPINE_WIDTH   = 0.4
DEVICE_GAP    = 0.8
CAP_PITCH     = 29.0
CAP_SIDE      = 25.77
COMP_CAP_SIDE = 32.53


def snap(value):
    return round(value / GRID) * GRID


def fmt(value):
    return f"{value:g}".replace(".", "p")


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
def mos(name, kind, w, l, strips, gates, ng=None):
    """A kit MOS PCell with a net for each diffusion strip and each finger."""
    ng = ng or len(gates)
    assert len(strips) == ng + 1 and len(gates) == ng, name
    return {"name": name, "kind": kind, "w": w, "l": l, "ng": ng, "strips": strips, "gates": gates}


def fingers(name, kind, w_total, l, ng, source, drain, gate):
    strips = [source if index % 2 == 0 else drain for index in range(ng + 1)]
    return mos(name, kind, w_total, l, strips, [gate] * ng)


def dummy(kind, w, l):
    rail = "VSS" if kind == "nmos" else "VDDA"
    return mos("dummy", kind, w, l, [rail, rail], [rail])


# Each matched device is drawn as two halves, ABBA, with dummies at the ends.
ROWS = [
    ("bias", "nmos", [
        dummy("nmos", 1.9, 2),
        fingers("amp_m7", "nmos", 22.8, 2, 12, "out_src", "OUT", "IB"),
        fingers("amp_m5", "nmos", 9.5, 2, 5, "VSS", "sink", "IB"),
        mos("amp_m0", "nmos", 1.9, 2, ["VSS", "IB"], ["IB"]),
        mos("amp_m11", "nmos", 1.9, 2, ["VSS", "pbias"], ["IB"]),
        dummy("nmos", 1.9, 2),
    ]),
    ("pair", "nmos", [
        dummy("nmos", 2.74, 2),
        mos("amp_m1a", "nmos", 2.74, 2, ["left", "tail"], ["S"]),
        mos("amp_m2a", "nmos", 2.74, 2, ["tail", "right"], ["VCM"]),
        mos("amp_m2b", "nmos", 2.74, 2, ["right", "tail"], ["VCM"]),
        mos("amp_m1b", "nmos", 2.74, 2, ["tail", "left"], ["S"]),
        dummy("nmos", 2.74, 2),
        mos("amp_m10", "nmos", 0.34, 4, ["cascode_gate", "tail"], ["cascode_gate"]),
    ]),
    ("cascode", "nmos", [
        dummy("nmos", 1.44, 1),
        mos("amp_m8a", "nmos", 1.44, 1, ["mirror", "left"], ["cascode_gate"]),
        mos("amp_m9a", "nmos", 1.44, 1, ["right", "stage1"], ["cascode_gate"]),
        mos("amp_m9b", "nmos", 1.44, 1, ["stage1", "right"], ["cascode_gate"]),
        mos("amp_m8b", "nmos", 1.44, 1, ["left", "mirror"], ["cascode_gate"]),
        dummy("nmos", 1.44, 1),
        mos("amp_m18", "nmos", 0.5, 0.13, ["IB", "VSS"], ["PD"]),
        mos("amp_m20", "nmos", 0.5, 0.13, ["pd_b", "VSS"], ["PD"]),
        mos("amp_m22", "nmos", 0.5, 0.13, ["cascode_gate", "VSS"], ["PD"]),
        mos("amp_m23", "nmos", 2.0, 0.13, ["tail", "sink"], ["pd_b"]),
        mos("amp_m24", "nmos", 5.0, 0.13, ["out_src", "VSS"], ["pd_b"]),
        {"name": "amp_r1", "kind": "rppd", "w": 0.5, "l": 25.5, "pins": ["stage1", "compensation"]},
    ]),
    ("load", "pmos", [
        dummy("pmos", 2.115, 1),
        mos("amp_m3a", "pmos", 2.115, 1, ["mirror", "supply_a"], ["mirror"]),
        mos("amp_m4a", "pmos", 2.115, 1, ["supply_a", "stage1"], ["mirror"]),
        mos("amp_m4b", "pmos", 2.115, 1, ["stage1", "supply_a"], ["mirror"]),
        mos("amp_m3b", "pmos", 2.115, 1, ["supply_a", "mirror"], ["mirror"]),
        dummy("pmos", 2.115, 1),
        mos("amp_m12", "pmos", 1.48, 2, ["pbias", "supply_c"], ["pbias"]),
        mos("amp_m13", "pmos", 1.48, 2, ["supply_c", "cascode_gate"], ["pbias"]),
        fingers("amp_m6", "pmos", 25.38, 1, 6, "supply_b", "OUT", "stage1"),
        mos("amp_m14", "pmos", 1.0, 0.13, ["supply_a", "VDDA"], ["PD"]),
        mos("amp_m15", "pmos", 10.0, 0.13, ["VDDA", "supply_b"], ["PD"]),
        mos("amp_m16", "pmos", 0.5, 0.13, ["supply_c", "VDDA"], ["PD"]),
        mos("amp_m17", "pmos", 0.5, 0.13, ["VDDA", "OUT"], ["pd_b"]),
        mos("amp_m19", "pmos", 0.5, 0.13, ["pd_b", "VDDA"], ["PD"]),
        mos("amp_m21", "pmos", 0.5, 0.13, ["VDDA", "stage1"], ["pd_b"]),
    ]),
    # Plate terminals share one minimum diffusion between two gates, and the
    # plate short is two fingers around a single CAP_N diffusion.
    ("switch_p", "pmos", [
        mos("m12", "pmos", 1.0, 0.5, ["OUT", "S"], ["RESET_B"]),
        mos("m4_m10", "pmos", 1.0, 0.5, ["S", "CAP_P", "OUT"], ["PHI_A_B", "PHI_B_B"]),
        mos("m6_m8", "pmos", 1.0, 0.5, ["OUT", "CAP_N", "S"], ["PHI_A_B", "PHI_B_B"]),
        mos("m14", "pmos", 6.0, 0.5, ["CAP_P", "CAP_N", "CAP_P"], ["RESET_B", "RESET_B"]),
    ]),
    ("switch_n", "nmos", [
        mos("m1_m2", "nmos", 2 * STEER_W, STEER_L, ["S", "TAIL", "DUMP"], ["STEER", "STEER_B"]),
        mos("m11", "nmos", 1.0, 0.5, ["OUT", "S"], ["RESET"]),
        mos("m3_m9", "nmos", 1.0, 0.5, ["S", "CAP_P", "OUT"], ["PHI_A", "PHI_B"]),
        mos("m5_m7", "nmos", 1.0, 0.5, ["OUT", "CAP_N", "S"], ["PHI_A", "PHI_B"]),
        mos("m13", "nmos", 6.0, 0.5, ["CAP_P", "CAP_N", "CAP_P"], ["RESET", "RESET"]),
    ]),
]

# Plate nets take their own short columns beside the switches, not the spine.
LOCAL_COLUMNS = ["CAP_N", "CAP_P"]

PORTS = ["VDDA", "VSS", "S", "OUT", "CAP_P", "CAP_N", "DUMP", "TAIL", "VCM", "STEER", "STEER_B",
         "PHI_A", "PHI_A_B", "PHI_B", "PHI_B_B", "RESET", "RESET_B", "IB", "PD"]


def variant_name(device):
    if device["kind"] == "rppd":
        return f"rppd_w{fmt(device['w'])}_l{fmt(device['l'])}"
    return f"{device['kind']}_w{fmt(device['w'])}_l{fmt(device['l'])}_ng{device['ng']}"


def variant_params(device):
    params = {"w": f"{device['w']:g}u", "l": f"{device['l']:g}u"}
    if device["kind"] in ("nmos", "pmos"):
        params["ng"] = str(device["ng"])
    return params


# ------------------------------------------------------------------------------
# PCells from KLayout
# ------------------------------------------------------------------------------
def make_pcells(build, variants, tag):
    spec = build / f"{tag}.json"
    out = build / f"{tag}.gds"
    spec.write_text(json.dumps(variants, indent=1))
    environment = dict(os.environ)
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    environment["KLAYOUT_PATH"] = str(kit)
    script = pathlib.Path(__file__).with_name("pcells.py")
    subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"spec={spec}", "-rd", f"out={out}"],
                   check=True, env=environment)
    return {cell.name: cell for cell in gdstk.read_gds(str(out)).cells}


def boxes(cell, layer):
    found = set()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.add((snap(x0), snap(y0), snap(x1), snap(y1)))
    return sorted(found)


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
class Canvas:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, side):
        self.rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def via1(self, x, y):
        self.square(VIA1, x, y, 0.19)
        self.rect(METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.rect(METAL2, x - 0.1, y - 0.145, x + 0.1, y + 0.145)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.19)
        self.rect(METAL2, x - 0.1, y - 0.145, x + 0.1, y + 0.145)
        self.rect(METAL3, x - 0.145, y - 0.12, x + 0.145, y + 0.12)

    def via3(self, x, y):
        self.square(VIA3, x, y, 0.19)
        self.rect(METAL3, x - 0.145, y - 0.12, x + 0.145, y + 0.12)
        self.rect(METAL4, x - 0.2, y - 0.145, x + 0.2, y + 0.145)

    def via4(self, x, y):
        self.square(VIA4, x, y, 0.19)
        self.rect(METAL4, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.rect(METAL5, x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def label(self, level, net, x0, y0, x1, y1):
        self.rect(PIN_LAYER[level], x0, y0, x1, y1)
        layer, datatype = PIN_LAYER[level]
        self.cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                  layer=layer, texttype=datatype))


# ------------------------------------------------------------------------------
# Device rows
# ------------------------------------------------------------------------------
class Row:
    """Devices on one baseline: gates rise to the channel above, diffusions
    drop to the channel below, and each channel holds one Metal3 track a net."""

    def __init__(self, name, kind, devices):
        self.name = name
        self.kind = kind
        self.devices = devices
        self.top_terminals = []
        self.bottom_terminals = []

    def measure(self, cells):
        x = 0.0
        self.top = 0.0
        for device in self.devices:
            cell = cells[variant_name(device)]
            if device["kind"] == "rppd":
                body = boxes(cell, (128, 0))[0]
                length = body[3] - body[1]
                device["offset"] = x + 0.6 + body[3]
                x += length + 2.0 + DEVICE_GAP
                continue
            active = boxes(cell, ACTIV)
            x0 = min(box[0] for box in active)
            device["offset"] = x - x0
            x += max(box[2] for box in active) - x0 + DEVICE_GAP
            self.top = max(self.top, max(box[3] for box in active))
        self.width = x - DEVICE_GAP

    def draw(self, canvas, cells, x_left, y_base):
        self.x_left = x_left
        self.y_base = y_base
        tap_y = y_base - (2.0 if self.kind == "pmos" else 1.5)
        for device in self.devices:
            cell = cells[variant_name(device)]
            x_origin = x_left + 1.0 + device["offset"]
            if device["kind"] == "rppd":
                self.draw_resistor(canvas, cell, device, x_origin, y_base)
                continue
            canvas.cell.add(gdstk.Reference(cell, (snap(x_origin), snap(y_base))))
            self.draw_mos(canvas, cell, device, x_origin, y_base)
        x_right = x_left + 1.0 + self.width + 1.0

        # tie strip
        tap_kind = "ntap1" if self.kind == "pmos" else "ptap1"
        tap_cell = cells[f"{tap_kind}_{self.name}"]
        canvas.cell.add(gdstk.Reference(tap_cell, (snap(x_right), snap(tap_y)), rotation=math.pi / 2))
        tap_width = 1.0 if self.kind == "pmos" else 0.5
        rail = "VDDA" if self.kind == "pmos" else "VSS"
        canvas.via1(x_left + 0.3, tap_y + tap_width / 2)
        self.bottom_terminals.append((x_left + 0.3, tap_y + tap_width / 2, rail))
        self.x_right = x_right

        if self.kind == "pmos":
            canvas.rect(NWELL, x_left - 0.5, tap_y - 0.5, x_right + 0.5, y_base + self.top + 0.9)
            canvas.rect(PSD, x_left + 0.5, y_base - 0.3, x_right - 0.5, y_base + self.top + 0.8)

    def draw_mos(self, canvas, cell, device, x_origin, y_base):
        strips = [box for box in boxes(cell, METAL1) if box[3] - box[1] > 0.2]
        strips = sorted({(box[0], box[2]) for box in strips})
        polys = sorted({(box[0], box[2]) for box in boxes(cell, GATPOLY)})
        active_top = max(box[3] for box in boxes(cell, ACTIV))
        assert len(strips) == device["ng"] + 1, (device["name"], strips)
        assert len(polys) == device["ng"], (device["name"], polys)

        # diffusions
        for (x0, x1), net in zip(strips, device["strips"]):
            x = x_origin + (x0 + x1) / 2
            canvas.rect(METAL1, x - 0.08, y_base - 0.5, x + 0.08, y_base + 0.1)
            canvas.via1(x, y_base - 0.6)
            self.bottom_terminals.append((x, y_base - 0.6, net))

        # gates, grouped by net
        groups = []
        for (x0, x1), net in zip(polys, device["gates"]):
            if groups and groups[-1][0] == net:
                groups[-1][1].append((x0, x1))
            else:
                groups.append((net, [(x0, x1)]))
        y_top = y_base + active_top
        for net, members in groups:
            centres = [x_origin + (x0 + x1) / 2 for x0, x1 in members]
            for (x0, x1), centre in zip(members, centres):
                half = max((x1 - x0) / 2, 0.15)
                canvas.rect(GATPOLY, centre - half, y_top + 0.1, centre + half, y_top + 0.5)
                canvas.square(CONT, centre, y_top + 0.34, 0.16)
            canvas.rect(GATPOLY, x_origin + members[0][0], y_top + 0.1, x_origin + members[-1][1], y_top + 0.5)
            canvas.rect(METAL1, centres[0] - 0.2, y_top + 0.21, centres[-1] + 0.2, y_top + 0.47)
            x = (centres[0] + centres[-1]) / 2
            if len(centres) % 2 == 0 and len(centres) > 1:
                x = centres[len(centres) // 2]
            canvas.via1(x, y_top + 0.34)
            self.top_terminals.append((x, y_top + 0.34, net))

    def draw_resistor(self, canvas, cell, device, x_origin, y_base):
        # Turned a quarter, so both heads sit on the baseline level.
        body = boxes(cell, (128, 0))[0]
        y_axis = y_base + 0.6
        canvas.cell.add(gdstk.Reference(cell, (snap(x_origin), snap(y_axis - (body[0] + body[2]) / 2)),
                                        rotation=math.pi / 2))
        heads = [box for box in boxes(cell, METAL1)]
        heads = sorted({((box[1] + box[3]) / 2) for box in heads})
        for y_head, net in zip(heads, device["pins"]):
            x = x_origin - y_head
            canvas.rect(METAL1, x - 0.145, y_axis - 0.23, x + 0.145, y_axis + 0.23)
            canvas.rect(METAL1, x - 0.08, y_base - 0.6, x + 0.08, y_axis)
            canvas.via1(x, y_base - 0.6)
            self.bottom_terminals.append((x, y_base - 0.6, net))

    def channel_heights(self):
        top_nets, bottom_nets = set(), {"VDDA" if self.kind == "pmos" else "VSS"}
        for device in self.devices:
            if device["kind"] == "rppd":
                bottom_nets.update(device["pins"])
                continue
            top_nets.update(device["gates"])
            bottom_nets.update(device["strips"])
        return len(top_nets), len(bottom_nets)


def order_nets(terminals):
    # CAP_N takes the track nearest the devices, with CAP_P beside it, so its
    # drops stay short and only CAP_P runs alongside.
    order = []
    for x, _, net in sorted(terminals):
        if net not in order:
            order.append(net)
    for net in ("CAP_P", "CAP_N"):
        if net in order:
            order.remove(net)
            order.insert(0, net)
    return order


# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------
def draw_array(canvas, unit, x0, y0, columns, rows, exit_column):
    """Unit MIMs on a square pitch; the ring is dummies on CAP_P. Returns the
    extent of the bottom plates and the CAP_N exit strip."""
    plate = boxes(unit, METAL5)[0]
    top = boxes(unit, TOPMETAL1)[0]
    active = {(column, row) for column in range(1, columns - 1) for row in range(1, rows - 1)}
    for column in range(columns):
        for row in range(rows):
            canvas.cell.add(gdstk.Reference(unit, (snap(x0 + column * CAP_PITCH), snap(y0 + row * CAP_PITCH))))

    def centre(column, row):
        return (x0 + column * CAP_PITCH + (plate[0] + plate[2]) / 2,
                y0 + row * CAP_PITCH + (plate[1] + plate[3]) / 2)

    gap_lo = plate[2]
    gap_hi = CAP_PITCH + plate[0]
    top_gap_lo = top[2]
    top_gap_hi = CAP_PITCH + top[0]
    exit_x = x0 + exit_column * CAP_PITCH + (gap_lo + gap_hi) / 2

    for column in range(columns):
        for row in range(rows):
            cx, cy = centre(column, row)
            for right, (dx, dy) in ((True, (1, 0)), (False, (0, 1))):
                neighbour = (column + dx, row + dy)
                if neighbour[0] >= columns or neighbour[1] >= rows:
                    continue
                if right:
                    gx0 = x0 + column * CAP_PITCH + gap_lo
                    gx1 = x0 + column * CAP_PITCH + gap_hi
                    tx0 = x0 + column * CAP_PITCH + top_gap_lo - 1.0
                    tx1 = x0 + column * CAP_PITCH + top_gap_hi + 1.0
                    canvas.rect(TOPMETAL1, tx0, cy - 2.0, tx1, cy + 2.0)
                    span = (gx0 - 0.5, cy - 2.0, gx1 + 0.5, cy + 2.0)
                else:
                    gy0 = y0 + row * CAP_PITCH + gap_lo
                    gy1 = y0 + row * CAP_PITCH + gap_hi
                    ty0 = y0 + row * CAP_PITCH + top_gap_lo - 1.0
                    ty1 = y0 + row * CAP_PITCH + top_gap_hi + 1.0
                    canvas.rect(TOPMETAL1, cx - 2.0, ty0, cx + 2.0, ty1)
                    span = (cx - 2.0, gy0 - 0.5, cx + 2.0, gy1 + 0.5)
                here = (column, row) in active
                there = neighbour in active
                if here and there:
                    canvas.rect(METAL5, *span)
                elif not here and not there:
                    if right and row == 0 and column == exit_column:
                        continue
                    canvas.rect(METAL5, *span)
                    sx0, sy0, sx1, sy1 = span
                    mx, my = (sx0 + sx1) / 2, (sy0 + sy1) / 2
                    if right:
                        canvas.square(TOPVIA1, mx, my - 0.8, 0.42)
                        for dx in (-0.25, 0.25):
                            canvas.square(VIA4, mx + dx, my + 0.8, 0.19)
                    else:
                        canvas.square(TOPVIA1, mx - 0.8, my, 0.42)
                        for dy in (-0.9, 0.9):
                            canvas.square(VIA4, mx + 0.8, my + dy, 0.19)

    # One Metal5 sheet under the active units leaves CAP_N only its outline to
    # fringe from; open gaps between plates fringed about 2 fF to the substrate.
    canvas.rect(METAL5, x0 + CAP_PITCH + plate[0], y0 + CAP_PITCH + plate[1],
                x0 + (columns - 2) * CAP_PITCH + plate[2], y0 + (rows - 2) * CAP_PITCH + plate[3])

    extent = (x0 + plate[0], y0 + plate[1], x0 + (columns - 1) * CAP_PITCH + plate[2],
              y0 + (rows - 1) * CAP_PITCH + plate[3])
    _, row1_y = centre(exit_column, 1)
    return extent, exit_x, row1_y


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/integrator_core.gds")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    build = out.parent
    build.mkdir(parents=True, exist_ok=True)

    rows = [Row(name, kind, devices) for name, kind, devices in ROWS]
    variants = {}
    for row in rows:
        for device in row.devices:
            variants[variant_name(device)] = {"name": variant_name(device), "kind": device["kind"],
                                              "params": variant_params(device)}
    unit_name = f"cmim_{fmt(CAP_SIDE)}"
    comp_name = f"cmim_{fmt(COMP_CAP_SIDE)}"
    variants[unit_name] = {"name": unit_name, "kind": "cmim",
                           "params": {"w": f"{CAP_SIDE}u", "l": f"{CAP_SIDE}u"}}
    variants[comp_name] = {"name": comp_name, "kind": "cmim",
                           "params": {"w": f"{COMP_CAP_SIDE}u", "l": f"{COMP_CAP_SIDE}u"}}

    # Tie strips are made per row once the row widths are known.
    cells = make_pcells(build, list(variants.values()), "devices")
    for row in rows:
        row.measure(cells)
    taps = []
    for row in rows:
        tap_kind = "ntap1" if row.kind == "pmos" else "ptap1"
        width = "1u" if row.kind == "pmos" else "0.5u"
        taps.append({"name": f"{tap_kind}_{row.name}", "kind": tap_kind,
                     "params": {"w": width, "l": f"{snap(row.width + 2.0):g}u"}})
    cells.update(make_pcells(build, taps, "ties"))

    library = gdstk.Library("integrator_core")
    top = gdstk.Cell("integrator_core")
    canvas = Canvas(top)

    # rows, bottom up
    y = 0.0
    channels = []
    for row in rows:
        top_count, bottom_count = row.channel_heights()
        bottom_first = 2.6 if row.kind == "pmos" else 2.1
        y_base = y + bottom_first + bottom_count * TRACK_PITCH
        row.draw(canvas, cells, 0.0, y_base)
        channels.append(("bottom", row, row.bottom_terminals,
                         [y_base - bottom_first - index * TRACK_PITCH for index in range(bottom_count)]))
        top_first = y_base + row.top + 1.0
        channels.append(("top", row, row.top_terminals,
                         [top_first + index * TRACK_PITCH for index in range(top_count)]))
        y = top_first + top_count * TRACK_PITCH + 0.8
    rows_right = max(row.x_right for row in rows)
    rows_top = y

    # column positions
    appearances = {}
    for _, row, terminals, _ in channels:
        for net in {net for _, _, net in terminals}:
            appearances[net] = appearances.get(net, 0) + 1
    spine_nets = sorted(net for net, count in appearances.items()
                        if (count > 1 or net in ("OUT", "compensation")) and net not in LOCAL_COLUMNS)
    column_x = {net: -1.5 - index * SPINE_PITCH for index, net in enumerate(spine_nets)}
    switches_right = max(row.x_right for row in rows if row.name.startswith("switch"))
    column_x["CAP_N"] = switches_right + 1.6
    column_x["CAP_P"] = column_x["CAP_N"] - 1.4
    plate_holes = []
    column_span = {}

    # tracks
    track_of = {}
    for side, row, terminals, tracks in channels:
        nets = order_nets(terminals)
        for net, y_track in zip(nets, tracks):
            xs = [x for x, _, n in terminals if n == net]
            if net in column_x:
                xs.append(column_x[net])
                canvas.via3(column_x[net], y_track)
                if net == "CAP_N":
                    canvas.via4(column_x[net], y_track)
                    canvas.rect(METAL4, column_x[net] - 0.25, y_track - 0.2, column_x[net] + 0.25, y_track + 0.2)
                    plate_holes.append(y_track)
                low, high = column_span.get(net, (y_track, y_track))
                column_span[net] = (min(low, y_track), max(high, y_track))
            x0, x1 = min(xs) - 0.145, max(xs) + 0.145
            if x1 - x0 < 0.7:
                x0, x1 = (x0 + x1) / 2 - 0.35, (x0 + x1) / 2 + 0.35
            canvas.rect(METAL3, x0, y_track - TRACK_WIDTH / 2, x1, y_track + TRACK_WIDTH / 2)
            track_of[(side, row.name, net)] = (min(xs), max(xs), y_track)
        for x, y_terminal, net in terminals:
            y_track = track_of[(side, row.name, net)][2]
            canvas.rect(METAL2, x - 0.1, min(y_terminal, y_track), x + 0.1, max(y_terminal, y_track))
            canvas.via2(x, y_track)

    # compensation capacitor, below the rows
    comp = cells[comp_name]
    comp_plate = boxes(comp, METAL5)[0]
    comp_top = boxes(comp, TOPMETAL1)[0]
    lowest = min(min(tracks) for _, _, _, tracks in channels if tracks)
    comp_x = 8.0 - comp_plate[0]
    comp_y = lowest - 3.0 - comp_plate[3]
    top.add(gdstk.Reference(comp, (snap(comp_x), snap(comp_y))))
    plate_left = comp_x + comp_plate[0]
    y_out = comp_y + (comp_plate[1] + comp_plate[3]) / 2
    canvas.rect(METAL5, plate_left - 3.0, y_out - 1.0, plate_left + 0.1, y_out + 1.0)
    stack_x = plate_left - 2.5
    canvas.via4(stack_x, y_out)
    canvas.via3(stack_x, y_out)
    canvas.rect(METAL4, stack_x - 0.4, y_out - 0.3, stack_x + 0.4, y_out + 0.3)
    y_comp = y_out + 4.0
    canvas.rect(TOPMETAL1, plate_left - 6.5, y_comp - 1.0, comp_x + comp_top[0] + 0.5, y_comp + 1.0)
    island_x = plate_left - 5.0
    canvas.rect(METAL5, island_x - 0.8, y_comp - 0.8, island_x + 0.8, y_comp + 0.8)
    canvas.square(TOPVIA1, island_x - 0.3, y_comp, 0.42)
    canvas.via4(island_x + 0.45, y_comp)
    canvas.via3(island_x + 0.45, y_comp)
    canvas.rect(METAL4, island_x + 0.05, y_comp - 0.3, island_x + 0.85, y_comp + 0.3)
    for net, x_stack, y_stack in (("OUT", stack_x, y_out), ("compensation", island_x + 0.45, y_comp)):
        canvas.rect(METAL3, column_x[net] - 0.145, y_stack - TRACK_WIDTH / 2, x_stack + 0.145,
                    y_stack + TRACK_WIDTH / 2)
        canvas.via3(column_x[net], y_stack)
        low, high = column_span[net]
        column_span[net] = (min(low, y_stack), max(high, y_stack))

    # capacitor array, above the rows
    unit = cells[unit_name]
    plate = boxes(unit, METAL5)[0]
    columns, array_rows, exit_column = 10, 6, 1
    gap_centre = (plate[2] + CAP_PITCH + plate[0]) / 2
    array_x = column_x["CAP_N"] - exit_column * CAP_PITCH - gap_centre
    array_y = rows_top + 2.5 - plate[1]
    extent, exit_x, row1_y = draw_array(canvas, unit, array_x, array_y, columns, array_rows, exit_column)
    assert abs(exit_x - column_x["CAP_N"]) < 1e-6

    # Metal4 shield under the bottom plates, on CAP_P
    # The shield is cut into strips under the row gaps, because Metal4 wider
    # than 30 um needs slits; edge bars join the strips.
    shield = (extent[0] - 1.0, extent[1] - 1.0, extent[2] + 1.0, extent[3] + 1.0)
    cuts = [array_y + row * CAP_PITCH + (plate[3] + CAP_PITCH + plate[1]) / 2 for row in range(array_rows - 1)]
    edges = [shield[1]] + [cut for y_cut in cuts for cut in (y_cut - 0.5, y_cut + 0.5)] + [shield[3]]
    for y0, y1 in zip(edges[0::2], edges[1::2]):
        canvas.rect(METAL4, shield[0], y0, shield[2], y1)
    canvas.rect(METAL4, shield[0], shield[1], shield[0] + 3.0, shield[3])
    canvas.rect(METAL4, shield[2] - 3.0, shield[1], shield[2], shield[3])

    # Metal3 on CAP_P under each cut keeps the plates' fringe off the substrate.
    for y_cut in cuts:
        canvas.rect(METAL3, shield[0] + 0.5, y_cut - 1.0, shield[2] - 0.5, y_cut + 1.0)
        for x in (shield[0] + 1.5, shield[2] - 1.5):
            for dy in (-0.6, 0.0, 0.6):
                canvas.via3(x, y_cut + dy)

    # plate columns
    # CAP_N rises in Metal5 over a wide Metal4 column on CAP_P, which takes its
    # coupling into C; the column is holed where CAP_N steps down to a track.
    low, _ = column_span.pop("CAP_N")
    canvas.rect(METAL5, exit_x - 0.4, low - 0.145, exit_x + 0.4, row1_y + 2.0)
    canvas.label("Metal5", "CAP_N", exit_x - 0.4, low - 0.145, exit_x + 0.4, low + 0.6)
    low, _ = column_span.pop("CAP_P")
    bottom = min(low, min(plate_holes)) - 0.8
    top_edge = shield[1] + 0.5
    canvas.rect(METAL4, exit_x - 2.0, bottom, exit_x - 0.55, top_edge)
    canvas.rect(METAL4, exit_x + 0.55, bottom, exit_x + 1.4, top_edge)
    edges = [bottom] + [edge for y_hole in sorted(plate_holes) for edge in (y_hole - 0.55, y_hole + 0.55)] + [top_edge]
    for y0, y1 in zip(edges[0::2], edges[1::2]):
        canvas.rect(METAL4, exit_x - 0.55, y0, exit_x + 0.55, y1)
    column_span["CAP_P"] = (bottom + 0.145, bottom + 1.0)

    # spine columns
    for net, (low, high) in column_span.items():
        if net == "CAP_P":
            continue
        x = column_x[net]
        canvas.rect(METAL4, x - SPINE_WIDTH / 2, low - 0.145, x + SPINE_WIDTH / 2, high + 0.145)

    # ports
    for net in PORTS:
        if net in column_x:
            if net == "CAP_N":
                continue
            x = column_x[net]
            low, high = column_span[net]
            canvas.label("Metal4", net, x - SPINE_WIDTH / 2, low - 0.145, x + SPINE_WIDTH / 2, low + 0.6)
            continue
        spots = [(side, name, n) for (side, name, n) in track_of if n == net]
        if not spots:
            raise SystemExit(f"port {net} has no wire")
        x0, x1, y_track = track_of[spots[0]]
        canvas.label("Metal3", net, x0 - 0.145, y_track - TRACK_WIDTH / 2, x1 + 0.145, y_track + TRACK_WIDTH / 2)

    library.add(top, *top.dependencies(True))
    library.write_gds(str(out))
    print(f"wrote {out}")


if __name__ == "__main__":
    sys.exit(main())
