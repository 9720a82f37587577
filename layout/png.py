import os
import sys

import klayout.lay as lay

WIDTH_PX = 600
HEIGHT_PX = 900


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: png.py LAYOUT.gds OUT.png")
    if not os.path.exists(argv[1]):
        raise SystemExit(f"{argv[1]} not found")
    view = lay.LayoutView()
    view.load_layout(argv[1])
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(props):
        view.load_layer_props(props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(argv[2], WIDTH_PX, HEIGHT_PX)


if __name__ == "__main__":
    main(sys.argv)
