"""PNG picture of a GDS cell with the kit's layer colours (KLayout's Python module, klayout.lay).

    $PYTHON_EXE layout/plot.py build/gds/coa.gds doc/plots/coa_layout.png
"""
import os
import sys

import klayout.lay as lay

if not os.environ.get("PDK_ROOT"):
    sys.exit("layout/plot.py: PDK_ROOT is not set")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
# Drawn layers shown: wells, diffusion, poly, contacts, metals 1 to 5, MIM, TopMetal1.
SHOWN = {(31, 0), (1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (128, 0), (14, 0)}


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    for props in view.each_layer():
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = int(width * box.height() / box.width())
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
    print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
