#!/usr/bin/env python3
"""Draw the column slice (build/layout/column.gds) as a PNG, on its side, with the kit's layer
colours: doc/img/column_layout.png. Usage: plot_layout.py LAYOUT.gds OUTPUT.png"""
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source = db.Layout()
    try:
        source.read(argv[1])
    except RuntimeError as err:
        print(f"plot_layout: {argv[1]}: {err}", file=sys.stderr)
        return 2
    column = source.cell("column")
    if column is None:
        print(f"plot_layout: {argv[1]} has no cell column", file=sys.stderr)
        return 2

    # the slice turned a quarter to the left, so the bottom (Q stage) lies at the left
    top = source.create_cell("column_on_its_side")
    top.insert(db.CellInstArray(column.cell_index(), db.Trans(db.Trans.R270, 0, 0)))
    with tempfile.TemporaryDirectory() as folder:
        turned = os.path.join(folder, "turned.gds")
        source.write(turned)
        view = lay.LayoutView()
        view.load_layout(turned)
        view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                           "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        view.set_config("bitmap-oversampling", "2")
        view.select_cell(view.active_cellview().layout().cell("column_on_its_side").cell_index(), 0)
        view.max_hier()
        view.zoom_fit()
        view.save_image(argv[2], 1600, 110)
    print(f"wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
