import sys

import klayout.db
import klayout.lay

gds, picture = sys.argv[1], sys.argv[2]
view = klayout.lay.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(picture, 700, 800)
