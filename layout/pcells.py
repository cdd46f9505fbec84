# ==============================================================================
# pcells.py : kit PCell variants for the layout scripts
# ==============================================================================
# Run as: klayout -zz -r layout/pcells.py -rd spec=LIST.json -rd out=CELLS.gds
# with KLAYOUT_PATH set to the kit's klayout folder. Each variant is made in
# turn and written flat under its own name.
import json

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    raise SystemExit("SG13_dev PCell library not found (KLAYOUT_PATH)")

with open(spec) as handle:                                 # noqa: F821 (from -rd)
    variants = json.load(handle)

for variant in variants:
    variant_cell = layout.create_cell(variant["kind"], "SG13_dev", variant["params"])
    if variant_cell is None:
        raise SystemExit(f"PCell {variant['kind']} not made")
    flat = layout.create_cell(variant["name"])
    flat.copy_tree(variant_cell)
    flat.flatten(True)

names = {variant["name"] for variant in variants}
keep = [layout.cell(name).cell_index() for name in names]
options = pya.SaveLayoutOptions()
options.clear_cells()
for index in keep:
    options.add_cell(index)
layout.write(out, options)                                 # noqa: F821 (from -rd)
