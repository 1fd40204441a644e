import json
import os

import pya

cases = json.load(open(os.environ["FC_CASES"]))
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("SG13_dev library not found; check KLAYOUT_PATH")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
for device, rows in cases.items():
    for row in rows:
        top = layout.create_cell(row["name"])
        pcell = layout.create_cell(device, "SG13_dev", row["kit"])
        if pcell is None:
            raise SystemExit(f"PCell {device} could not be made")
        top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
        top.flatten(True)
layout.write(os.environ["FC_OUT"])
