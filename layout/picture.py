# Render the core layout to a PNG
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.zoom_fit()
view.save_image(png, int(width), int(height))
print(f"picture: wrote {png}")
