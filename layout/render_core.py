"""Renders the drawn core to a small PNG with the kit's layer colours."""
import os
import sys

import pya

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
HIDDEN = {(40, 0), (51, 0), (63, 0), (32, 0)}


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/rigmac_core.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/rigmac_core.png"
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        if (props.source_layer, props.source_datatype) in HIDDEN or props.source_datatype not in (0, 25):
            props.visible = False
            view.set_layer_properties(it, props)
        it.next()
    box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    width = 800
    view.save_image(png, width, int(width * box.height() / box.width()))
    print(f"wrote {png}: {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    main()
