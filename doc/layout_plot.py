"""Writes doc/frontend_layout.png from the drawn front end (make plots)."""

import os
import sys
from pathlib import Path

from klayout import lay

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def render(gds, png, cell, width=900):
    if not Path(gds).is_file():
        sys.exit(f"layout_plot: {gds} is missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KIT))
    layout = view.cellview(0).layout()
    top = layout.cell(cell)
    if top is None:
        sys.exit(f"layout_plot: {gds} has no cell {cell}")
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(str(png), width, height)
    print(f"layout_plot: {cell} is {box.width():.2f} x {box.height():.2f} um, written to {png}")


if __name__ == "__main__":
    arguments = sys.argv[1:] or ["build/layout/frontend.gds", "doc/frontend_layout.png", "frontend"]
    render(*arguments)
