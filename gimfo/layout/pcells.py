import json
import os

import pya

request = json.loads(open(os.environ["GIMFO_DEVICES"]).read())

if pya.Library.library_by_name("SG13_dev", "sg13g2") is None:
    raise SystemExit("pcells: the library SG13_dev is not loaded, check KLAYOUT_PATH")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

# each variant is copied into a static cell, so the second stage reads plain
# geometry, and named once the library proxies are gone
copies = {}
for entry in request["devices"]:
    variant = layout.create_cell(entry["pcell"], "SG13_dev", entry["params"])
    if variant is None:
        raise SystemExit(f"pcells: SG13_dev has no PCell {entry['pcell']}")
    cell = layout.create_cell(f"copy{len(copies)}")
    cell.copy_tree(variant)
    if cell.bbox().empty():
        raise SystemExit(f"pcells: {entry['name']} came out empty")
    copies[entry["name"]] = cell.cell_index()

for cell in list(layout.each_cell()):
    if cell.is_proxy():
        layout.delete_cell(cell.cell_index())
for name, index in copies.items():
    layout.cell(index).name = name

options = pya.SaveLayoutOptions()
options.format = "GDS2"
options.write_context_info = False
layout.write(request["output"], options)
