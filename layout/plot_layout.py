"""Layout picture"""

import os
import sys

import klayout.lay as lay


def main(gds, png, width=450):
    print(f"plot_layout: reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # keep the picture's proportions, so a tall cell is not squeezed
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)
    print(f"plot_layout: wrote {png} ({width} x {height}, {os.path.getsize(png) // 1024} kB)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: $PYTHON_EXE layout/plot_layout.py build/gds/integrator1.gds doc/integrator1_layout.png")
    main(sys.argv[1], sys.argv[2])
