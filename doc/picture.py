import argparse
import math
import sys

import klayout.db as db
import klayout.lay as lay

# name, gds layer and datatype, fill colour, stipple index
LAYERS = (
    ("nwell", 64, 20, 0xb8d4ee, 2),
    ("diff", 65, 20, 0x2ca25f, 5),
    ("tap", 65, 44, 0x7a5230, 12),
    ("poly", 66, 20, 0xd7301f, 9),
    ("licon", 66, 44, 0x252525, 0),
    ("li1", 67, 20, 0x8856a7, 13),
    ("mcon", 67, 44, 0x54278f, 0),
    ("met1", 68, 20, 0x2171b5, 4),
    ("via", 68, 44, 0xe6550d, 0),
    ("met2", 69, 20, 0xe7298a, 8),
    ("via2", 69, 44, 0x636363, 12),
    ("met3", 70, 20, 0xbcbd22, 10),
)
LABEL = (1000, 0)
LIMIT = 300_000


class PictureError(Exception):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise PictureError(f"the GDS {path} cannot be read: {error}") from error

    tops = layout.top_cells()
    if not tops:
        raise PictureError(f"the GDS {path} holds no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise PictureError(f"the GDS {path} holds {len(tops)} top cells ({names}), not one")
    top = tops[0]
    if top.bbox().empty():
        raise PictureError(f"the cell {top.name} of {path} is empty")

    shown = []
    for name, number, datatype, colour, stipple in LAYERS:
        index = layout.find_layer(number, datatype)
        if index is not None and not top.begin_shapes_rec(index).at_end():
            shown.append((name, number, datatype, colour, stipple))
    if not shown:
        raise PictureError(f"the cell {top.name} of {path} has no shapes on the layers drawn")
    return layout, top, shown


def add_legend(layout, top, shown):
    """A swatch on each shown layer with its name in rows under the cell."""
    box = top.dbbox()
    size = max(box.width(), box.height()) / 60
    pitch = 8 * size
    across = max(1, int(box.width() // pitch))
    glyphs = db.TextGenerator.default_generator()
    label = layout.layer(*LABEL)
    for place, (name, number, datatype, _, _) in enumerate(shown):
        x = box.left + (place % across) * pitch
        y = box.bottom - 2 * size * (place // across + 1)
        top.shapes(layout.layer(number, datatype)).insert(db.DBox(x, y, x + size, y + size))
        text = glyphs.text(name, layout.dbu, size / glyphs.dheight())
        text.move(db.DVector(x + 1.5 * size, y).to_itype(layout.dbu))
        top.shapes(label).insert(text)


def render(layout, top, shown, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.show_layout(layout, False)
    view.active_cellview().cell = top
    view.max_hier()

    view.clear_layers()
    for name, number, datatype, colour, stipple in shown + [("label", *LABEL, 0x000000, 0)]:
        properties = lay.LayerPropertiesNode()
        properties.name = name
        properties.source = f"{number}/{datatype}@1"
        properties.fill_color = properties.frame_color = colour
        properties.dither_pattern = stipple
        view.insert_layer(view.end_layers(), properties)

    box = top.dbbox().enlarged(max(top.dbbox().width(), top.dbbox().height()) / 60)
    height = max(1, math.ceil(width * box.height() / box.width()))
    return view.get_pixels_with_options(width, height, 0, 1, 0, box).to_png_data()


def draw(gds, png, width):
    layout, top, shown = load(gds)
    add_legend(layout, top, shown)

    # the view takes over the layout and frees it with itself, so the name is read first
    name = top.name
    data = render(layout, top, shown, width)
    if len(data) >= LIMIT:
        raise PictureError(f"the picture of {name} takes {len(data)} bytes, {LIMIT} or more; give a smaller --width")
    try:
        with open(png, "wb") as handle:
            handle.write(data)
    except OSError as error:
        raise PictureError(f"the picture {png} cannot be written: {error}") from error
    print(f"{png}: {name}, {width} pixels across, {len(data)} bytes")


def main():
    parser = argparse.ArgumentParser(description="top view of a cell's layout as a PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600, help="pixels across, 1600 unless given")
    given = parser.parse_args()
    if given.width < 100:
        parser.error("--width must be 100 pixels or more")
    try:
        draw(given.gds, given.png, given.width)
    except PictureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
