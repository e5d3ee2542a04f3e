import json

import pya

# Run as: klayout -zz -r layout/pcells.py -rd spec=SPEC.json -rd out=OUT.gds
# SPEC holds [name, pcell, {parameter: string}] rows; each row becomes one cell of OUT.
rows = json.load(open(spec))

layout = pya.Layout()
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    raise SystemExit("SG13_dev library not found (is KLAYOUT_PATH set?)")

for name, pcell, params in rows:
    declaration = library.layout().pcell_declaration(pcell)
    if declaration is None:
        raise SystemExit(f"no PCell {pcell}")
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        raise SystemExit(f"PCell {pcell} refused {params}")
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    cell.flatten(True)

layout.cleanup()
layout.write(out)
