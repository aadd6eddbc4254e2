import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
KIT_MAP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map"


class StreamError(Exception):
    pass


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StreamError("PDK_ROOT is not set")
    path = Path(root) / relative
    if not path.is_file():
        raise StreamError(f"$PDK_ROOT/{relative}: not found")
    return path


def components(def_path):
    """Masters that the DEF places, in order of first use."""
    masters = []
    inside = False
    for line in def_path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["COMPONENTS"]:
            inside = True
        elif words[:2] == ["END", "COMPONENTS"]:
            break
        elif inside and words[:1] == ["-"] and len(words) > 2 and words[2] not in masters:
            masters.append(words[2])
    return masters


def stream(def_path, design, lef_dir, gds_dir, out):
    def_path = Path(def_path)
    if not def_path.is_file():
        raise StreamError(f"{def_path}: not found")
    masters = components(def_path)
    if not masters:
        raise StreamError(f"{def_path}: places no cells")

    # views of every placed master
    cell_lefs = []
    cell_gds = []
    for master in masters:
        for folder, suffix, found in ((lef_dir, ".lef", cell_lefs), (gds_dir, ".gds", cell_gds)):
            path = Path(folder) / f"{master}{suffix}"
            if not path.is_file():
                raise StreamError(f"{path}: not found, and {def_path} places {master}")
            found.append(str(path))
    site_lef = Path(lef_dir) / "vireo_dh.lef"
    if not site_lef.is_file():
        raise StreamError(f"{site_lef}: not found")

    # reader
    # The kit's map gives each metal and via, their pin shapes and the pin
    # names as labels their GDS numbers. Macros are taken from our GDS alone,
    # never from the LEF abstract.
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(kit_file(KIT_MAP))
    config.read_lef_with_def = False
    config.lef_files = [str(kit_file(KIT_LEF)), str(site_lef)] + cell_lefs
    config.macro_resolution_mode = 2
    config.macro_layout_files = cell_gds
    config.produce_cell_outlines = False
    config.produce_placement_blockages = False
    config.produce_regions = False
    config.paths_relative_to_cwd = True

    layout = db.Layout()
    layout.read(str(def_path), options)
    top = layout.cell(design)
    if top is None:
        raise StreamError(f"{def_path}: no design {design}")

    # checks
    for master in masters:
        cell = layout.cell(master)
        if cell is None or cell.is_empty():
            raise StreamError(f"{master}: no layout taken from {gds_dir}")
    orphans = [cell.name for cell in layout.top_cells() if cell.cell_index() != top.cell_index()]
    if orphans:
        raise StreamError(f"{def_path}: cells outside {design}: {', '.join(orphans)}")

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    save = db.SaveLayoutOptions()
    save.format = "GDS2"
    save.gds2_write_timestamps = False
    save.gds2_libname = design
    save.select_cell(top.cell_index())
    layout.write(str(out), save)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stream a placed and routed block to GDS with our cell GDS.")
    parser.add_argument("def_path", metavar="DEF")
    parser.add_argument("--design", default="vireo_demo")
    parser.add_argument("--lef-dir", default="build/lef")
    parser.add_argument("--gds-dir", default="build/gds")
    parser.add_argument("--out", required=True, help="GDS file to write")
    args = parser.parse_args(argv)
    try:
        stream(args.def_path, args.design, args.lef_dir, args.gds_dir, args.out)
    except StreamError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
