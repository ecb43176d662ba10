import os
import sys

import klayout.db
import klayout.lay

gds, png = sys.argv[1], sys.argv[2]
view = klayout.lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, 480, 600, 0, 0, 0, klayout.db.DBox(), False)
