from vireo import frame as fr
from vireo import schematic, tech

SITES = {"vireo_fill_1": 1, "vireo_fill_2": 2}
PORTS = ["VDD", "VSS"]


def draw(schematic_path, kit=tech.KIT, cell="vireo_fill_1"):
    if cell not in SITES:
        raise schematic.SchematicError(f"{cell}: not a fill cell; the fill cells are {', '.join(SITES)}")
    sub = schematic.read(schematic_path, cell)
    if sub.ports != PORTS:
        raise schematic.SchematicError(f"{cell}: ports are {' '.join(sub.ports)}, a fill cell has {' '.join(PORTS)}")
    if sub.devices:
        raise schematic.SchematicError(f"{cell}: a fill cell has no devices, the schematic has {', '.join(sub.devices)}")

    frame = fr.Frame(SITES[cell], kit=kit)
    canvas = fr.Canvas(cell, kit)
    frame.draw(canvas)
    return canvas, None, frame
