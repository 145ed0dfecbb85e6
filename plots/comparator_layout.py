#!/usr/bin/env python3
"""Draws doc/img/comparator_layout.png from build/gds/comparator.gds with KLayout (run with $PYTHON_EXE)."""
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "comparator.gds"
PNG = ROOT / "doc" / "img" / "comparator_layout.png"

# layer: (fill colour, frame colour, dither pattern)
STYLE = {(64, 20): (0xd8f0d8, 0x40a040, 1), (65, 20): (0x80d080, 0x208020, 0), (65, 44): (0xc0a060, 0x806020, 0),
         (66, 20): (0xe04040, 0xa00000, 0), (67, 20): (0xb080e0, 0x7040a0, 3), (68, 20): (0x4060ff, 0x2040c0, 5),
         (69, 20): (0xff80c0, 0xc04080, 9), (70, 20): (0x40c0c0, 0x208080, 13), (71, 20): (0xc0c040, 0x808020, 12),
         (89, 44): (0xa0a0a0, 0x606060, 2)}


def main():
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(GDS), False)
    view.clear_layers()
    for (layer, datatype), (fill, frame, dither) in STYLE.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color, props.frame_color, props.dither_pattern = 0xff000000 | fill, 0xff000000 | frame, dither
        props.width = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(PNG), 700, 1100, 0, 0, 0, db.DBox(), False)
    print(f"wrote {PNG.relative_to(ROOT)}, {PNG.stat().st_size // 1024} kB")


if __name__ == "__main__":
    sys.exit(main())
