"""Renders the drawn leaf blocks side by side into one PNG, with KLayout."""
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

SCALE_PX_PER_UM = 4.0
GAP_UM = 20.0
LABEL_UM = 7.0


CAPTION_LAYER = (255, 0)


def main(output, layer_properties, *gds_files):
    merged = db.Layout()
    merged.dbu = 0.001
    top = merged.create_cell("core")
    x_um = 0.0
    names = []
    # Text is drawn as polygons, because the view's own text needs a font that the batch renderer may lack.
    font = db.TextGenerator.default_generator()
    captions = top.shapes(merged.layer(*CAPTION_LAYER))
    for path in gds_files:
        source = db.Layout()
        source.read(path)
        cell = source.top_cell()
        target = merged.create_cell(cell.name)
        target.copy_tree(cell)
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x_um - box.left, -box.bottom)))
        names.append(f"{cell.name} ({box.width():.0f} x {box.height():.0f} um)")

        # BLOCK LABEL
        label = font.text(cell.name, merged.dbu, LABEL_UM)
        label.move(int(x_um / merged.dbu), int(-1.6 * LABEL_UM / merged.dbu))
        captions.insert(label)
        x_um += max(box.width(), LABEL_UM * 0.8 * len(cell.name)) + GAP_UM

    # CAPTION
    caption = f"Leaf blocks as drawn by layout/*.tcl, rendered by layout/plot.py: {', '.join(names)}"
    text = font.text(caption, merged.dbu, LABEL_UM * 0.6)
    text.move(0, int(-3.4 * LABEL_UM / merged.dbu))
    captions.insert(text)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(merged, False)
    view.active_cellview_index = index
    view.load_layer_props(layer_properties)
    caption_props = lay.LayerPropertiesNode()
    caption_props.source = f"{CAPTION_LAYER[0]}/{CAPTION_LAYER[1]}@1"
    caption_props.fill_color = caption_props.frame_color = 0x000000
    caption_props.dither_pattern = 0
    view.insert_layer(view.end_layers(), caption_props)
    view.max_hier()
    view.zoom_fit()
    bbox = top.dbbox()
    width = int(bbox.width() * SCALE_PX_PER_UM) + 40
    height = int(bbox.height() * SCALE_PX_PER_UM) + 40
    view.save_image(output, width, height)
    print(f"{output}: {', '.join(names)}")


if __name__ == "__main__":
    main(*sys.argv[1:])
