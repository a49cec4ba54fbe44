# ----------------------------------------------------------------------
# datasheet_layout.py    layout pictures of the cells for the datasheet
# ----------------------------------------------------------------------
# Run by $PYTHON_EXE, whose KLayout module renders the extracted GDS.

import argparse
import glob
import os
import struct
import sys
import zlib

GENERATOR = "scripts/datasheet_layout.py (make datasheet)"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# pixels per um of the pictures under build/ and of the committed ones
BUILD_SCALE = 200
DOC_SCALE = 100
MARGIN_UM = 0.3

# Colours of the main layers, used when the kit has no layer properties
# file. The numbers are the kit's GDS layer and datatype.
PALETTE = [
    ("NWell",   31, 0, "#268c6b"),
    ("pSD",     14, 0, "#ccff99"),
    ("nSD",      7, 0, "#9a70ff"),
    ("Activ",    1, 0, "#00ff00"),
    ("GatPoly",  5, 0, "#bf4026"),
    ("Cont",     6, 0, "#00ffff"),
    ("Metal1",   8, 0, "#39bfff"),
    ("Via1",    19, 0, "#ccccff"),
    ("Metal2",  10, 0, "#ccccd9"),
]


class Failure(Exception):
    pass


def kit_properties(pdk_root):
    """The kit's KLayout layer properties file, or None"""
    found = sorted(glob.glob(os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout",
                                          "**", "*.lyp"), recursive=True))
    return found[0] if found else None


def palette_properties(view):
    import klayout.lay as lay
    view.clear_layers()
    for name, layer, datatype, colour in PALETTE:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = int(colour[1:], 16)
        node.frame_color = int(colour[1:], 16)
        node.dither_pattern = 5
        view.insert_layer(view.end_layers(), node)


def tagged(png, words):
    """PNG bytes with tEXt chunks of WORDS after the header chunk"""
    if png[:8] != b"\x89PNG\r\n\x1a\n" or png[12:16] != b"IHDR":
        raise Failure("KLayout wrote no PNG")
    end = 8 + 8 + struct.unpack(">I", png[8:12])[0] + 4
    chunks = b""
    for key, text in words:
        data = key.encode("latin-1") + b"\0" + text.encode("latin-1")
        chunks += struct.pack(">I", len(data)) + b"tEXt" + data \
            + struct.pack(">I", zlib.crc32(b"tEXt" + data) & 0xffffffff)
    return png[:end] + chunks + png[end:]


def render(gds, cell, properties, scale, path):
    import klayout.db as db
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = [item for item in layout.top_cells() if item.name == cell]
    if not top:
        raise Failure(f"{gds} holds no cell {cell}")
    view.cellview(index).cell = top[0]
    if properties:
        view.load_layer_props(properties)
    else:
        palette_properties(view)
    view.max_hier()

    box = top[0].dbbox().enlarged(MARGIN_UM, MARGIN_UM)
    view.zoom_box(box)
    width = int(round(box.width() * scale))
    height = int(round(box.height() * scale))
    scratch = path + ".partial"
    view.save_image(scratch, width, height)
    with open(scratch, "rb") as channel:
        png = channel.read()
    os.remove(scratch)
    source = "the kit's layer properties" if properties else "a fixed palette"
    png = tagged(png, [("Software", GENERATOR),
                       ("Source", f"{os.path.relpath(gds, ROOT)}, colours of {source}")])
    with open(path, "wb") as channel:
        channel.write(png)
    return width, height


def main():
    parser = argparse.ArgumentParser(description="layout pictures of the cells")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds-dir", default=os.path.join(ROOT, "build", "extracted"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "datasheet"))
    parser.add_argument("--doc", default=os.path.join(ROOT, "doc"))
    parser.add_argument("--palette", action="store_true",
                        help="the fixed palette even where the kit has a properties file")
    options = parser.parse_args()
    try:
        import klayout.lay  # noqa: F401
    except ImportError:
        print("datasheet_layout: no KLayout module in this Python; run it with $PYTHON_EXE",
              file=sys.stderr)
        return 1

    pdk_root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    properties = None if options.palette else kit_properties(pdk_root)
    os.makedirs(options.out, exist_ok=True)
    try:
        for cell in options.cells:
            gds = os.path.join(options.gds_dir, f"{cell}.gds")
            if not os.path.isfile(gds):
                raise Failure(f"no {gds}; run make lib first")
            size = render(gds, cell, properties, BUILD_SCALE, os.path.join(options.out, f"{cell}.png"))
            small = render(gds, cell, properties, DOC_SCALE,
                           os.path.join(options.doc, f"datasheet_{cell}.png"))
            print(f"datasheet_layout: {cell}: {size[0]} x {size[1]} and {small[0]} x {small[1]} px")
    except Failure as error:
        print(f"datasheet_layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
