# ------------------------------------------------------------------------------
# pictures.py : PNG views of the built core layouts
# ------------------------------------------------------------------------------
#
# Usage: $PYTHON_EXE layout/pictures.py GDSDIR DOCDIR

import os
import sys

import klayout.lay as lay

BLOCKS = {
    "horvik_comparator":   "layout_comparator.png",
    "horvik_sr_latch":     "layout_sr_latch.png",
    "horvik_input_switch": "layout_input_switch.png",
}

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                                "tech", "sg13g2.lyp")


def render(gds, png):
    if not os.path.isfile(gds):
        raise SystemExit("pictures: no such file: %s" % gds)
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 900)
    print("wrote %s, %d bytes" % (png, os.path.getsize(png)))


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: pictures.py GDSDIR DOCDIR")
    gds_dir, doc_dir = sys.argv[1:]
    for cell, png in BLOCKS.items():
        render(os.path.join(gds_dir, cell + ".gds"), os.path.join(doc_dir, png))


if __name__ == "__main__":
    main()
