# ============================================================================
# plot.py   generates doc/plots/flow_routed.png from the routed GDS
# ============================================================================

import sys

import klayout.lay as lay

if len(sys.argv) != 4:
    sys.exit("usage: plot.py FINAL_GDS LAYER_FILE PNG")
gds, layer_file, png = sys.argv[1:]

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layer_file)
view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

# Only the routing metals from M2 up are drawn, each in a solid colour of
# its own, so wires stay legible at this size.
colours = {"M2": 0x3f6fd8, "M3": 0xd84a3f, "M4": 0x3fb05a, "M5": 0xe0b030, "M6": 0xb05ad0, "M7": 0x40c0c0}
entry = view.begin_layers()
while not entry.at_end():
    properties = entry.current().dup()
    words = properties.name.split()
    metal = words[-2] if len(words) >= 2 and words[-1] == "drawing" else None
    properties.visible = metal in colours
    if properties.visible:
        properties.fill_color = colours[metal]
        properties.frame_color = colours[metal]
        properties.dither_pattern = 0
    view.set_layer_properties(entry, properties)
    entry.next()

view.save_image(png, 600, 600)
