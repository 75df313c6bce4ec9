"""Draw a small PNG of a GDS layout with KLayout's Python module.

    $PYTHON_EXE scripts/layout_png.py build/layout/sampler.gds doc/layout_sampler.png [--width 900]

The top cell is drawn flat with the kit's layer colours (sky130A.lyp under $PDK_ROOT), fill
and text layers hidden, on a white background, and saved as an indexed-colour PNG so the file
stays small enough to commit.
"""

import argparse
import os
import sys


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("gds", help="the GDS file")
    p.add_argument("png", help="the PNG to write")
    p.add_argument("--width", type=int, default=900, help="image width in pixels (default 900)")
    p.add_argument("--cell", help="cell to draw (default: the top cell)")
    p.add_argument("--lyp", help="layer properties (default: $PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp)")
    args = p.parse_args(argv)

    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError:
        sys.exit("layout_png: needs KLayout's Python module (run with $PYTHON_EXE)")

    if not os.path.isfile(args.gds):
        sys.exit(f"layout_png: no file {args.gds}")
    lyp = args.lyp or os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    idx = view.load_layout(args.gds, True)
    layout = view.cellview(idx).layout()
    if args.cell:
        view.cellview(idx).cell_name = args.cell
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    else:
        view.add_missing_layers()
    view.max_hier()

    # hide the layers that only clutter a thumbnail: text, pins, boundaries, fill
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        name = (node.name or "").lower()
        src = node.source
        hide = any(w in name for w in ("text", "label", "pin", "boundary", "fill", "dummy", "block"))
        if "/5" in src or "/16" in src or "/28" in src or src.startswith("235/"):
            hide = True
        if hide:
            node.visible = False
        it.next()

    # frame the cell's own box with a small margin, at the cell's aspect ratio
    cell = view.cellview(idx).cell
    box = cell.dbbox()
    margin = 0.03 * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    height = max(100, int(round(args.width * box.height() / max(box.width(), 1e-9))))
    view.resize(args.width, height)
    view.zoom_box(box)
    tmp = args.png + ".tmp.png"
    view.save_image(tmp, args.width, height)
    del layout

    # reduce to a palette so the thumbnail stays small
    try:
        from PIL import Image
        img = Image.open(tmp).convert("RGB")
        img = img.quantize(colors=48, method=Image.Quantize.MEDIANCUT)
        img.save(args.png, optimize=True)
        os.remove(tmp)
    except ImportError:
        os.replace(tmp, args.png)
    print(f"layout_png: {args.png} ({os.path.getsize(args.png) // 1024} kB, {args.width}x{height})")


if __name__ == "__main__":
    main()
