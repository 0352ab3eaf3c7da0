# ════════════════════════════════════════════════════════════════════════════
#  plot_layout.py         PNG of the routed control logic
# ════════════════════════════════════════════════════════════════════════════
"""$PYTHON_EXE flow/plot_layout.py [GDS] [PNG]

Writes doc/plots/flow_layout.png from the GDS of the last run of
.venv/bin/python flow/flow.py (make flow-plot)."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS  = ROOT / "build/flow/results/asap7/txc_ctrl/base/6_final.gds"
PNG  = ROOT / "doc/plots/flow_layout.png"
SIZE = 900

# M2 to M7 in the kit's GDS numbers
ROUTING_LAYERS = (20, 30, 40, 50, 60, 70)


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else GDS
    png = Path(sys.argv[2]) if len(sys.argv) > 2 else PNG
    if not gds.is_file():
        print(f"plot_layout: {gds} missing; run make flow first", file=sys.stderr)
        return 1
    properties = Path(os.environ.get("FLOW_HOME", "")) / "platforms/asap7/KLayout/asap7.lyp"
    if not properties.is_file():
        print(f"plot_layout: layer properties {properties} missing", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds))
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    # routing layers only
    layout = view.cellview(0).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else db.LayerInfo()
        node.visible = info.datatype == 0 and info.layer in ROUTING_LAYERS

    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), SIZE, SIZE)
    print(f"plot_layout: wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
