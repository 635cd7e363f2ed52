# Picture of a drawn cell

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

# layers shown, bottom first: name, layer, colour
SHOWN = [
    ("NWell", (31, 0), 0xB0B0B0),
    ("Activ", (1, 0), 0x00C000),
    ("GatPoly", (5, 0), 0xD00000),
    ("Metal1", (8, 0), 0x2060FF),
    ("Metal2", (10, 0), 0xE0A000),
    ("Metal3", (30, 0), 0xC000C0),
    ("Metal4", (50, 0), 0x00B0B0),
]
TITLE = (250, 0)


def say(text):
    print(f"plot: {text}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Render a GDS cell to a PNG with its name and size.")
    parser.add_argument("gds", nargs="?", default=str(ROOT / "build" / "gds" / "ccii.gds"))
    parser.add_argument("png", nargs="?", default=str(ROOT / "doc" / "ccii_layout.png"))
    parser.add_argument("--width", type=int, default=1200, help="image width in pixels")
    arguments = parser.parse_args()

    if not Path(arguments.gds).is_file():
        say(f"error: {arguments.gds} is missing, run make gds first")
        return 2
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(arguments.gds, False)
    layout = view.cellview(index).layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        say(f"error: {arguments.gds} has {len(tops)} top cells")
        return 2
    top = tops[0]
    box = top.dbbox()
    title = f"{top.name}  {box.width():.1f} x {box.height():.1f} um"

    # write the title above the cell and a legend below it, as polygons
    size = box.height() / 14
    font = db.TextGenerator.default_generator()
    title_layer = layout.layer(*TITLE)
    glyphs = font.text(title, layout.dbu, size)
    glyphs.move(db.Point(int(box.left / layout.dbu), int((box.top + size * 0.6) / layout.dbu)))
    top.shapes(title_layer).insert(glyphs)
    x = box.left
    y = box.bottom - 1.6 * size
    for name, pair, _ in SHOWN:
        top.shapes(layout.layer(*pair)).insert(db.DBox(x, y, x + size, y + size))
        label = font.text(name, layout.dbu, size * 0.7)
        label.move(db.Point(int((x + 1.3 * size) / layout.dbu), int((y + 0.15 * size) / layout.dbu)))
        top.shapes(title_layer).insert(label)
        x += (len(name) * 0.7 * 0.75 + 2.5) * size

    # show the main layers, outlined and lightly filled
    view.clear_layers()
    for name, (number, datatype), colour in SHOWN + [("title", TITLE, 0x000000)]:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 0 if name == "title" else 2
        properties.width = 1
        view.insert_layer(view.end_layers(), properties)

    view.max_hier()
    frame = top.dbbox().enlarged(size, size)
    view.zoom_box(frame)
    height = int(arguments.width * frame.height() / frame.width())
    Path(arguments.png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(arguments.png, arguments.width, height, 0, 0, 0, db.DBox(), False)
    say(f"{title}, {arguments.width} x {height} px, {Path(arguments.png).stat().st_size // 1024} kB in {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
