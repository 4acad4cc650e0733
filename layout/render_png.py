"""Small PNG of a drawn block, in the kit's layer colours"""
import os
import sys

import klayout.lay as lay

def main():
    if len(sys.argv) != 3:
        sys.exit("usage: render.py CELL.gds OUT.png")
    gds, png = sys.argv[1], sys.argv[2]
    if not os.path.isfile(gds):
        sys.exit(f"render: no layout {gds}")
    props = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(props)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, 800, 600)

main()
