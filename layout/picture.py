import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(sys.argv[1]) if len(sys.argv) > 1 else None

view = lay.LayoutView()
view.load_layout(str(ROOT / "build" / "layout" / "luzel_column.gds"), True)
if LAYERS:
    view.load_layer_props(str(LAYERS))
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(str(ROOT / "doc" / "luzel_column.png"), 300, 1100)
