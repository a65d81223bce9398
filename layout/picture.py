# Render the core layout to a PNG
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.zoom_fit()

# Take the height from the cell's own aspect unless it is given
box = view.cellview(0).layout().top_cell().dbbox()
columns = int(width)
rows = int(globals().get("height") or round(columns * box.height() / box.width()))
view.save_image(png, columns, rows)
print(f"picture: wrote {png}, {columns} by {rows}")
