from vireo import mcml_buf, tech

CELL = "vireo_mcml_term_1"
PORTS = ["A", "A_N", "VBN", "VBP", "VDD", "VSS"]

# (input, inner output) of the lower and the upper half, as the buffer's
SIDES = (("A", "Y_N"), ("A_N", "Y"))


def draw(schematic_path, kit=tech.KIT, cell=CELL):
    return mcml_buf.draw(schematic_path, kit, cell, ports=PORTS, sides=SIDES, output_pins=False)
