from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "column.gds"
PNG = ROOT / "doc" / "column.png"
PIXELS_PER_UM = 24
MARGIN_UM = (1.0, 1.0, 9.0, 1.5)  # left, bottom, right, top
ARRAY_GDS = ROOT / "build" / "layout" / "array.gds"
ARRAY_PNG = ROOT / "doc" / "array.png"
ARRAY_PIXELS_PER_UM = 8

# LAYERS
# Drawn layers only, bottom to top. Implants and cut layers stay hidden to keep the picture legible.
LAYERS = [
    ((64, 20), "#d8d8ff", 0),  # nwell
    ((65, 20), "#50c050", 0),  # diffusion
    ((65, 44), "#2a7a2a", 0),  # tap
    ((66, 20), "#e04040", 0),  # poly
    ((67, 20), "#b070d0", 5),  # local interconnect
    ((68, 20), "#3050e0", 5),  # metal 1
    ((69, 20), "#e89000", 9),  # metal 2
    ((70, 20), "#109090", 13),  # metal 3
]
NOTE_LAYER = (1000, 0)

layout = db.Layout()
layout.read(str(GDS))
column = layout.cell("column")
box = column.dbbox()
print(f"column: {box.width():.2f} x {box.height():.2f} um")

# NOTES
# Block names to the right of the column, and the five tracks above it.
notes = layout.layer(*NOTE_LAYER)
blocks = {}
for instance in column.each_inst():
    name = layout.cell(instance.cell_index).name
    blocks.setdefault(name, []).append(instance.dbbox())


def note(text, x, y, size=0.9):
    label = db.DText(text, db.DTrans(db.DVector(x, y)))
    label.size = size
    column.shapes(notes).insert(label)


names = {"wz_driver": "WZ driver", "sense_amp": "sense amplifier", "rbl_precharge": "read precharge"}
for name, text in names.items():
    for block in blocks.get(name, []):
        note(text, box.right + 0.4, block.center().y)
cells = sorted(blocks.get("swdr_cell", []), key=lambda b: b.bottom)
if cells:
    note("cell 0", box.right + 0.4, cells[0].center().y)
    note(f"cells 1 to {len(cells) - 2}", box.right + 0.4, (cells[1].bottom + cells[-2].top) / 2)
    note(f"cell {len(cells) - 1}", box.right + 0.4, cells[-1].center().y)
for text, x in (("rbl", 0.46), ("vss", 1.61), ("wz", 2.76), ("vss", 3.91), ("rblb", 5.06)):
    note(text, x - 0.2, box.top + 0.4, 0.35)

# VIEW
def save(layout, name, png, pixels_per_um, margin):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("text-font", "0")
    view.set_config("apply-text-trans", "true")
    index = view.create_layout(False)
    view.cellview(index).layout().assign(layout)
    view.select_cell(view.cellview(index).layout().cell(name).cell_index(), index)
    view.add_missing_layers()
    view.max_hier()

    visible = {key: (color, pattern) for key, color, pattern in LAYERS}
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in visible or key == NOTE_LAYER
        if key in visible:
            color, pattern = visible[key]
            props.fill_color = int(color[1:], 16)
            props.frame_color = int(color[1:], 16)
            props.dither_pattern = pattern
        view.set_layer_properties(layers, props)
        layers.next()
    box = layout.cell(name).dbbox()
    left, bottom, right, top = margin
    frame = db.DBox(box.left - left, box.bottom - bottom, box.right + right, box.top + top)
    view.zoom_box(frame)
    width = round(frame.width() * pixels_per_um)
    height = round(frame.height() * pixels_per_um)
    view.save_image(str(png), width, height)
    print(f"{png.relative_to(ROOT)}: {width} x {height} px, {png.stat().st_size / 1000:.0f} kB")


save(layout, "column", PNG, PIXELS_PER_UM, MARGIN_UM)

array = db.Layout()
array.read(str(ARRAY_GDS))
print(f"array: {array.cell('array').dbbox().width():.2f} x {array.cell('array').dbbox().height():.2f} um")
save(array, "array", ARRAY_PNG, ARRAY_PIXELS_PER_UM, (1.0, 1.0, 1.0, 1.0))
