# -----------------------------------------------------------------------------
# png.py  picture of a drawn block, from its GDS, in the kit's layer colours
# -----------------------------------------------------------------------------
# usage: $PYTHON_EXE layout/png.py build/gds/switch.gds doc/img/switch.png [WIDTH_PX]
#        (or klayout -zz -r layout/png.py -rd gds=... -rd png=...)
# The top cell is drawn flat in the kit's .lyp colours, contacts, vias and the PCells'
# annotation text hidden; a small PNG (about 1000 px wide, < 200 kB) for the datasheet.
# No GDS is committed, only this picture.
import os
import sys

try:
    import klayout.lay as lay
except ImportError:          # inside klayout -zz the module is pya
    import pya as lay

CUTS = {6, 19, 29, 49, 66, 125, 133}    # Cont, Via1..Via4, TopVia1, TopVia2: noise at this scale
NOTES = {51, 63}                        # the PCells' HeatTrans marker and annotation text
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def render(gds, png, width=1000):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "3")
    view.load_layout(gds, True)
    if not os.path.exists(LYP):
        raise SystemExit(f"png.py: the kit's layer properties are missing: {LYP}")
    view.load_layer_props(LYP)
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        if node.source_layer in CUTS | NOTES:
            node.visible = False
        it.next()
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    height = max(1, int(round(width * box.height() / box.width())))
    view.zoom_box(box)
    # file, width, height, line width, oversampling, resolution, target box, monochrome
    view.save_image_with_options(png, width, height, 1, 1, 0, box, False)


if __name__ == "__main__":
    args = sys.argv[1:]
    if not args and "gds" in globals():          # klayout -zz -rd gds=... -rd png=...
        args = [globals()["gds"], globals()["png"]]
    if len(args) not in (2, 3):
        raise SystemExit("usage: png.py IN.gds OUT.png [WIDTH_PX]")
    os.makedirs(os.path.dirname(os.path.abspath(args[1])), exist_ok=True)
    render(args[0], args[1], int(args[2]) if len(args) == 3 else 1000)
    print(f"png.py: {args[0]} -> {args[1]} ({os.path.getsize(args[1]) // 1024} kB)")
