"""Picture of a layout with the kit's layer colours: klayout -zz -r doc/layout_png.py -rd gds=... -rd png=..."""

import os
import sys

import klayout.lay as lay

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from bout import kit  # noqa: E402

# the layers a reader needs to tell the parts apart; fill, text and marker layers stay hidden
SHOWN = ("Activ", "GatPoly", "Cont", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1",
         "TopMetal2", "MIM", "EmWind", "PolyRes")


def main(gds, png, width=1200):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(str(kit.layer_file()))
    shown = {kit.layer(f"{name}.drawing") for name in SHOWN}
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        iterator.next()
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__" or "gds" in globals():
    main(globals().get("gds") or sys.argv[1], globals().get("png") or sys.argv[2])
