# ------------------------------------------------------------------------------
# pcell.py: one SG13_dev PCell written flat to GDS
# ------------------------------------------------------------------------------
# klayout -zz -r layout/pcell.py -rd name=NAME -rd parameters=JSON -rd cell=CELL -rd out=OUT.gds

import json
import os
import sys

import pya

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KLAYOUT, "python"))
sys.path.append(os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python"))

import sg13g2_pycell_lib  # noqa: E402  registers the library SG13_dev

# one instance, flattened
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(cell)  # noqa: F821  cell, name, parameters and out come from -rd
device = layout.create_cell(name, "SG13_dev", json.loads(parameters))  # noqa: F821
if device is None:
    print(f"pcell.py: SG13_dev has no PCell {name}", file=sys.stderr)  # noqa: F821
    sys.exit(1)
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)

# A PCell that draws nothing has failed.
if top.bbox().empty():
    print(f"pcell.py: {name} {parameters} drew nothing", file=sys.stderr)  # noqa: F821
    sys.exit(1)
layout.write(out)  # noqa: F821
