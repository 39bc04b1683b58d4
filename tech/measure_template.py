import argparse
import os
import re
import sys
import tempfile

import klayout.db as db

KIT = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
CELLS = ["sg13g2_inv_1", "sg13g2_nand4_1", "sg13g2_xnor2_1"]
GDS_HEADER = b"\x00\x06\x00\x02"

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "Metal1": (8, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

SHARED = [
    "height",
    "vss_rail_width", "vdd_rail_width", "vss_rail_y", "vdd_rail_y",
    "nwell_bottom", "nwell_top",
    "psd_low_bottom", "psd_low_top", "psd_high_bottom", "psd_high_top",
    "vss_tap_bottom", "vss_tap_top", "vdd_tap_bottom", "vdd_tap_top",
]


class Failure(Exception):
    pass


def exceeds(difference, tolerance):
    # Allow for float noise so that a difference of exactly the tolerance passes.
    return abs(difference) > tolerance + 1e-9


# INPUT FILES

def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Failure("PDK_ROOT is not set and no path was given")
    return os.path.join(root, KIT, *parts)


def read_site(path):
    if not os.path.isfile(path):
        raise Failure(f"LEF file not found: {path}")
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except (OSError, UnicodeDecodeError) as error:
        raise Failure(f"cannot read LEF file {path}: {error}")

    block = re.search(r"^\s*SITE\s+CoreSite\b(.*?)^\s*END\s+CoreSite\b", text, re.M | re.S)
    size = block and re.search(r"\bSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", block.group(1))
    if not size:
        raise Failure(f"no SITE CoreSite with a SIZE in {path}")
    return float(size.group(1)), float(size.group(2))


def read_layout(path):
    if not os.path.isfile(path):
        raise Failure(f"GDS file not found: {path}")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise Failure(f"not a GDS file: {path}")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).split(", in file:")[0].strip()
        raise Failure(f"cannot read GDS file {path}: {reason}")
    return layout


# SHAPE HELPERS

def merged(layout, cell, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        raise Failure(f"layer {name} ({layer}/{datatype}) is missing from the GDS")
    region = db.Region(cell.begin_shapes_rec(index))
    if region.is_empty():
        raise Failure(f"layer {name} ({layer}/{datatype}) is missing in {cell.name}")
    return region.merged()


def cut(intervals, bottom, top):
    kept = []
    for low, high in intervals:
        if top <= low or bottom >= high:
            kept.append((low, high))
            continue
        if bottom > low:
            kept.append((low, bottom))
        if top < high:
            kept.append((top, high))
    return kept


def full_width_bands(region, left, right):
    extent = region.bbox()
    frame = db.Box(left, extent.bottom - 1, right, extent.top + 1)
    bands = [(frame.bottom, frame.top)]
    for gap in (db.Region(frame) - region).each():
        bands = cut(bands, gap.bbox().bottom, gap.bbox().top)
    return [(low, high) for low, high in bands if high > low]


def band_at(bands, y):
    for low, high in bands:
        if low <= y <= high:
            return low, high
    return None


# ONE CELL

def measure_cell(layout, name, site, tolerance):
    cell = layout.cell(name)
    if cell is None:
        raise Failure(f"cell {name} not found in the GDS")
    dbu = layout.dbu

    # Boundary and site
    boundary = merged(layout, cell, "prBoundary").bbox()
    left, right, bottom, top = boundary.left, boundary.right, boundary.bottom, boundary.top
    width = boundary.width()
    sites = max(1, round(width * dbu / site))
    if exceeds(width * dbu - sites * site, tolerance):
        raise Failure(f"width of {name} ({width * dbu:.3f}) is not a whole number of {site:.3f} um sites")

    values = {"height": boundary.height()}
    sides = {}

    # Metal1 rails
    metal = merged(layout, cell, "Metal1")
    bands = full_width_bands(metal, left, right)
    rails = {}
    for rail, edge in (("vss", bottom), ("vdd", top)):
        band = band_at(bands, edge)
        if band is None:
            raise Failure(f"no full-width Metal1 rail on the {rail.upper()} edge of {name}")
        rails[rail] = band
        values[f"{rail}_rail_width"] = band[1] - band[0]
        values[f"{rail}_rail_y"] = (band[0] + band[1]) / 2 - bottom

    # NWell
    nwell = merged(layout, cell, "NWell")
    extent = nwell.bbox()
    values["nwell_bottom"] = extent.bottom - bottom
    values["nwell_top"] = extent.top - bottom
    sides["nwell_side"] = max(left - extent.left, extent.right - right)

    # Taps under the rails
    activ = merged(layout, cell, "Activ")
    contacts = merged(layout, cell, "Cont")
    taps = {}
    insets = []
    for rail, (low, high) in rails.items():
        tap = activ.overlapping(db.Region(db.Box(left, low, right, high)))
        if tap.is_empty():
            raise Failure(f"no tap Activ under the {rail.upper()} rail of {name}")

        # Some cells butt a source diffusion onto the tap, so take the part
        # of the shape that keeps the tap's full width, not its bounding box.
        extent = tap.bbox()
        band = band_at(full_width_bands(tap, extent.left, extent.right), (low + high) // 2)
        if band is None:
            raise Failure(f"no tap Activ band under the {rail.upper()} rail of {name}")
        strip = db.Box(extent.left, band[0], extent.right, band[1])
        if contacts.inside(db.Region(strip)).is_empty():
            raise Failure(f"tap Activ under the {rail.upper()} rail of {name} has no contacts")
        taps[rail] = db.Region(strip)
        values[f"{rail}_tap_bottom"] = band[0] - bottom
        values[f"{rail}_tap_top"] = band[1] - bottom
        insets += [extent.left - left, right - extent.right]
    sides["tap_inset"] = max(insets)

    # pSD bands
    psd = merged(layout, cell, "pSD")
    overhangs = []
    for band, under in (("low", taps["vss"]), ("high", nwell)):
        shapes = psd.overlapping(under)
        if shapes.is_empty():
            where = "VSS tap" if band == "low" else "NWell"
            raise Failure(f"no pSD band over the {where} in {name}")
        extent = shapes.bbox()
        values[f"psd_{band}_bottom"] = extent.bottom - bottom
        values[f"psd_{band}_top"] = extent.top - bottom
        overhangs += [left - extent.left, extent.right - right]
    sides["psd_side"] = max(overhangs)

    # Poly pitch per device row
    gates = merged(layout, cell, "GatPoly") & activ
    pitch = None
    for row in (gates.overlapping(nwell), gates.not_overlapping(nwell)):
        centres = sorted(gate.bbox().left + gate.bbox().right for gate in row.each())
        for first, second in zip(centres, centres[1:]):
            # Gates stacked at one x in the same row give no pitch
            if second > first:
                step = (second - first) / 2
                pitch = step if pitch is None else min(pitch, step)
    sides["poly_pitch"] = pitch

    return values, sides


# ROW TEMPLATE

def common(key, measured, dbu, tolerance):
    values = {cell: measured[cell][key] for cell in measured}
    if exceeds((max(values.values()) - min(values.values())) * dbu, tolerance):
        listed = ", ".join(f"{cell} {value * dbu:.3f}" for cell, value in values.items())
        raise Failure(f"{key} differs between cells: {listed} (tolerance {tolerance:.3f})")

    # Take the most frequent value so that one cell off by less than the
    # tolerance does not move the template.
    counts = {}
    for value in values.values():
        counts[value] = counts.get(value, 0) + 1
    return min(counts, key=lambda value: (-counts[value], value))


def extreme(key, sides, largest):
    found = {cell: sides[cell][key] for cell in sides if sides[cell][key] is not None}
    sign = -1 if largest else 1
    cell = min(found, key=lambda name: (sign * found[name], name))
    return found[cell], cell


def build_template(layout, cells, site, site_height, tolerance):
    dbu = layout.dbu
    measured = {}
    sides = {}
    for name in cells:
        measured[name], sides[name] = measure_cell(layout, name, site, tolerance)

    shared = {key: common(key, measured, dbu, tolerance) for key in SHARED}
    if exceeds((shared["vss_rail_width"] - shared["vdd_rail_width"]) * dbu, tolerance):
        raise Failure(
            f"VSS rail width {shared['vss_rail_width'] * dbu:.3f} and VDD rail width "
            f"{shared['vdd_rail_width'] * dbu:.3f} differ (tolerance {tolerance:.3f})")
    if exceeds(shared["height"] * dbu - site_height, tolerance):
        raise Failure(
            f"cell height {shared['height'] * dbu:.3f} differs from the CoreSite "
            f"height {site_height:.3f} in the LEF")

    nwell_side, nwell_cell = extreme("nwell_side", sides, largest=True)
    psd_side, psd_cell = extreme("psd_side", sides, largest=True)
    tap_inset, _ = extreme("tap_inset", sides, largest=True)
    if all(sides[name]["poly_pitch"] is None for name in sides):
        raise Failure("no cell has two gates in one device row to give the poly_pitch")
    pitch, pitch_cell = extreme("poly_pitch", sides, largest=False)

    def um(value):
        return f"{value * dbu:.3f}"

    return [
        ("height", um(shared["height"])),
        ("site", f"{site:.3f}"),
        ("rail_width", um(shared["vss_rail_width"])),
        ("vss_rail_y", um(shared["vss_rail_y"])),
        ("vdd_rail_y", um(shared["vdd_rail_y"])),
        ("nwell_bottom", um(shared["nwell_bottom"])),
        ("nwell_top", um(shared["nwell_top"])),
        ("nwell_side", um(nwell_side)),
        ("nwell_side_cell", nwell_cell),
        ("psd_low_bottom", um(shared["psd_low_bottom"])),
        ("psd_low_top", um(shared["psd_low_top"])),
        ("psd_high_bottom", um(shared["psd_high_bottom"])),
        ("psd_high_top", um(shared["psd_high_top"])),
        ("psd_side", um(psd_side)),
        ("psd_side_cell", psd_cell),
        ("vss_tap_bottom", um(shared["vss_tap_bottom"])),
        ("vss_tap_top", um(shared["vss_tap_top"])),
        ("vdd_tap_bottom", um(shared["vdd_tap_bottom"])),
        ("vdd_tap_top", um(shared["vdd_tap_top"])),
        ("tap_inset", um(tap_inset)),
        ("poly_pitch", um(pitch)),
        ("poly_pitch_cell", pitch_cell),
    ]


# OUTPUT

def write_template(path, entries, cells):
    folder = os.path.dirname(os.path.abspath(path))
    if not os.path.isdir(folder):
        raise Failure(f"output folder not found: {folder}")

    lines = [
        "# Generated by tech/measure_template.py, do not edit.",
        f"# Measured from {' '.join(sorted(cells))}.",
    ]
    lines += [f"dict set template {key} {value}" for key, value in entries]

    handle, temporary = tempfile.mkstemp(prefix=".template.", suffix=".tmp", dir=folder)
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write("\n".join(lines) + "\n")
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.remove(temporary)
        raise


def main():
    parser = argparse.ArgumentParser(description="Measure the sg13g2_stdcell row template.")
    parser.add_argument("--gds", help="kit GDS (default: sg13g2_stdcell.gds under $PDK_ROOT)")
    parser.add_argument("--lef", help="kit LEF holding SITE CoreSite")
    parser.add_argument("--cells", nargs="+", default=CELLS)
    parser.add_argument("--out", default=os.path.join(os.path.dirname(os.path.abspath(__file__)), "template.tcl"))
    parser.add_argument("--tolerance", type=float, default=0.005, help="um")
    options = parser.parse_args()

    try:
        if options.tolerance < 0:
            raise Failure("tolerance must not be negative")
        cells = list(dict.fromkeys(options.cells))
        lef = options.lef or kit_file("lef", "sg13g2_stdcell.lef")
        gds = options.gds or kit_file("gds", "sg13g2_stdcell.gds")
        site, site_height = read_site(lef)
        layout = read_layout(gds)
        entries = build_template(layout, cells, site, site_height, options.tolerance)
        write_template(options.out, entries, cells)
    except Failure as error:
        print(f"measure_template: {error}", file=sys.stderr)
        return 1

    print(f"measure_template: wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
