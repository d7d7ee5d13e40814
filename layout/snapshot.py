#!/usr/bin/env python3
"""Layout snapshot"""

import os
import sys

import pya

gds = globals().get("gds", "build/gds/int1.gds")
png = globals().get("png", "doc/int1-layout.png")
if not os.path.isfile(gds):
    print(f"snapshot failed: {gds} does not exist", file=sys.stderr)
    sys.exit(1)

# show every layer in the kit's colours
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

# write a small image
view.save_image(png, 800, 700)
print(f"wrote {png}")
