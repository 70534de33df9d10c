# Renders build/layout/listra_delay_line.gds to doc/listra_delay_line.png (klayout -zz -r layout/render_png.py)
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout("build/layout/listra_delay_line.gds", True)
view.max_hier()

# drawing layers of interest, in kit numbers
colours = {
    (64, 20): 0xC8E6C8,  # nwell
    (65, 20): 0x2E8B57,  # diffusion
    (66, 20): 0xD03030,  # poly
    (67, 20): 0x8A7A5A,  # li
    (68, 20): 0x3060D0,  # metal1
    (69, 20): 0xC040C0,  # metal2
    (70, 20): 0x30A0A0,  # metal3
}
view.clear_layers()
for (layer, datatype), colour in colours.items():
    node = lay.LayerProperties()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 0 if layer == 64 else 5
    view.insert_layer(view.end_layers(), node)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image("doc/listra_delay_line.png", 1400, 200)
