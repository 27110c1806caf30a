# ----------------------------------------------------------------------------
# break_row.py    removes one end cap of a row from a database
# ----------------------------------------------------------------------------

import sys

import odb

source, target, row_name, end = sys.argv[1:5]
database = odb.dbDatabase.create()
odb.read_db(database, source)
block = database.getChip().getBlock()
row = next(row for row in block.getRows() if row.getName() == row_name)
box = row.getBBox()
caps = [inst for inst in block.getInsts() if inst.getMaster().getName() == "elmw_hv_tap_1"
        and inst.getBBox().yMin() >= box.yMin() and inst.getBBox().yMax() <= box.yMax()]
chosen = min(caps, key=lambda inst: inst.getBBox().xMin()) if end == "left" else max(caps, key=lambda inst: inst.getBBox().xMax())
odb.dbInst.destroy(chosen)
odb.write_db(database, target)
print(f"removed the {end} end cap of {row_name}")
