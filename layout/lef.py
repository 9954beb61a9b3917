#!/usr/bin/env python3
# HENMO LEF abstract

import argparse
import sys
from pathlib import Path

import klayout.db as db

# GDS layer number of each routing layer, under its name in the kit's technology LEF
LAYERS = {
    8: "Metal1",
    10: "Metal2",
    30: "Metal3",
    50: "Metal4",
    67: "Metal5",
    126: "TopMetal1",
    134: "TopMetal2",
}
DRAWING = 0
PIN = 2
TEXT = 25

# Direction and use of each macro pin
HENMO_PINS = {
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
    "RFP": ("INPUT", "ANALOG"),
    "RFN": ("INPUT", "ANALOG"),
    "LOP": ("INPUT", "ANALOG"),
    "LON": ("INPUT", "ANALOG"),
    "IFP": ("OUTPUT", "ANALOG"),
    "IFN": ("OUTPUT", "ANALOG"),
    "IREF": ("INPUT", "ANALOG"),
    "EN": ("INPUT", "SIGNAL"),
    **{f"TRIM{bit}": ("INPUT", "SIGNAL") for bit in range(6)},
}

# Obstructions close gaps up to this width, in um, so that the abstract stays short
OBS_GAP = 1.0


class LefError(Exception):
    pass


def top_cell(layout, name=None):
    if name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LefError(f"expected one top cell, found {len(tops)}")
        return tops[0]
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"no cell {name}")
    return cell


def collect_pins(layout, cell):
    # Pair every pin shape of the top cell with the one label inside it
    pins = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype in (PIN, TEXT) and not cell.shapes(index).is_empty() and info.layer not in LAYERS:
            raise LefError(f"pin or label on layer {info.layer}/{info.datatype}, which has no LEF name")
    for layer in LAYERS:
        pin_index = layout.find_layer(layer, PIN)
        text_index = layout.find_layer(layer, TEXT)
        boxes = [] if pin_index is None else [s.bbox() for s in cell.shapes(pin_index).each() if not s.is_text()]
        texts = [] if text_index is None else [s for s in cell.shapes(text_index).each() if s.is_text()]
        for box in boxes:
            names = {text.text_string for text in texts if box.contains(text.text_pos)}
            if len(names) != 1:
                found = ", ".join(sorted(names)) or "no label"
                raise LefError(f"pin shape {box.to_dtype(layout.dbu)} on layer {layer} has {found}")
            pins.setdefault(names.pop(), []).append((layer, box))

        # Refuse a label with no pin shape under it
        for text in texts:
            if not any(box.contains(text.text_pos) for box in boxes):
                raise LefError(f"label {text.text_string} on layer {layer} has no pin shape")
    return pins


def obstructions(layout, cell, pins, gap=OBS_GAP):
    # Every routing layer's metal, gaps closed, less the pin shapes
    half = int(round(gap / 2 / layout.dbu))
    result = {}
    for layer in LAYERS:
        index = layout.find_layer(layer, DRAWING)
        if index is None:
            continue
        metal = db.Region(cell.begin_shapes_rec(index))
        if metal.is_empty():
            continue
        metal.merge()
        closed = metal.sized(half).sized(-half) | metal
        keep = db.Region([box for pin_layer, boxes in pins.items() for box in boxes if pin_layer == layer])
        closed -= keep
        boxes = []
        for polygon in closed.decompose_trapezoids_to_region(db.Polygon.TD_simple).each():
            box = polygon.bbox()
            if db.Polygon(box).area() != polygon.area():
                raise LefError(f"non-Manhattan metal on layer {layer} near {box.to_dtype(layout.dbu)}")
            boxes.append(box)
        result[layer] = sorted(boxes, key=lambda box: (box.bottom, box.left))
    return result


def rect(box, dbu):
    b = box.to_dtype(dbu)
    return f"RECT {b.left:.3f} {b.bottom:.3f} {b.right:.3f} {b.top:.3f} ;"


def write(gds, lef, attributes=None, top=None, gap=OBS_GAP):
    attributes = HENMO_PINS if attributes is None else attributes
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"cannot read {gds}: {error}") from error
    cell = top_cell(layout, top)
    dbu = layout.dbu

    # Size from the bounding box, which must start at the origin
    bbox = cell.dbbox()
    if bbox.empty():
        raise LefError(f"cell {cell.name} is empty")
    if abs(bbox.left) > 1e-6 or abs(bbox.bottom) > 1e-6:
        raise LefError(f"cell {cell.name} starts at ({bbox.left:.3f}, {bbox.bottom:.3f}), not at the origin")

    # Pins by name, each checked against the table
    found = collect_pins(layout, cell)
    missing = sorted(set(attributes) - set(found))
    unknown = sorted(set(found) - set(attributes))
    if missing:
        raise LefError(f"no pin shape for {', '.join(missing)}")
    if unknown:
        raise LefError(f"pins with no direction given: {', '.join(unknown)}")
    by_layer = {}
    for shapes in found.values():
        for layer, box in shapes:
            by_layer.setdefault(layer, []).append(box)
    obstruction = obstructions(layout, cell, by_layer, gap)

    # Write the macro
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {bbox.right:.3f} BY {bbox.top:.3f} ;",
        "  SYMMETRY X Y ;",
    ]
    for name in attributes:
        direction, use = attributes[name]
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        lines.append("    PORT")
        for layer in sorted({layer for layer, _ in found[name]}):
            lines.append(f"      LAYER {LAYERS[layer]} ;")
            for box in sorted((box for shape_layer, box in found[name] if shape_layer == layer),
                              key=lambda box: (box.bottom, box.left)):
                lines.append(f"        {rect(box, dbu)}")
        lines += ["    END", f"  END {name}"]
    lines.append("  OBS")
    for layer in sorted(obstruction):
        lines.append(f"    LAYER {LAYERS[layer]} ;")
        lines += [f"      {rect(box, dbu)}" for box in obstruction[layer]]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]

    lef = Path(lef)
    lef.parent.mkdir(parents=True, exist_ok=True)
    lef.write_text("\n".join(lines))
    count = sum(len(boxes) for boxes in obstruction.values())
    print(f"wrote {lef}: {cell.name} {bbox.right:.3f} x {bbox.top:.3f} um, {len(found)} pins, "
          f"{count} obstructions")
    return lef


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the LEF abstract of the HENMO macro.")
    parser.add_argument("gds", help="layout file")
    parser.add_argument("lef", help="abstract to write")
    parser.add_argument("--top", default=None, help="top cell (default: the only one)")
    args = parser.parse_args(argv)
    try:
        write(args.gds, args.lef, top=args.top)
    except LefError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
