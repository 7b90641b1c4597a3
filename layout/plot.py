import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
CELLS = ["gm_fc", "int1"]
HIDDEN = {(51, 0), (52, 0), (63, 0)}  # heat and text markers of the PCells
GAP = 10.0


def both():
    """One layout with the cells side by side, bottoms aligned."""
    layout = db.Layout()
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
    for name in CELLS:
        layout.read(str(ROOT / "build" / "gds" / f"{name}.gds"), options)
    top = layout.create_cell("frontend")
    x = 0.0
    for name in CELLS:
        cell = layout.cell(name)
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP
    return layout, top


def main():
    layout, top = both()
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    index = view.show_layout(layout, False)
    view.cellview(index).cell = top
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.zoom_fit()
    out = ROOT / "doc" / "layout_frontend.png"
    box = top.dbbox()
    width = 1600
    view.save_image(str(out), width, int(width * box.height() / box.width()) + 40)
    print(f"wrote {out.relative_to(ROOT)} ({out.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
