import json
import sys

import klayout.db as db

# Reads {"file.gds": {"cell": name, "shapes": {"layer/datatype": [[x1, y1, x2, y2], ...]}}}
# from stdin, boxes in um, and writes one GDS per file.
for path, case in json.load(sys.stdin).items():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(case["cell"])
    for key, boxes in case["shapes"].items():
        number, datatype = (int(part) for part in key.split("/"))
        index = layout.layer(number, datatype)
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    layout.write(path)
