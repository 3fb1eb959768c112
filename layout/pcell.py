import json
import pya

parameters = json.loads(params)

layout = pya.Layout()
layout.technology_name = "sg13g2"
library_cell = layout.create_cell(pcell, "SG13_dev", parameters)
if library_cell is None:
    raise SystemExit(f"no PCell {pcell} in SG13_dev")

top = layout.create_cell(name)
top.insert(pya.CellInstArray(library_cell.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(output)
