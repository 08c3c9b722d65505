import sys

import klayout.db as db

kind, path = sys.argv[1:]
layout = db.Layout()
if kind == "two_top_cells":
    metal1 = layout.layer(68, 20)
    for name in ("left", "right"):
        layout.create_cell(name).shapes(metal1).insert(db.Box(0, 0, 1000, 1000))
elif kind != "no_cell":
    sys.exit(f"unknown structure '{kind}'")
layout.write(path)
