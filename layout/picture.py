import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "sky130A/libs.tech/klayout/tech/sky130A.lyp")
GAP = 10.0


def side_by_side(files):
    """one top cell with every file's top cell placed in a row, bottoms aligned"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    x = 0
    for path in files:
        part = db.Layout()
        part.read(path)
        source = part.top_cell()
        cell = layout.create_cell(source.name)
        cell.copy_tree(source)
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + int(GAP / layout.dbu)
    return layout


def main(png, files, size=900):
    with tempfile.TemporaryDirectory() as folder:
        gds = os.path.join(folder, "core.gds")
        side_by_side(files).write(gds)
        view = lay.LayoutView()
        view.set_config("background-color", "#000000")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        view.load_layout(gds, True)
        view.load_layer_props(LAYER_PROPERTIES)
        view.max_hier()
        view.zoom_fit()
        view.save_image(png, size, size // 3)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
