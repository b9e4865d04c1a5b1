# ---------------------------------------------------------------------------
# plot_layout.py   PNG of the drawn core from its GDS
# ---------------------------------------------------------------------------
# Generates doc/hacor_core_layout.png. Run from the project's root with
# $PYTHON_EXE doc/plot_layout.py after make layout.

import os
import sys

import klayout.lay as lay

GDS = "build/layout/hacor_core.gds"
PNG = "doc/hacor_core_layout.png"
WIDTH = 1000
HEIGHT = 720


def main():
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing: run make layout first")
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(PNG, WIDTH, HEIGHT)
    print(f"wrote {PNG}")


if __name__ == "__main__":
    main()
