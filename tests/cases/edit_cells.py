import argparse
import sys

import klayout.db as db

SIDES = ("left", "right", "bottom", "top")


def layer_index(layout, spec):
    layer, datatype = (int(part) for part in spec.split("/"))
    index = layout.find_layer(layer, datatype)
    if index is None:
        sys.exit(f"edit_cells: no layer {spec} in the GDS")
    return index


def kit_cell(layout, name):
    cell = layout.cell(name)
    if cell is None:
        sys.exit(f"edit_cells: no cell {name} in the GDS")
    return cell


def move_edge(shapes, side, delta):
    region = db.Region(shapes).merged()
    extent = region.bbox()
    edge = {"left": extent.left, "right": extent.right, "bottom": extent.bottom, "top": extent.top}[side]
    horizontal = side in ("left", "right")

    # Move every hull point that lies on the outermost edge of the layer, so a
    # rectangle grows or shrinks on that side only.
    moved = db.Region()
    for polygon in region.each():
        points = []
        for point in polygon.each_point_hull():
            if horizontal and point.x == edge:
                point = db.Point(point.x + delta, point.y)
            elif not horizontal and point.y == edge:
                point = db.Point(point.x, point.y + delta)
            points.append(point)
        moved.insert(db.Polygon(points))

    shapes.clear()
    shapes.insert(moved)


def main():
    parser = argparse.ArgumentParser(description="Copy the kit GDS with edited cells.")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--move", nargs=4, action="append", default=[],
                        metavar=("CELL", "LAYER", "SIDE", "DELTA"))
    parser.add_argument("--clear", nargs=2, action="append", default=[],
                        metavar=("CELL", "LAYER"))
    options = parser.parse_args()

    layout = db.Layout()
    layout.read(options.source)

    for name, spec, side, delta in options.move:
        if side not in SIDES:
            sys.exit(f"edit_cells: side must be one of {', '.join(SIDES)}")
        shapes = kit_cell(layout, name).shapes(layer_index(layout, spec))
        move_edge(shapes, side, round(float(delta) / layout.dbu))

    for name, spec in options.clear:
        kit_cell(layout, name).shapes(layer_index(layout, spec)).clear()

    layout.write(options.target)


if __name__ == "__main__":
    main()
