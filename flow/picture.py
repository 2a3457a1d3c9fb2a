# The routed controller's picture, docs/controller_layout.png (generated; make flow-picture)
import os
import klayout.db as db
import klayout.lay as lay

gds = os.environ.get('FLOW_GDS', 'build/flow/results/ihp-sg13g2/trim_sar/base/6_final.gds')
png = 'docs/controller_layout.png'
if not os.path.isfile(gds):
    raise SystemExit('flow/picture.py: no %s (run make flow first)' % gds)
lyp = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')

layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
if top.name != 'trim_sar':
    raise SystemExit('flow/picture.py: top cell %s, not trim_sar' % top.name)
# Vias streamed without their LEF views would be missing silently: insist on some Via1.
via1 = layout.find_layer(19, 0)
if via1 is None or top.begin_shapes_rec(via1).at_end():
    raise SystemExit('flow/picture.py: %s has no Via1 shapes' % gds)

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 800)
print('wrote %s' % png)
