import os
import sys

import klayout.lay as lay


def main(src, dst, width=1000):
    view = lay.LayoutView()
    view.load_layout(src, True)
    if not os.environ.get("PDK_ROOT"):
        sys.exit("png: PDK_ROOT is not set: export it as the folder that holds the ihp-sg13g2 kit")
    lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.exists(lyp):
        sys.exit(f"png: the kit's layer properties are not at {lyp}")
    view.load_layer_props(lyp)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    height = int(width * box.height() / box.width()) + 1
    view.save_image(dst, width, height)
    print(f"png: {dst} {width}x{height}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *(int(a) for a in sys.argv[3:4]))
