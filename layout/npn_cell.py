import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import pya
import sg13g2_pycell_lib  # noqa: F401, registers the SG13_dev library

nx, target = int(sys.argv[1]), sys.argv[2]
layout = pya.Layout()
layout.dbu = 0.001
device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
if device is None:
    sys.exit("SG13_dev has no npn13G2 PCell")
top = layout.create_cell(f"npn13G2_nx{nx}")
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
if top.bbox().empty():
    sys.exit(f"npn13G2 Nx={nx} came out empty")
layout.write(target)
