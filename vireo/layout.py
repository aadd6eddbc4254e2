import argparse
import sys
from pathlib import Path

from vireo import fill, frame, mcml_buf, mcml_term, rbias, schematic, tech

ROOT = Path(__file__).resolve().parents[1]

GENERATORS = {
    mcml_buf.CELL: mcml_buf.draw,
    mcml_term.CELL: mcml_term.draw,
    rbias.CELL: rbias.draw,
    **{cell: fill.draw for cell in fill.SITES},
}

FAILURES = (mcml_buf.LayoutError, schematic.SchematicError, tech.TechError, frame.FrameError)


def build(cell, out, schematic_path=None, kit=tech.KIT):
    if cell not in GENERATORS:
        raise mcml_buf.LayoutError(f"{cell}: no layout generator; known cells are {', '.join(sorted(GENERATORS))}")
    source = Path(schematic_path) if schematic_path else ROOT / "cells" / f"{cell}.spice"
    try:
        canvas = GENERATORS[cell](source, kit=kit, cell=cell)[0]
    except FAILURES as error:
        message = str(error)
        if not message.startswith(cell):
            message = f"{cell}: {message}"
        raise type(error)(message) from error
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    canvas.write(out)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vireo.layout", description="Draw a cell's GDS from its schematic.")
    parser.add_argument("cell")
    parser.add_argument("--out", required=True, help="GDS file to write")
    parser.add_argument("--schematic", help="default: cells/CELL.spice")
    parser.add_argument("--kit", default=tech.KIT)
    args = parser.parse_args(argv)
    try:
        build(args.cell, args.out, args.schematic, args.kit)
    except FAILURES as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
