# The drawn core: each block as its own cell in build/layout/CELL.gds, and all of them side by
# side in build/layout/core.gds (for the picture). Run: make layout.
import os
import sys
import klayout.db as db
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bias  # noqa: E402
import comparator  # noqa: E402
import det_pair  # noqa: E402
import lna_stage1  # noqa: E402
import lna_stage2  # noqa: E402

CELLS = [('det_pair', det_pair.draw), ('comparator', comparator.draw),
         ('lna_stage1', lna_stage1.draw), ('lna_stage2', lna_stage2.draw), ('bias', bias.draw)]
GAP = 20.0     # um between the cells in core.gds

os.makedirs('build/layout', exist_ok=True)
core = db.Layout()
core.technology_name = 'sg13g2'
core.dbu = 0.001
top = core.create_cell('skarn_lna_core')
x = 0.0
for name, draw in CELLS:
    ly = db.Layout()
    ly.technology_name = 'sg13g2'
    ly.dbu = 0.001
    cell = draw(ly)
    ly.write('build/layout/%s.gds' % name)
    print('wrote build/layout/%s.gds' % name)
    copy = core.create_cell(name)
    copy.copy_tree(cell)
    box = copy.dbbox()
    top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + GAP
core.write('build/layout/core.gds')
print('wrote build/layout/core.gds')
