# ---------------------------------------------------------------------------
# plot_layout.py   PNGs of the drawn blocks from their GDS
# ---------------------------------------------------------------------------
# Generates doc/hacor_core_layout.png, doc/hacor_fb_layout.png,
# doc/hacor_tsw_layout.png, doc/hacor_bias_layout.png and
# doc/hacor_bg_layout.png. Run from the project's root with
# $PYTHON_EXE doc/plot_layout.py after make layout.

import os
import sys

import klayout.lay as lay

#          GDS                              PNG                          width  height
LAYOUTS = [
    ("build/layout/hacor_core.gds", "doc/hacor_core_layout.png", 1000, 720),
    ("build/layout/hacor_fb.gds",   "doc/hacor_fb_layout.png",    400, 800),
    ("build/layout/hacor_tsw.gds",  "doc/hacor_tsw_layout.png",   720, 240),
    ("build/layout/hacor_bias.gds", "doc/hacor_bias_layout.png",  960, 720),
    ("build/layout/hacor_bg.gds",   "doc/hacor_bg_layout.png",    800, 800),
]


def plot(gds, png, width, height, layers):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"wrote {png}")


def main():
    missing = [gds for gds, _, _, _ in LAYOUTS if not os.path.exists(gds)]
    if missing:
        sys.exit(f"{', '.join(missing)} missing: run make layout first")
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    for gds, png, width, height in LAYOUTS:
        plot(gds, png, width, height, layers)


if __name__ == "__main__":
    main()
