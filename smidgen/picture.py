import argparse
import os
import struct
import zlib
from pathlib import Path

import klayout.lay as lay

from .build import GENERATORS, SCHEMATIC_ONLY

WIDTH = 1400                    # pixels
MARGIN = 1.04                   # zoom margin around the cell


def text_chunk(keyword, text):
    """A PNG tEXt chunk."""
    data = keyword.encode("latin-1") + b"\0" + text.encode("latin-1")
    return struct.pack(">I", len(data)) + b"tEXt" + data + struct.pack(">I", zlib.crc32(b"tEXt" + data))


def add_comment(path, text):
    """Insert a Comment chunk right after the PNG header chunk."""
    image = Path(path).read_bytes()
    if image[:8] != b"\x89PNG\r\n\x1a\n" or image[12:16] != b"IHDR":
        raise ValueError(f"{path} is not a PNG file")
    end = 8 + 12 + struct.unpack(">I", image[8:12])[0]
    Path(path).write_bytes(image[:end] + text_chunk("Comment", text) + image[end:])


def picture(gds, png, layer_properties=None):
    """Write a PNG of the top cell of gds, coloured with the kit's layer properties."""
    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"{gds} is missing; build the cells first")
    if layer_properties is None:
        layer_properties = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not Path(layer_properties).is_file():
        raise FileNotFoundError(f"the kit's layer properties are missing ({layer_properties})")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties))
    view.max_hier()
    top = view.active_cellview().layout().top_cell()
    extent = top.dbbox()
    if extent.empty():
        raise ValueError(f"{gds} holds no shapes")
    extent = extent.enlarged(extent.width() * (MARGIN - 1) / 2, extent.height() * (MARGIN - 1) / 2)
    height = max(200, round(WIDTH * extent.height() / extent.width()))
    view.zoom_box(extent)
    view.save_image(str(png), WIDTH, height)
    add_comment(png, f"Written by python -m smidgen.picture from the built {gds.name}")
    return png


def main():
    parser = argparse.ArgumentParser(prog="python -m smidgen.picture", description="Write a PNG of each built cell.")
    parser.add_argument("cells", nargs="*", help="cells to draw (default: every cell that build writes)")
    parser.add_argument("--gds", default="build/gds", help="folder of the built GDS")
    parser.add_argument("--out", default="doc/images", help="folder for the pictures")
    args = parser.parse_args()
    Path(args.out).mkdir(parents=True, exist_ok=True)
    for name in args.cells or [name for name in GENERATORS if name not in SCHEMATIC_ONLY]:
        print(f"wrote {picture(Path(args.gds) / f'{name}.gds', Path(args.out) / f'{name}.png')}")


if __name__ == "__main__":
    main()
