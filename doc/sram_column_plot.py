# sram_column layout plot
import sys

import klayout.db as db
import klayout.lay as lay

gds_file, png_file = sys.argv[1], sys.argv[2]

# layers to show, bottom up: name, GDS layer, datatype, colour
layers = [
    ("nwell", 64, 20, 0x9AD0F5),
    ("diff", 65, 20, 0x3CB44B),
    ("poly", 66, 20, 0xE6194B),
    ("li1", 67, 20, 0xB07CD8),
    ("met1", 68, 20, 0x4363D8),
    ("met2", 69, 20, 0xF58231),
    ("met3", 70, 20, 0x42D4F4),
    ("met4", 71, 20, 0x808000),
]

# Turn the column on its side so the plot is wide rather than tall.
print(f"plot: reading {gds_file}")
layout = db.Layout()
layout.read(gds_file)
column = layout.top_cell()
turned = layout.create_cell("sram_column_turned")
turned.insert(db.CellInstArray(column.cell_index(), db.Trans(db.Trans.R90)))

view = lay.LayoutView()
view.show_layout(layout, False)
view.select_cell(turned.cell_index(), 0)
view.max_hier()
for name, layer, datatype, colour in layers:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.name = name
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 5
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

size = column.dbbox()
print(f"plot: column is {size.width():.2f} x {size.height():.2f} um")
view.save_image(png_file, 1800, 200)
print(f"plot: wrote {png_file}")
