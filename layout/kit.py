# HENMO layout kit

from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = "SG13_dev"

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

# Magic takes port names from the text datatype, the pin datatype marks the port for other tools
TEXT = 25
PIN = 2

# Cut sizes, in um
CONTACT = 0.16
VIA = 0.19


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def dbu(self, value):
        return int(round(value / self.layout.dbu))

    def box(self, layer, x1, y1, x2, y2):
        shape = db.Box(self.dbu(min(x1, x2)), self.dbu(min(y1, y2)), self.dbu(max(x1, x2)), self.dbu(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*layer)).insert(shape)
        return shape

    def square(self, layer, x, y, size):
        return self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contact(self, x, y):
        self.square(CONT, x, y, CONTACT)

    def via1(self, x, y):
        self.square(VIA1, x, y, VIA)

    def place(self, name, params, x, y, mirror=False):
        device = self.layout.create_cell(name, LIBRARY, params)
        if device is None:
            raise RuntimeError(f"PCell {name} not found in {LIBRARY}")
        placement = db.Trans(0, mirror, self.dbu(x), self.dbu(y))
        return self.cell.insert(db.CellInstArray(device.cell_index(), placement))

    def tie(self, x1, y1, x2, y2):
        self.place("ptap1", {"w": f"{x2 - x1:g}u", "l": f"{y2 - y1:g}u"}, x1, y1)

    def label(self, net, layer, x, y):
        text = db.Text(net, db.Trans(db.Vector(self.dbu(x), self.dbu(y))))
        self.cell.shapes(self.layout.layer(layer[0], TEXT)).insert(text)

    def port(self, net, layer, x1, y1, x2, y2):
        # Drawn shape, pin shape and label, for the top cell
        self.box(layer, x1, y1, x2, y2)
        self.box((layer[0], PIN), x1, y1, x2, y2)
        self.label(net, layer, (x1 + x2) / 2, (y1 + y2) / 2)


class Device:
    # Strips, gates and active area of a placed PCell, in the parent's coordinates
    def __init__(self, layout, cell, transform):
        self.transform = transform
        self.strips = self.boxes(layout, cell, METAL1)
        self.gates = self.boxes(layout, cell, GATPOLY)
        active = db.DBox()
        for box in self.boxes(layout, cell, ACTIV):
            active += box
        self.active = active
        self.bbox = transform * cell.dbbox()

    def boxes(self, layout, cell, pair):
        index = layout.find_layer(*pair)
        found = set()
        if index is not None:
            for shape in cell.shapes(index).each():
                if not shape.is_text():
                    found.add(self.transform * shape.dbbox())
        return sorted(found, key=lambda box: (round(box.left, 3), round(box.bottom, 3)))

    def centre(self, strip):
        return self.strips[strip].center().x


class Group:
    # A drawn group placed at an offset in a top cell
    def __init__(self, layout, module):
        self.cell, self.pins = module.draw(layout)
        self.dbu = layout.dbu
        self.x = 0.0
        self.y = 0.0

    @property
    def width(self):
        return self.cell.dbbox().width()

    @property
    def height(self):
        return self.cell.dbbox().height()

    @property
    def bottom(self):
        return self.y + self.cell.dbbox().bottom

    @property
    def top(self):
        return self.y + self.cell.dbbox().top

    @property
    def right(self):
        return self.x + self.cell.dbbox().right

    @property
    def bbox(self):
        return self.cell.dbbox().moved(db.DVector(self.x, self.y))

    def local(self, net, index=0):
        # Pins of a net from left to right, then bottom to top, in the group's own cell
        boxes = sorted((box.to_dtype(self.dbu) for _, box in self.pins[net]), key=lambda box: (box.left, box.bottom))
        return boxes[index]

    def boxes(self, net):
        return [self.local(net, index).moved(db.DVector(self.x, self.y)) for index in range(len(self.pins[net]))]

    def pin(self, net, index=0):
        return self.local(net, index).moved(db.DVector(self.x, self.y))

    def centre(self, net, index=0):
        point = self.pin(net, index).center()
        return point.x, point.y

    def place(self, canvas):
        placement = db.Trans(db.Vector(canvas.dbu(self.x), canvas.dbu(self.y)))
        canvas.cell.insert(db.CellInstArray(self.cell.cell_index(), placement))


def write_top(layout, cell, output):
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    size = cell.dbbox()
    print(f"wrote {output}: {cell.name} {size.width():.3f} x {size.height():.3f} um")


def write_wrapper(draw, name, pin_shapes=False):
    layout = new_layout()
    print(f"drawing {name}", flush=True)
    cell, pins = draw(layout)

    # Label every pin at its centre in a wrapper
    wrapper = layout.create_cell(name)
    wrapper.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    for net, shapes in sorted(pins.items()):
        for layer, box in shapes:
            text = db.Text(net, db.Trans(box.center() - db.Point()))
            wrapper.shapes(layout.layer(layer[0], TEXT)).insert(text)
            if pin_shapes:
                wrapper.shapes(layout.layer(*layer)).insert(box)
            print(f"pin {net:5} {layer[0]}/{layer[1]} {box.to_dtype(layout.dbu)}")

    # Write the wrapper as the group's own check layout
    output = ROOT / "build" / "layout" / f"{cell.name}.gds"
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    size = cell.dbbox()
    print(f"wrote {output}: {size.width():.2f} x {size.height():.2f} um")


CUT_SPACE = 0.22
CUT_ENCLOSURE = 0.05
CUT_PITCH = VIA + CUT_SPACE
METAL_STACK = [METAL1, METAL2, METAL3, METAL4, METAL5]
CUT_STACK = [VIA1, VIA2, VIA3, VIA4]


def via_array(canvas, x, y, low, high, columns=2, rows=2):
    # Cuts from Metal(low) up to Metal(high), columns x rows at each level, with a pad on every metal
    width = columns * VIA + (columns - 1) * CUT_SPACE + 2 * CUT_ENCLOSURE
    height = rows * VIA + (rows - 1) * CUT_SPACE + 2 * CUT_ENCLOSURE
    for level in range(low, high):
        for column in range(columns):
            for row in range(rows):
                cut_x = x + (column - (columns - 1) / 2) * CUT_PITCH
                cut_y = y + (row - (rows - 1) / 2) * CUT_PITCH
                canvas.square(CUT_STACK[level - 1], cut_x, cut_y, VIA)
    for level in range(low, high + 1):
        canvas.box(METAL_STACK[level - 1], x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    return width, height
