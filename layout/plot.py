# klayout -zz -r layout/plot.py -rd gds=build/layout/rx_qdiv.gds -rd png=doc/plots/rx_qdiv_layout.png
import klayout.db as db
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, 1400, 420)
