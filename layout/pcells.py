#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pcells.py  one kit PCell written to GDS for the ladder
# ------------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/pcells.py NAME OUT.gds key=value ...
# Run once a PCell: the IHP library draws one device a process reliably.
import os
import sys

import klayout.db as db

sys.modules["pya"] = db
kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

name, out, *pairs = sys.argv[1:]
params = dict(pair.split("=", 1) for pair in pairs)

layout = db.Layout()
layout.dbu = 0.001
library = db.Library.library_by_name("SG13_dev")
declaration = library.layout().pcell_declaration(name)
values = [params.get(spec.name, spec.default) for spec in declaration.get_parameters()]
variant = layout.add_pcell_variant(library, declaration.id(), values)
top = layout.create_cell(os.path.splitext(os.path.basename(out))[0])
top.insert(db.CellInstArray(variant, db.Trans()))
top.flatten(True)
layout.write(out)
print(f"{name}: {top.name} {top.dbbox()}")
