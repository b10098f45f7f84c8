# Run as: klayout -zz -rd request=FILE -rd output=FILE -r device_library.py
import json

import pya

with open(request) as stream:
    cells = json.load(stream)["cells"]

scratch = pya.Layout()
scratch.technology_name = "sg13g2"
if pya.Library.library_by_name("SG13_dev", "sg13g2") is None:
    raise RuntimeError("device library: the kit's SG13_dev library is not loaded (is KLAYOUT_PATH set?)")

library = pya.Layout()
library.dbu = scratch.dbu
for entry in cells:
    variant = scratch.create_cell(entry["device"], "SG13_dev", entry["parameters"])
    if variant is None:
        raise RuntimeError(f"device library: SG13_dev has no PCell {entry['device']}")
    static = library.create_cell(entry["name"])
    static.copy_tree(variant)

library.write(output)
print(f"device library: wrote {len(cells)} cells to {output}")
