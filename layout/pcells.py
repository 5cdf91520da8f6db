# Kit device cells
#
# Run by KLayout: klayout -zz -r layout/pcells.py -rd spec=LIST -rd out=FOLDER
# Each line of LIST is "name pcell w l ng". Every device is made in a layout of its own,
# because the kit's PCells misbehave when several variants share one layout.

import os
import pya

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("pcells: library SG13_dev not found, check KLAYOUT_PATH")

with open(spec) as handle:
    lines = [line.split() for line in handle if line.strip()]

for name, pcell, width, length, fingers in lines:
    layout = pya.Layout()
    layout.dbu = 0.001
    if pcell == "cmim":
        parameters = {"w": width + "u", "l": length + "u"}
    else:
        parameters = {"w": width + "u", "l": length + "u", "ng": fingers}
    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    if variant is None:
        raise SystemExit(f"pcells: {pcell} {parameters} was not drawn")
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)
    top.write(os.path.join(out, name + ".gds"))
    print(f"pcells: {name} {pcell} w={width}u l={length}u ng={fingers}")
