# ==============================================================================
# gmid.py : gm/ID tables of sg13_lv from ngspice sweeps
# ==============================================================================
"""Tables of ID/W, gm/gds, fT and VGS against gm/ID, and the look-ups that size the blocks.

python3 design/gmid.py [--corner typical] writes build/gmid/<corner>.json.
"""
import argparse
import json
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spicerun  # noqa: E402

LENGTHS = [0.13, 0.25, 0.5, 1.0, 2.0, 4.0]
WIDTH = 5.0
VDS = 0.4
STEP = 0.01
TABLES = spicerun.ROOT / "build/gmid"


def sweep(kind, length, corner):
    device = f"n.xm.nsg13_lv_{kind}"
    sign = 1 if kind == "nmos" else -1
    names = ["gm", "gds", "ids", "cgg", "vth"]
    deck = "\n".join([
        f"* gm/ID sweep {kind} L={length}u",
        spicerun.header(corner),
        f"vd d 0 {sign * VDS}",
        "vg g 0 0",
        f"xm d g 0 0 sg13_lv_{kind} w={WIDTH}u l={length}u",
        ".control",
        "save " + " ".join(f"@{device}[{name}]" for name in names),
        f"dc vg 0 {sign * 1.2} {sign * STEP}",
        "wrdata sweep.txt " + " ".join(f"@{device}[{name}]" for name in names),
        ".endc",
        ".end",
    ])
    folder = TABLES / corner / f"{kind}_{length}"
    spicerun.run(deck, folder)
    rows = []
    for line in (folder / "sweep.txt").read_text().splitlines():
        words = [float(word) for word in line.split()]
        vgs = abs(words[0])
        gm, gds, ids, cgg, vth = words[1], words[3], abs(words[5]), words[7], abs(words[9])
        if ids < 1e-12 or gm <= 0:
            continue
        rows.append({"vgs": vgs, "gm_id": gm / ids, "id_w": ids / WIDTH, "gm_gds": gm / max(gds, 1e-15),
                     "ft": gm / (2 * math.pi * max(cgg, 1e-18)), "vth": vth})
    return rows


def build(corner):
    table = {kind: {str(length): sweep(kind, length, corner) for length in LENGTHS} for kind in ("nmos", "pmos")}
    TABLES.mkdir(parents=True, exist_ok=True)
    (TABLES / f"{corner}.json").write_text(json.dumps(table))
    return table


def load(corner="typical"):
    path = TABLES / f"{corner}.json"
    return json.loads(path.read_text()) if path.exists() else build(corner)


def _interpolate(rows, gm_id, key):
    """Value of key at the given gm/ID, on the falling branch of gm/ID against VGS."""
    rows = [row for row in rows if row["vgs"] > 0.05]
    peak = max(range(len(rows)), key=lambda index: rows[index]["gm_id"])
    branch = rows[peak:]
    if not branch[-1]["gm_id"] <= gm_id <= branch[0]["gm_id"]:
        raise ValueError(f"gm/ID {gm_id} outside {branch[-1]['gm_id']:.1f} to {branch[0]['gm_id']:.1f}")
    for high, low in zip(branch, branch[1:]):
        if low["gm_id"] <= gm_id <= high["gm_id"]:
            share = (high["gm_id"] - gm_id) / (high["gm_id"] - low["gm_id"])
            return high[key] + share * (low[key] - high[key])
    raise ValueError("no bracket")


def lookup(kind, length, gm_id, key, corner="typical"):
    return _interpolate(load(corner)[kind][str(length)], gm_id, key)


def width_um(kind, length, gm_id, current, corner="typical"):
    """Width that carries current (A) at gm/ID (1/V), rounded up to 10 nm."""
    return math.ceil(current / lookup(kind, length, gm_id, "id_w", corner) * 100) / 100


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical", choices=sorted(spicerun.SECTIONS))
    corner = parser.parse_args().corner
    table = build(corner)
    for kind in table:
        for length in LENGTHS:
            print(f"{kind} L={length:<4} id/w at gm/ID 15: {lookup(kind, length, 15, 'id_w', corner) * 1e6:8.4f} uA/um"
                  f"  gm/gds {lookup(kind, length, 15, 'gm_gds', corner):6.1f}  fT {lookup(kind, length, 15, 'ft', corner) / 1e9:6.2f} GHz")


if __name__ == "__main__":
    main()
