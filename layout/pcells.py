import atexit
import json
import os
import shutil
import sys
import tempfile

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]
import klayout.db  # noqa: E402

# The kit's PCell library writes and deletes a fixed file in the temporary folder as it is
# imported, so two builds at once would race. Each build gets a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="pcells")
atexit.register(shutil.rmtree, tempfile.tempdir, ignore_errors=True)

# The kit's PCells import pya, which is the GUI's name for klayout.db.
sys.modules["pya"] = klayout.db
import sg13g2_pycell_lib  # noqa: E402,F401

requests, output = json.load(open(sys.argv[1])), sys.argv[2]
layout = klayout.db.Layout()
layout.dbu = 0.001

# ONE PCELL AT A TIME
for name, (pcell, parameters) in sorted(requests.items()):
    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    if variant is None:
        sys.exit(f"the kit has no PCell {pcell}")
    cell = layout.create_cell(name)
    cell.insert(klayout.db.CellInstArray(variant.cell_index(), klayout.db.Trans()))
    cell.flatten(True)

for cell in list(layout.each_cell()):
    if cell.name not in requests:
        layout.delete_cell(cell.cell_index())
layout.write(output)
