#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# layout_png.py    plot of the drawn core for the datasheet
# -----------------------------------------------------------------------------
# Run with klayout -b -r tools/layout_png.py -rd gds=... -rd png=... -rd lyp=...
import pya

WIDTH = 800
HEIGHT = 640

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
