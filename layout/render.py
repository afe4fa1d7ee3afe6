# ramtof_ilo layout picture
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "ramtof_ilo.gds"
PNG = ROOT / "doc" / "ramtof_ilo_layout.png"
LYP = Path("/opt/pdk/sky130A/libs.tech/klayout/tech/sky130A.lyp")

# layers shown, bottom first
SHOWN = [(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20)]


def main():
    if not GDS.exists():
        sys.exit("%s missing: run layout/ramtof_ilo.py first" % GDS)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(GDS), True)
    lyp = Path(str(__import__("os").environ.get("PDK_ROOT", "/opt/pdk"))) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(lyp if lyp.exists() else LYP))
    layout = view.active_cellview().layout()
    shown = {layout.layer(*pair) for pair in SHOWN}
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        props.visible = props.layer_index() in shown
        view.set_layer_properties(node, props)
        node.next()
    view.max_hier()
    view.zoom_fit()
    print("rendering %s" % PNG.relative_to(ROOT))
    box = layout.top_cell().dbbox()
    view.save_image(str(PNG), 1600, int(1600 * box.height() / box.width()) + 20)


if __name__ == "__main__":
    main()
