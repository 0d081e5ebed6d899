import os
import sys

import klayout.db as db
import klayout.lay as lay

# PAGE WITH PICTURE
# The committed datasheet is text only, so that the rebuilt one can be compared
# word by word. This page adds the layout, drawn with the kit's layer colours,
# and goes to build/ alone.

WIDTH_PIXELS = 1200


def fail(message):
    sys.stderr.write(f"picture: {message}\n")
    sys.exit(1)


def render(gds, layers, png):
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{gds} holds {len(tops)} top cells, not one")
    box = tops[0].bbox()
    if box.empty():
        fail(f"{gds} holds no shapes")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    height = max(1, round(WIDTH_PIXELS * box.height() / box.width()))
    view.save_image(png, WIDTH_PIXELS, height)
    return tops[0].name


def main(arguments):
    if len(arguments) != 4:
        sys.stderr.write("usage: python char/picture.py GDS DATASHEET LAYERS OUTDIR\n")
        sys.exit(2)
    gds, datasheet, layers, outdir = arguments
    for path, what in ((gds, "GDS"), (datasheet, "datasheet"), (layers, "layer properties")):
        if not os.path.isfile(path):
            fail(f"no {what} {path}")
    os.makedirs(outdir, exist_ok=True)
    name = os.path.splitext(os.path.basename(datasheet))[0]
    cell = render(gds, layers, os.path.join(outdir, f"{name}.png"))
    if cell != name:
        fail(f"{gds} holds {cell}, and the datasheet is of {name}")
    with open(datasheet, encoding="utf-8") as stream:
        lines = stream.read().split("\n")
    title = next((at for at, line in enumerate(lines) if line.startswith("# ")), None)
    if title is None:
        fail(f"{datasheet} has no title line")
    picture = ["", f"![Layout of {name}]({name}.png)"]
    with open(os.path.join(outdir, f"{name}.md"), "w", encoding="utf-8") as stream:
        stream.write("\n".join(lines[:title + 1] + picture + lines[title + 1:]))


if __name__ == "__main__":
    main(sys.argv[1:])
