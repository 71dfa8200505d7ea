"""Draw a PNG of the channel's top cell from the GDS, with the kit's layer colours (make layout_plot).

    $PYTHON_EXE tools/render_layout.py build/layout/pemlin.gds doc/plots/layout.png
"""
import os
import sys

import klayout.lay as lay


def main(gds, png, width=700, height=700):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(properties)
    cell_view = view.active_cellview()
    cell_view.cell = cell_view.layout().cell("pemlin_channel")
    view.zoom_fit()
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    view.save_image(png, width, height)
    print(f"wrote {png}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
