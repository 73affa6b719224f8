# doc/logic_layout.png from the routed logic of `make flow`: klayout -zz -r flow/layout_image.py
# Other files: -rd gds=FILE -rd out=FILE
from pathlib import Path

import pya

root = Path(__file__).resolve().parent.parent
gds = globals().get("gds") or str(root / "build/flow/orfs/results/asap7/pll_logic/base/6_final.gds")
out = globals().get("out") or str(root / "doc/logic_layout.png")

# ASAP7 GDS layers: cells' first metal in grey, then the routing layers
layers = [("19/0", 0xb0b0b0), ("20/0", 0x2060d0), ("30/0", 0x20a040), ("40/0", 0xd04020), ("50/0", 0xa020c0),
          ("60/0", 0xd0a000), ("70/0", 0x00a0a0), ("100/0", 0x808080)]
if not Path(gds).is_file():
    raise SystemExit(f"no {gds}, run make flow first")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)
view.clear_layers()
for source, colour in layers:
    node = pya.LayerPropertiesNode()
    node.source = source
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 1 if source == "100/0" else 0
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.save_image(out, 900, 900)
print(f"wrote {out}")
