"""A small PNG of a layout, drawn with KLayout's LayoutView and the kit's layer colours.

The picture is for a datasheet: all hierarchy levels, the kit's layer properties file,
white background, and the image shrunk until it is under a size budget.

    python -m overtake_tdc.layout.picture X.gds out.png [--top CELL]
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.lay as klay

from .. import kit

MAX_BYTES = 100_000


def png(gds: Path, out: Path, top: str | None = None, width: int = 900, max_bytes: int = MAX_BYTES,
        texts: bool = True) -> Path:
    """texts=False for long cells, where labels would cover the drawing."""
    gds, out = Path(gds), Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if texts else "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(kit.klayout_tech_dir() / "tech" / "sg13g2.lyp"))
    if top:
        cv = view.active_cellview()
        cv.cell = cv.layout().cell(top)
    view.max_hier()
    view.zoom_fit()
    bbox = view.active_cellview().cell.dbbox()
    while True:
        height = max(100, int(width * bbox.height() / max(bbox.width(), 1e-9)))
        view.save_image(str(out), width, height)
        if out.stat().st_size <= max_bytes or width <= 200:
            return out
        width = int(width * 0.8)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", type=Path)
    ap.add_argument("out", type=Path)
    ap.add_argument("--top")
    a = ap.parse_args(argv)
    p = png(a.gds, a.out, a.top)
    print(f"{p} ({p.stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
