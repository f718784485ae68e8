# ==============================================================================
# plot.py - PNG of a drawn block, for doc/
# ==============================================================================
# klayout -zz -r layout/plot.py -rd gds=build/gds/BLOCK.gds -rd output=doc/BLOCK_layout.png
import klayout.db as db
import klayout.lay as lay

# drawn layers shown, as (layer, datatype, colour)
SHOWN = [(31, 0, 0xcfe3f2), (32, 0, 0xe3d9f0), (1, 0, 0x3c9a3c), (5, 0, 0xd23c3c), (128, 0, 0xe0a030),
         (10, 0, 0x8a8a8a), (30, 0, 0x4a6fd0), (50, 0, 0xb050b0), (36, 0, 0x40b0b0), (126, 0, 0xc08040)]
WIDTH = 1600

view = lay.LayoutView()
view.load_layout(gds, False)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# a tall block is shown turned on its side
cellview = view.active_cellview()
drawn = cellview.cell
if drawn.dbbox().height() > drawn.dbbox().width():
    turned = cellview.layout().create_cell(drawn.name + "_turned")
    turned.insert(db.DCellInstArray(drawn.cell_index(), db.DTrans(db.DTrans.R270)))
    cellview.cell = turned
shown = cellview.cell

view.clear_layers()
for layer, datatype, colour in SHOWN:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = props.frame_color = colour
    props.dither_pattern = 0
    view.insert_layer(view.end_layers(), props)
view.max_hier()

box = shown.dbbox().enlarged(2, 2)
height = round(WIDTH * box.height() / box.width())
view.save_image_with_options(output, WIDTH, height, 0, 0, 0, box, False)
print(f"plot.py: wrote {output}, {WIDTH} x {height} px")
