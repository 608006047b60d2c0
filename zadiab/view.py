"""PNG pictures of cells (klayout.lay.LayoutView), to look at and for the
datasheets."""
from __future__ import annotations

import os
from pathlib import Path

LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / \
    "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def png(gds: Path | str, out: Path | str, cell: str | None = None,
        width: int = 1600, height: int = 1200) -> Path:
    import klayout.lay as klay
    view = klay.LayoutView()
    view.load_layout(str(gds), True)
    if LYP.exists():
        view.load_layer_props(str(LYP))
    if cell:
        cv = view.active_cellview()
        cv.cell_name = cell
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), width, height)
    return out


if __name__ == "__main__":
    import sys
    png(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else None)
