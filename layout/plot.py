import os
import pathlib
import sys

import klayout.lay as lay

# drawing layers only, so the plot shows the devices and the wiring
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (31, 0), (36, 0),
         (49, 0), (50, 0), (66, 0), (67, 0), (126, 0), (129, 0)}


def main(gds, png):
    if not pathlib.Path(gds).is_file():
        sys.exit(f"plot: {gds} not found (make layout writes it)")
    properties = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not properties.is_file():
        sys.exit(f"plot: {properties} not found")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(str(properties))
    view.max_hier()

    layout = view.cellview(0).layout()
    for layer in view.each_layer():
        info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
        layer.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.zoom_fit()
    view.save_image(png, 1600, 1000)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds PLOT.png")
    main(sys.argv[1], sys.argv[2])
