import argparse
import sys
from pathlib import Path

import klayout.db as db

from vireo import fill, frame, schematic, tech

ROOT = Path(__file__).resolve().parents[1]

# direction and use of every port, by cell
PORTS = {
    "vireo_mcml_buf_1": {
        "A": ("INPUT", "SIGNAL"),
        "A_N": ("INPUT", "SIGNAL"),
        "X": ("OUTPUT", "SIGNAL"),
        "X_N": ("OUTPUT", "SIGNAL"),
        "VBN": ("INPUT", "ANALOG"),
        "VBP": ("INPUT", "ANALOG"),
        "VDD": ("INOUT", "POWER"),
        "VSS": ("INOUT", "GROUND"),
    },
    "vireo_mcml_term_1": {
        "A": ("INPUT", "SIGNAL"),
        "A_N": ("INPUT", "SIGNAL"),
        "VBN": ("INPUT", "ANALOG"),
        "VBP": ("INPUT", "ANALOG"),
        "VDD": ("INOUT", "POWER"),
        "VSS": ("INOUT", "GROUND"),
    },
    "vireo_mcml_rbias": {
        "IREF": ("INPUT", "ANALOG"),
        "VBN": ("OUTPUT", "ANALOG"),
        "VBP": ("OUTPUT", "ANALOG"),
        "VDD": ("INOUT", "POWER"),
        "VSS": ("INOUT", "GROUND"),
    },
    **{cell: {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")} for cell in fill.SITES},
}

# the placer's filler cells
SPACERS = set(fill.SITES)

# pins that abut from cell to cell rather than being routed
ABUTTED = {"VDD", "VSS", "VBN", "VBP"}

METALS = ("Metal1", "Metal2", "Metal3")
VIAS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3")}

HEADER = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]


class LefError(Exception):
    pass


def number(value_nm):
    text = f"{value_nm / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def rect_lines(region, indent):
    boxes = set()
    for polygon in region.each():
        if polygon.is_box():
            parts = [polygon]
        else:
            parts = polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)
        for part in parts:
            if not part.is_box():
                raise LefError(f"the shape {polygon} is not made of rectangles")
            box = part.bbox()
            boxes.add((box.left, box.bottom, box.right, box.top))
    return [f"{indent}RECT {' '.join(number(v) for v in box)} ;" for box in sorted(boxes)]


def read_gds(cell, gds):
    gds = Path(gds)
    if not gds.is_file():
        raise LefError(f"{cell}: no GDS at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"{cell}: cannot read {gds}: {error}") from error
    if not layout.has_cell(cell):
        raise LefError(f"{cell}: {gds} holds no cell {cell}")
    return layout, layout.cell(cell)


def extract(layout, top, kit):
    numbers = tech.layers(kit)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    drawn = {}
    for name in list(METALS) + list(VIAS):
        drawn[name] = l2n.make_layer(layout.layer(*numbers[name]), name)
        l2n.connect(drawn[name])
    for via, (below, above) in VIAS.items():
        l2n.connect(drawn[below], drawn[via])
        l2n.connect(drawn[via], drawn[above])
    for metal in METALS:
        text = l2n.make_text_layer(layout.layer(*numbers[f"{metal}.text"]), f"{metal}.text")
        l2n.connect(drawn[metal], text)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    return l2n, drawn, circuit


def label_layers(layout, top, kit):
    found = {}
    for metal in METALS:
        index = layout.layer(*tech.layers(kit)[f"{metal}.text"])
        for shape in top.begin_shapes_rec(index).each():
            if shape.shape().is_text():
                found.setdefault(shape.shape().text_string, set()).add(metal)
    return found


def outline(layout, top, kit, cell):
    boundary = layout.layer(*tech.layers(kit)["prBoundary"])
    region = db.Region(top.begin_shapes_rec(boundary))
    if region.is_empty():
        raise LefError(f"{cell}: the GDS has no prBoundary")
    return region.bbox()


def macro(cell, gds, schematic_path=None, kit=tech.KIT, gds_name=None):
    if cell not in PORTS:
        raise LefError(f"{cell}: no port table for this cell")
    source = Path(schematic_path) if schematic_path else ROOT / "cells" / f"{cell}.spice"
    try:
        tech.layers(kit)
        ports = schematic.read(source, cell).ports
    except (tech.TechError, schematic.SchematicError) as error:
        message = str(error)
        raise LefError(message if message.startswith(cell) else f"{cell}: {message}") from error
    table = PORTS[cell]
    if set(ports) != set(table):
        raise LefError(f"{cell}: schematic ports {' '.join(ports)} differ from the port table {' '.join(table)}")

    layout, top = read_gds(cell, gds)
    box = outline(layout, top, kit, cell)
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{cell}: the outline does not start at 0, 0")
    l2n, drawn, circuit = extract(layout, top, kit)

    labels = label_layers(layout, top, kit)
    named = {}
    obstruction = {metal: db.Region() for metal in METALS}
    for net in circuit.each_net():
        if "," in net.name:
            raise LefError(f"{cell}: the labels {net.name.replace(',', ' and ')} sit on one net")
        name = net.name if net.name in table else None
        if name:
            named.setdefault(name, []).append(net)
        for metal in METALS:
            if not name or metal not in labels[name]:
                obstruction[metal] += l2n.shapes_of_net(net, drawn[metal], True)

    lines = [f"MACRO {cell}", f"  CLASS CORE{' SPACER' if cell in SPACERS else ''} ;", "  ORIGIN 0 0 ;",
             f"  FOREIGN {cell} 0 0 ;",
             f"  SIZE {number(box.width())} BY {number(box.height())} ;",
             "  SYMMETRY X Y ;", f"  SITE {frame.SITE} ;"]
    for port in ports:
        if port not in named:
            raise LefError(f"{cell}: port {port} has no label on metal in the GDS")
        direction, use = table[port]
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if port in ABUTTED:
            lines.append("    SHAPE ABUTMENT ;")
        pieces = []
        for net in named[port]:
            # the pin is the net's metal on the layers that carry its labels
            piece = []
            for metal in sorted(labels[port]):
                piece += [f"      LAYER {metal} ;"] + rect_lines(l2n.shapes_of_net(net, drawn[metal], True), "        ")
            pieces.append(piece)
        for piece in sorted(pieces):
            lines += ["    PORT"] + piece + ["    END"]
        lines.append(f"  END {port}")

    blocked = []
    for metal in METALS:
        if not obstruction[metal].is_empty():
            blocked += [f"    LAYER {metal} ;"] + rect_lines(obstruction[metal], "      ")
    if blocked:
        lines += ["  OBS"] + blocked + ["  END"]
    lines += [f"END {cell}", ""]
    first = f"# Generated by vireo.lef from {gds_name or Path(gds).as_posix()}; do not edit."
    return "\n".join([first] + HEADER + lines + ["END LIBRARY", ""])


def site():
    lines = [f"SITE {frame.SITE}", "  CLASS CORE ;", "  SYMMETRY X Y ;",
             f"  SIZE {number(frame.nm(frame.SITE_WIDTH))} BY {number(frame.nm(frame.HEIGHT))} ;",
             f"END {frame.SITE}", ""]
    first = "# Generated by vireo.lef from vireo.frame; do not edit."
    return "\n".join([first] + HEADER + lines + ["END LIBRARY", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vireo.lef", description="Write a cell's LEF from its GDS, or the site LEF.")
    parser.add_argument("cell", nargs="?")
    parser.add_argument("--gds")
    parser.add_argument("--site", action="store_true", help=f"write the {frame.SITE} site")
    parser.add_argument("--schematic", help="default: cells/CELL.spice")
    parser.add_argument("--kit", default=tech.KIT)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    if args.site == bool(args.cell):
        parser.error("give a cell or --site")
    if args.cell and not args.gds:
        parser.error("a cell needs --gds")
    try:
        text = site() if args.site else macro(args.cell, args.gds, args.schematic, args.kit)
    except LefError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
