import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 800
MARGIN = 0.03
TITLE_SPACE = 0.12


def layer_properties():
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    return path if os.path.isfile(path) else None


def plot(gds, png):
    if not os.path.isfile(gds):
        raise SystemExit(f"plot_layout: {gds}: no such file")
    view = lay.LayoutView()
    try:
        index = view.load_layout(gds, True)
    except RuntimeError as error:
        raise SystemExit(f"plot_layout: {gds}: unreadable ({error})")
    layout = view.cellview(index).layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"plot_layout: {gds}: {len(tops)} top cells, need one")
    top = tops[0]
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise SystemExit(f"plot_layout: {gds}: {top.name} is empty")

    # TITLE
    # The title is a text on a scratch layer of the loaded copy, so the view draws it with the
    # layers. The GDS on disk is not written.
    properties = layer_properties()
    if properties:
        view.load_layer_props(properties, True)
    title = f"{top.name}, {box.width():.2f} um x {box.height():.2f} um"
    title_layer = layout.layer(db.LayerInfo("title"))
    top.shapes(title_layer).insert(db.DText(title, db.DTrans(box.left, box.top + 0.6 * TITLE_SPACE * box.height())))
    view.add_missing_layers()

    # RENDER
    view.max_hier()
    for key, value in {"background-color": "#ffffff", "grid-visible": "false", "text-visible": "true",
                       "text-color": "#000000", "apply-text-trans": "false"}.items():
        view.set_config(key, value)
    frame = db.DBox(box.left, box.bottom, box.right, box.top + TITLE_SPACE * box.height())
    frame = frame.enlarged(MARGIN * box.width(), MARGIN * box.height())
    view.zoom_box(frame)
    height_px = max(100, round(WIDTH_PX * frame.height() / frame.width()))
    view.save_image(png, WIDTH_PX, height_px)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        raise SystemExit(f"plot_layout: {png} was not written")
    print(f"{png}: {title}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_layout.py GDS PNG")
    plot(sys.argv[1], sys.argv[2])
