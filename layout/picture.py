# Renders the drawn core and the macro's floorplan to docs/ (make picture); the PNGs are generated:
# docs/core_layout.png from build/layout/skarn_core.gds, and docs/macro_floorplan.png with the
# trim controller (the flow's 6_final.gds) placed beside skarn_core, 40 um to its right.
import os
import klayout.db as db
import klayout.lay as lay

LYP = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')
CORE = 'build/layout/skarn_core.gds'
FLOW = os.environ.get('FLOW_GDS', 'build/flow/results/ihp-sg13g2/trim_sar/base/6_final.gds')
GAP = 40.0


def save(path, png, w, h):
    view = lay.LayoutView()
    view.load_layout(path)
    view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, w, h)
    print('wrote %s' % png)


for need in (CORE, FLOW):
    if not os.path.isfile(need):
        raise SystemExit('layout/picture.py: no %s (make layout; make flow)' % need)
save(CORE, 'docs/core_layout.png', 900, 1080)

macro = db.Layout()
macro.read(CORE)
core = macro.top_cell()
if core.name != 'skarn_core':
    raise SystemExit('layout/picture.py: top cell %s, not skarn_core' % core.name)
flow = db.Layout()
flow.read(FLOW)
if flow.top_cell().name != 'trim_sar':
    raise SystemExit('layout/picture.py: top cell %s, not trim_sar' % flow.top_cell().name)
sar = macro.create_cell('trim_sar')
sar.copy_tree(flow.top_cell())
top = macro.create_cell('skarn_lna_floorplan')
top.insert(db.DCellInstArray(core.cell_index(), db.DTrans()))
cb, sb = core.dbbox(), sar.dbbox()
top.insert(db.DCellInstArray(sar.cell_index(), db.DTrans(cb.right + GAP - sb.left, cb.top - sb.top)))
os.makedirs('build/layout', exist_ok=True)
macro.write('build/layout/floorplan.gds')
save('build/layout/floorplan.gds', 'docs/macro_floorplan.png', 1100, 1000)
