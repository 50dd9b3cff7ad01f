"""Layout picture of follower_amp."""

import os
import sys

import klayout.lay as lay

WIDTH_PX = 1400
HEIGHT_PX = 1200
MAX_BYTES = 300_000


def main(gds_path, png_path):
    print(f"layout-png: reading {gds_path}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds_path, True)

    # Colour the layers with the kit's own properties where they are found
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(props):
        view.load_layer_props(props)
        print(f"layout-png: layer colours from {props}")
    view.max_hier()
    view.zoom_fit()

    os.makedirs(os.path.dirname(png_path) or ".", exist_ok=True)
    view.save_image(png_path, WIDTH_PX, HEIGHT_PX)
    size = os.path.getsize(png_path)
    print(f"layout-png: wrote {png_path}, {size} bytes")
    if size > MAX_BYTES:
        print(f"layout-png: FAILED, {png_path} is over {MAX_BYTES} bytes", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: render.py LAYOUT.gds PICTURE.png", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
