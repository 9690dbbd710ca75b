import sys

import klayout.db as db

# magic writes rppd without the EXTBlock (111/0) that lvs needs, so it is drawn over each body, as
# wide as the SalBlock and as long as the poly
for path in sys.argv[1:]:
    layout = db.Layout()
    layout.read(path)
    salblock = layout.layer(28, 0)
    poly = [layout.layer(5, 0), layout.layer(128, 0)]
    extblock = layout.layer(111, 0)
    resistors = [c for c in layout.each_cell() if c.name.startswith("rppd")]
    if not resistors:
        sys.exit(f"layout/extblock.py: no rppd cell in {path}")
    for cell in resistors:
        if cell.parent_cells() == 0:
            sys.exit(f"layout/extblock.py: {cell.name} in {path} is not placed")
        s = cell.bbox_per_layer(salblock)
        p = db.Box()
        for layer in poly:
            p += cell.bbox_per_layer(layer)
        if s.empty() or p.empty():
            sys.exit(f"layout/extblock.py: {cell.name} in {path} has no SalBlock or no poly")
        if p.height() >= p.width():
            body = db.Box(s.left, p.bottom, s.right, p.top)
        else:
            body = db.Box(p.left, s.bottom, p.right, s.top)
        cell.shapes(extblock).clear()
        cell.shapes(extblock).insert(body)
        print(f"extblock {path} {cell.name}: {body.width() * layout.dbu:.2f} x {body.height() * layout.dbu:.2f} um")
    layout.write(path)
