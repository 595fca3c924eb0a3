# Runs inside `klayout -zz -r`, where the SG13_dev library exists. Reads the job file
# named by -rd job=PATH and writes each leaf as a static cell to -rd out=PATH.
import json

import klayout.db as db

with open(job) as handle:  # noqa: F821 (set by klayout -rd)
    leaves = json.load(handle)["leaves"]

library = db.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("error: the SG13_dev library is not loaded (KLAYOUT_PATH)")

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

for leaf in leaves:
    variant = layout.create_cell(leaf["pcell"], "SG13_dev", leaf["params"])
    if variant is None:
        raise SystemExit(f"error: no PCell {leaf['pcell']} in SG13_dev")
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    static.name = leaf["name"]

for name in [leaf["name"] for leaf in leaves]:
    layout.cell(name).flatten(True)

options = db.SaveLayoutOptions()
options.format = "GDS2"
options.write_context_info = False
options.gds2_write_timestamps = False
keep_cells = [layout.cell(leaf["name"]).cell_index() for leaf in leaves]
options.clear_cells()
for index in keep_cells:
    options.add_this_cell(index)
layout.write(out, options)  # noqa: F821
