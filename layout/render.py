import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 900
BAR_UM = 20.0

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("ruler-color", "#000000")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()

cellview = view.active_cellview()
top = cellview.cell
core = top.dbbox()

# SCALE BAR
# The bar is a shape on a layer of its own, so it scales with the picture. Its length and
# the caption are annotations, which KLayout writes in its own font at a fixed size.
bar_y = core.bottom - 8.0
top.shapes(cellview.layout().layer(db.LayerInfo(1000, 0))).insert(
    db.DBox(core.left, bar_y, core.left + BAR_UM, bar_y + 1.2))
bar = lay.LayerPropertiesNode()
bar.source = "1000/0@1"
bar.fill_color = 0x000000
bar.frame_color = 0x000000
bar.dither_pattern = 0
view.insert_layer(view.end_layers(), bar)


def annotate(text, p1, p2, yalign):
    note = lay.Annotation()
    note.p1 = p1
    note.p2 = p2
    note.style = lay.Annotation.StyleLine
    note.fmt = text
    note.main_position = lay.Annotation.PositionP1
    note.main_xalign = lay.Annotation.AlignLeft
    note.main_yalign = yalign
    view.insert_annotation(note)


length = db.DPoint(core.left + BAR_UM + 2.0, bar_y - 0.4)
annotate(f"{BAR_UM:g} um", length, length, lay.Annotation.AlignCenter)

# CAPTION
# under a rule as wide as the core
caption_y = bar_y - 6.0
annotate(f"{top.name} as drawn, {core.width():g} x {core.height():g} um: sense, trim and ring rows from the top",
         db.DPoint(core.left, caption_y), db.DPoint(core.right, caption_y), lay.Annotation.AlignUp)

frame = db.DBox(core.left - 4.0, caption_y - 6.0, core.right + 4.0, core.top + 4.0)
view.zoom_box(frame)
view.save_image(png, WIDTH_PX, round(WIDTH_PX * frame.height() / frame.width()))
