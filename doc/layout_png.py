# klayout -zz -r doc/layout_png.py -rd gds=build/layout/integ1.gds -rd png=doc/integ1_layout.png
# several files separated by commas are placed side by side, 10 um apart
import pya

row = pya.Layout()
top = row.create_cell("row")
x = 0.0
for path in gds.split(","):
    block = pya.Layout()
    block.read(path)
    cell = row.create_cell(block.top_cell().name)
    cell.copy_tree(block.top_cell())
    box = cell.dbbox()
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 10.0

view = pya.LayoutView()
view.show_layout(row, False)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 460)
