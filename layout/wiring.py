# Device rows and wiring for the bias groups

import klayout.db as db

from kit import (GATPOLY, LIBRARY, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPVIA1, VIA, VIA1,  # noqa: F401
                 VIA2, VIA3, VIA4, Canvas, Device)

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
CUTS = [VIA1, VIA2, VIA3, VIA4, TOPVIA1]

# Pads on each side of a cut, each above the metal area minimum
STRIP_PAD = (0.32, 0.29)
LANDING = 0.38
TOP_VIA = 0.42
METAL5_LANDING = 0.62
TOP_LANDING = 1.64

# Metal2 tracks and Metal3 risers as wide as a via pad, so no notch forms beside a pad
TRACK = 0.38
RISER = 0.38
LEAD = 0.8

# Gate straps sit this far outside the Activ, with the contact between them
STRAP_NEAR = 0.18
STRAP_FAR = 0.53
GATE_CONTACT = 0.38
POLY_PAD = 0.3


class Drawing(Canvas):
    def __init__(self, layout, cell):
        super().__init__(layout, cell)
        self.pins = {}

    def device(self, name, params, x, y, mirror=False, rotation=0):
        cell = self.layout.create_cell(name, LIBRARY, params)
        if cell is None:
            raise RuntimeError(f"PCell {name} not found")
        transform = db.Trans(rotation, mirror, self.dbu(x), self.dbu(y))
        instance = self.cell.insert(db.CellInstArray(cell.cell_index(), transform))
        return Device(self.layout, cell, instance.dtrans)

    def via(self, level, x, y):
        # Cut between METALS[level - 1] and METALS[level], with a pad on each
        lower, upper = METALS[level - 1], METALS[level]
        if level == 5:
            self.square(TOPVIA1, x, y, TOP_VIA)
            self.square(lower, x, y, METAL5_LANDING)
            self.square(upper, x, y, TOP_LANDING)
            return
        self.square(CUTS[level - 1], x, y, VIA)
        self.square(lower, x, y, LANDING)
        self.square(upper, x, y, LANDING)

    def stack(self, x, y, low, high):
        # Vias from Metal(low) up to Metal(high)
        for level in range(low, high):
            self.via(level, x, y)

    def hline(self, layer, y, x1, x2, width):
        # Horizontal segment from pad centre to pad centre
        low, high = min(x1, x2), max(x1, x2)
        return self.box(layer, low - width / 2, y - width / 2, high + width / 2, y + width / 2)

    def vline(self, layer, x, y1, y2, width):
        low, high = min(y1, y2), max(y1, y2)
        return self.box(layer, x - width / 2, low - width / 2, x + width / 2, high + width / 2)

    def track(self, y, x1, x2):
        return self.hline(METAL2, y, x1, x2, TRACK)

    def riser(self, x, y1, y2):
        # Metal3 between two Metal2 points
        self.via(2, x, y1)
        self.via(2, x, y2)
        return self.vline(METAL3, x, y1, y2, RISER)

    def drop(self, device, strip, y):
        # Run a strip from its nearer end to y and land a Via1 there
        box = device.strips[strip]
        x = box.center().x
        end = box.top if y > box.center().y else box.bottom
        self.box(METAL1, box.left, min(end, y), box.right, max(end, y))
        self.box(METAL1, x - STRIP_PAD[0] / 2, y - STRIP_PAD[1] / 2, x + STRIP_PAD[0] / 2, y + STRIP_PAD[1] / 2)
        self.square(VIA1, x, y, VIA)
        self.square(METAL2, x, y, LANDING)
        return x

    def extend(self, device, strip, y):
        # Run a strip on Metal1 alone to y
        box = device.strips[strip]
        end = box.top if y > box.center().y else box.bottom
        self.box(METAL1, box.left, min(end, y), box.right, max(end, y))
        return box.center().x

    def gates(self, device, fingers, side):
        # Strap the fingers beyond one Activ edge and contact each, returning the contact height and x's
        edge = device.active.top if side > 0 else device.active.bottom
        near, far = edge + side * STRAP_NEAR, edge + side * STRAP_FAR
        left = min(device.gates[finger].left for finger in fingers)
        right = max(device.gates[finger].right for finger in fingers)
        self.box(GATPOLY, left, near, right, far)
        y = edge + side * GATE_CONTACT
        xs = []
        for finger in fingers:
            x = device.gates[finger].center().x
            self.square(GATPOLY, x, y, POLY_PAD)
            self.contact(x, y)
            self.square(METAL1, x, y, POLY_PAD)
            xs.append(x)
        return y, xs

    def gate_via(self, x, y, to=None):
        # Via1 on a gate pad, or a Metal1 run from the pad to y=to first
        if to is not None and abs(to - y) > 1e-6:
            self.vline(METAL1, x, y, to, POLY_PAD)
            y = to
            self.square(METAL1, x, y, POLY_PAD)
        self.square(VIA1, x, y, VIA)
        self.square(METAL2, x, y, LANDING)
        return x

    def pin(self, net, layer, x1, y1, x2, y2):
        box = self.box(layer, x1, y1, x2, y2)
        self.pins.setdefault(net, []).append((layer, box))
        return box

    def lead(self, net, layer, x, y, edge):
        # Lead a line at (x, y) straight to a pin on the edge at height 'edge'
        low, high = min(y, edge), max(y, edge)
        return self.pin(net, layer, x - LEAD / 2, low - (RISER / 2 if y < edge else 0), x + LEAD / 2,
                        high + (RISER / 2 if y > edge else 0))
