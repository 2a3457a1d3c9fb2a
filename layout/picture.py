# Renders build/layout/core.gds to docs/core_layout.png (make picture); the PNG is generated.
import os
import klayout.db as db
import klayout.lay as lay

lyp = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')
view = lay.LayoutView()
view.load_layout('build/layout/core.gds')
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image('docs/core_layout.png', 1400, 420)
print('wrote docs/core_layout.png')
