"""Picture of the txdrv layout"""
import sys

import pya

gds = globals().get("gds", "build/gds/txdrv.gds")
png = globals().get("png", "doc/txdrv_layout.png")
lyp = globals().get("lyp", "")

# Draw every layer of the GDS with the kit's colours
try:
    view = pya.LayoutView()
    view.load_layout(gds, False)
    if lyp:
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, 900, 900)
    print(f"wrote {png}")
except Exception as exc:
    print(f"layout/render.py: {exc}", file=sys.stderr)
    sys.exit(1)
