import sys
from pathlib import Path

import klayout.db as db

COLUMN = "mrf_halfcol"
ARRAY = "mrf_halfcol_x3"
PITCH_UM = 8.2
COLUMNS = 3

# Lines along the column take the column's number. vdd also runs along the column, but keeps
# its name, because the level above joins its pieces. Every other port runs across the column
# and joins its neighbours by abutment, so it is labelled once.
PER_COLUMN = {"wwl_a", "wwl_a_n", "wwl_b", "wwl_b_n", "bl_a_bot", "bl_b_bot", "rd_a", "rd_b"}
JOINED = {"vdd"}

# label and pin purposes of the metals that carry ports
PORT_LAYERS = {"met2": ((69, 5), (69, 16)), "met3": ((70, 5), (70, 16))}


def column_ports(layout, column, label_layer, pin_layer):
    pins = list(column.shapes(pin_layer).each())
    for shape in column.shapes(label_layer).each():
        if not shape.is_text():
            continue
        point = shape.text.trans.disp
        boxes = [pin.box for pin in pins if pin.is_box() and pin.box.contains(point)]
        if len(boxes) != 1:
            sys.exit(f"array.py: port {shape.text.string} has {len(boxes)} pin shapes under its label")
        yield shape.text.string, shape.text, boxes[0]


def build(source, target):
    layout = db.Layout()
    layout.read(str(source))
    column = layout.cell(COLUMN)
    if column is None:
        sys.exit(f"array.py: no cell {COLUMN} in {source}")
    array = layout.create_cell(ARRAY)
    pitch = round(PITCH_UM / layout.dbu)
    for index in range(COLUMNS):
        array.insert(db.CellInstArray(column.cell_index(), db.Trans(db.Vector(index * pitch, 0))))

    count = 0
    for label_spec, pin_spec in PORT_LAYERS.values():
        label_layer = layout.layer(*label_spec)
        pin_layer = layout.layer(*pin_spec)
        for name, text, box in column_ports(layout, column, label_layer, pin_layer):
            for index in range(COLUMNS):
                if name in PER_COLUMN:
                    port = f"{name}{index}"
                elif name in JOINED or index == 0:
                    port = name
                else:
                    continue
                shift = db.Trans(db.Vector(index * pitch, 0))
                array.shapes(label_layer).insert(db.Text(port, shift * text.trans))
                array.shapes(pin_layer).insert(box.transformed(shift))
                count += 1
    if count == 0:
        sys.exit(f"array.py: no ports found in {COLUMN}")
    layout.write(str(target))


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: array.py HALF_COLUMN.gds ARRAY.gds")
    source, target = Path(argv[1]), Path(argv[2])
    if not source.is_file():
        sys.exit(f"array.py: no layout at {source}")
    build(source, target)


if __name__ == "__main__":
    main(sys.argv)
