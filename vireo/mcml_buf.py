from dataclasses import dataclass
from math import ceil

from vireo import frame as fr
from vireo import schematic
from vireo import tech

CELL = "vireo_mcml_buf_1"
PORTS = ["A", "A_N", "X", "X_N", "VBN", "VBP", "VDD", "VSS"]
SITES = 5

# Metal2 track of each net, counted from the left edge
TRACKS = {"VBN": 0, "TAIL": 1, "in": 2, "out": 3, "VBP": 4}

# left end of the NMOS strip, which keeps the source strap clear of the TAIL track
NMOS_LEFT = 0.14

# (input, output) of the lower and the upper half
SIDES = (("A", "X_N"), ("A_N", "X"))


class LayoutError(Exception):
    pass


@dataclass(frozen=True)
class Size:
    w: float
    l: float


@dataclass(frozen=True)
class Sizes:
    load: Size
    pair: Size
    tail_finger: Size


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


def ceil_grid(value, grid):
    return round(ceil(value / grid - 1e-9) * grid, 4)


def device_size(cell, device, fingers=1):
    p = device.params
    if device.model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
        raise LayoutError(f"{cell}: {device.name} is a {device.model}, the buffer uses sg13_lv devices")
    total = p["w"] * p["m"] * 1e6
    width = snap(total / fingers)
    if abs(width * fingers - total) > 1e-6:
        raise LayoutError(f"{cell}: {device.name} w = {total:g} um does not split into {fingers} fingers on the grid")
    if fingers == 1 and (p["ng"] != 1 or p["m"] != 1):
        raise LayoutError(f"{cell}: {device.name} is drawn as one finger, not ng = {p['ng']:g}, m = {p['m']:g}")
    length = snap(p["l"] * 1e6)
    if abs(length - p["l"] * 1e6) > 1e-6:
        raise LayoutError(f"{cell}: {device.name} l = {p['l'] * 1e6:g} um is off the drawing grid")
    return Size(width, length)


def find(cell, devices, what, **terminals):
    found = [d for d in devices if all(d.terminal(k) == v for k, v in terminals.items())]
    if len(found) != 1:
        wanted = ", ".join(f"{k}={v}" for k, v in terminals.items())
        raise LayoutError(f"{cell}: expected one {what} with {wanted}, found {len(found)}")
    return found[0]


def read_sizes(path, cell=CELL, ports=PORTS, sides=SIDES):
    try:
        sub = schematic.read(path, cell)
    except schematic.SchematicError as error:
        raise LayoutError(str(error)) from error
    if sub.ports != ports:
        raise LayoutError(f"{cell}: ports are {' '.join(sub.ports)}, the layout draws {' '.join(ports)}")
    devices = list(sub.devices.values())
    nmos = [d for d in devices if d.model == "sg13_lv_nmos"]
    pmos = [d for d in devices if d.model == "sg13_lv_pmos"]
    if len(nmos) + len(pmos) != len(devices) or len(nmos) != 3 or len(pmos) != 2:
        raise LayoutError(f"{cell}: the layout draws three sg13_lv_nmos and two sg13_lv_pmos, "
                          f"the schematic has {len(nmos)} and {len(pmos)} of {len(devices)} devices")

    tail = find(cell, nmos, "tail", g="VBN", s="VSS", b="VSS")
    tail_node = tail.terminal("d")
    if tail_node in ports:
        raise LayoutError(f"{cell}: the tail drain is the port {tail_node}")
    loads, pairs = [], []
    for net_in, net_out in sides:
        pairs.append(find(cell, nmos, "input device", d=net_out, g=net_in, s=tail_node, b="VSS"))
        loads.append(find(cell, pmos, "load", d=net_out, g="VBP", s="VDD", b="VDD"))

    sizes = [device_size(cell, d) for d in pairs], [device_size(cell, d) for d in loads]
    for group, (first, second) in zip(("input pair", "loads"), sizes):
        if first != second:
            raise LayoutError(f"{cell}: the {group} differ ({first} and {second}); the halves are mirror images")
    return Sizes(load=sizes[1][0], pair=sizes[0][0], tail_finger=device_size(cell, tail, fingers=2))


def via_box(x, y, size, enclosure):
    """Metal box around a via at (x, y): the narrow enclosure across x, the end enclosure along y."""
    half = size / 2
    return (x - half - enclosure[0], y - half - enclosure[1], x + half + enclosure[0], y + half + enclosure[1])


def union_box(*boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def contact_column(x, bottom, count, rules):
    """Contacts centred on x, stacked upwards from bottom."""
    half = rules.cont_size / 2
    pitch = rules.cont_size + rules.cont_space
    return [(x - half, bottom + i * pitch, x + half, bottom + i * pitch + rules.cont_size) for i in range(count)]


def plan(sizes, frame, cell=CELL):
    """Boxes of the lower half, with the Metal2 joints and the pin boxes of its input and output."""
    r = frame.rules
    b = frame.bands
    cont = r.cont_size
    track = {net: fr.m2_track_x(index) for net, index in TRACKS.items()}
    shapes = []

    def add(layer, box):
        shapes.append((layer, tuple(snap(v) for v in box)))

    def fail(text):
        raise LayoutError(f"{cell}: {text}")

    # sizes the frame and the contacts allow
    smallest = cont + 2 * r.cont_activ_enclosure
    for name, width in (("input pair", sizes.pair.w), ("load", sizes.load.w), ("tail finger", sizes.tail_finger.w)):
        if width < smallest - 1e-9:
            fail(f"the {name} is {width} um wide, narrower than one contact ({smallest:.2f} um)")
    if sizes.tail_finger.l < cont + 2 * r.cont_poly_enclosure - 1e-9:
        fail(f"the tail gate of {sizes.tail_finger.l} um is shorter than its contact needs")

    # NMOS strip: VSS | tail gate | TAIL | input gate | out
    # The tail starts at the left end and the pair ends under the output bar.
    x_out = track["out"]
    strip_left = NMOS_LEFT
    tail_left = strip_left + r.cont_activ_enclosure + cont + r.cont_gate_space
    tail_right = tail_left + sizes.tail_finger.l
    pair_right = x_out - cont / 2 - r.cont_gate_space
    pair_left = pair_right - sizes.pair.l
    strip_right = x_out + cont / 2 + r.cont_activ_enclosure
    if pair_left - tail_right < 2 * r.cont_gate_space + cont - 1e-9:
        fail(f"the tail ({sizes.tail_finger.l} um) and input ({sizes.pair.l} um) gates are too long for {SITES} sites")

    n_bottom = b.nmos_bottom
    tail_top = n_bottom + sizes.tail_finger.w
    pair_top = n_bottom + sizes.pair.w
    strip_top = max(tail_top, pair_top)
    if strip_top > b.nmos_top + 1e-9:
        fail(f"NMOS of {max(sizes.pair.w, sizes.tail_finger.w)} um do not fit in the NMOS band")
    # each gate sees its own width; the narrower part runs the whole strip
    add("Activ", (strip_left, n_bottom, strip_right, n_bottom + min(sizes.pair.w, sizes.tail_finger.w)))
    add("Activ", (strip_left, n_bottom, tail_right + r.sd_extension, tail_top))
    add("Activ", (pair_left - r.sd_extension, n_bottom, strip_right, pair_top))

    # gate contacts in one row above the strip
    row_bottom = strip_top + r.polycont_activ_space
    row_top = row_bottom + cont
    row_y = (row_bottom + row_top) / 2

    # tail gate, contacted to VBN
    add("GatPoly", (tail_left, n_bottom - r.poly_endcap, tail_right, row_top + r.cont_poly_enclosure))
    vbn_contact = (tail_left + r.cont_poly_enclosure, row_bottom, tail_left + r.cont_poly_enclosure + cont, row_top)
    add("Cont", vbn_contact)
    vbn_via = via_box(track["VBN"], row_y, r.via1_size, r.m1_via1_enclosure)
    vbn_metal = union_box(vbn_via, (vbn_via[0], vbn_via[1], vbn_contact[2], vbn_via[3]))
    add("Metal1", vbn_metal)
    add("Via1", via_box(track["VBN"], row_y, r.via1_size, (0, 0)))

    # source contacts to VSS, as many as leave room for the VBN metal above
    source_x = strip_left + r.cont_activ_enclosure + cont / 2
    pitch = cont + r.cont_space
    count = 0
    while True:
        top = n_bottom + r.cont_activ_enclosure + (count + 1) * pitch - r.cont_space
        if top > tail_top - r.cont_activ_enclosure + 1e-9:
            break
        if top + r.m1_cont_enclosure[1] + r.m1_space > vbn_metal[1] + 1e-9:
            break
        count += 1
    if count == 0:
        fail("no room for a source contact on the tail")
    sources = contact_column(source_x, n_bottom + r.cont_activ_enclosure, count, r)
    for box in sources:
        add("Cont", box)
    add("Metal1", (source_x - cont / 2, 0, source_x + cont / 2, sources[-1][3] + r.m1_cont_enclosure[1]))

    # tail node, carried to Metal2 on its track
    tail_x = snap((tail_right + pair_left) / 2)
    tail_y = snap(n_bottom + min(sizes.pair.w, sizes.tail_finger.w) / 2)
    tail_contact = (tail_x - cont / 2, tail_y - cont / 2, tail_x + cont / 2, tail_y + cont / 2)
    add("Cont", tail_contact)
    tail_via = via_box(track["TAIL"], tail_y, r.via1_size, r.m1_via1_enclosure)
    add("Metal1", union_box(tail_via, (tail_via[0], tail_via[1], tail_contact[2], tail_via[3])))
    add("Via1", via_box(track["TAIL"], tail_y, r.via1_size, (0, 0)))

    # input gate, contacted left of the output bar
    out_bar_left = x_out - r.via1_size / 2 - r.m1_via1_enclosure[0]
    out_bar_right = x_out + r.via1_size / 2 + r.m1_via1_enclosure[0]
    in_contact = (out_bar_left - r.m1_space - cont, row_bottom, out_bar_left - r.m1_space, row_top)
    in_pad = (in_contact[0] - r.cont_poly_enclosure, in_contact[1] - r.cont_poly_enclosure,
              max(pair_right, in_contact[2] + r.cont_poly_enclosure), in_contact[3] + r.cont_poly_enclosure)
    if in_pad[0] - tail_right < r.poly_space - 1e-9:
        fail(f"the input gate contact comes {in_pad[0] - tail_right:.3f} um from the tail gate")
    add("GatPoly", (pair_left, n_bottom - r.poly_endcap, pair_right, in_pad[3]))
    add("GatPoly", in_pad)
    add("Cont", in_contact)

    # input pin centred on its track, no taller than the area rule asks, as it runs beside the output bar
    in_via = via_box(track["in"], row_y, r.via1_size, r.m1_via1_enclosure)
    in_half = max(in_via[2], in_contact[2]) - track["in"]
    in_height = max(in_via[3] - in_via[1], ceil_grid(r.m1_area / (2 * in_half), r.grid))
    in_metal = (track["in"] - in_half, in_via[1], track["in"] + in_half, in_via[1] + in_height)
    if in_metal[0] - vbn_metal[2] < r.m1_space - 1e-9:
        fail("the input pin comes too near the VBN contact")
    add("Metal1", in_metal)

    # PMOS load: VDD | gate | out, drain under the output bar
    p_bottom = b.pmos_bottom
    p_top = p_bottom + sizes.load.w
    if p_top > b.pmos_top + 1e-9:
        fail(f"a PMOS of {sizes.load.w} um does not fit in the PMOS band")
    load_right = x_out - cont / 2 - r.cont_gate_space
    load_left = load_right - sizes.load.l
    p_left = load_left - r.cont_gate_space - cont - r.cont_activ_enclosure
    if p_left < r.activ_space / 2 - 1e-9:
        fail(f"a load gate of {sizes.load.l} um is too long for {SITES} sites")
    add("Activ", (p_left, p_bottom, strip_right, p_top))
    p_count = max(1, fr.contact_count(sizes.load.w, r))
    p_span = p_count * cont + (p_count - 1) * r.cont_space
    p_first = snap(p_bottom + (sizes.load.w - p_span) / 2)
    vdd_x = p_left + r.cont_activ_enclosure + cont / 2
    vdd_contacts = contact_column(vdd_x, p_first, p_count, r)
    out_pmos = contact_column(x_out, p_first, p_count, r)
    for box in vdd_contacts + out_pmos:
        add("Cont", box)
    vdd_strap = (vdd_x - cont / 2, vdd_contacts[0][1] - r.m1_cont_enclosure[1],
                 vdd_x + cont / 2, fr.VDD_Y - fr.RAIL_WIDTH / 2)
    add("Metal1", vdd_strap)
    beside = in_metal[0] < vdd_strap[2] + r.m1_space and vdd_strap[0] < in_metal[2] + r.m1_space
    if beside and in_metal[3] + r.m1_space > vdd_strap[1] + 1e-9:
        fail("the input pin meets the VDD strap of the load")

    # output bar over the NMOS and PMOS drains
    pair_y = snap(n_bottom + sizes.pair.w / 2)
    out_nmos = (x_out - cont / 2, pair_y - cont / 2, x_out + cont / 2, pair_y + cont / 2)
    add("Cont", out_nmos)
    out_bar = (out_bar_left, out_nmos[1] - r.m1_cont_enclosure[1],
               out_bar_right, out_pmos[-1][3] + r.m1_cont_enclosure[1])
    add("Metal1", out_bar)

    # load gate, contacted to VBP above the PMOS and clear of the output bar
    vbp_y = ceil_grid(max(p_top + r.polycont_activ_space + cont / 2,
                          out_bar[3] + r.m1_space + r.via1_size / 2 + r.m1_via1_enclosure[1]), r.grid)
    vbp_contact = (load_left + r.cont_poly_enclosure, vbp_y - cont / 2,
                   load_left + r.cont_poly_enclosure + cont, vbp_y + cont / 2)
    vbp_pad = (load_left, vbp_contact[1] - r.cont_poly_enclosure,
               max(load_right, vbp_contact[2] + r.cont_poly_enclosure), vbp_contact[3] + r.cont_poly_enclosure)
    if in_pad[3] + r.poly_space > p_bottom - r.poly_endcap + 1e-9:
        fail(f"the input gate contact comes within {r.poly_space} um of the load's gate")
    add("GatPoly", (load_left, p_bottom - r.poly_endcap, load_right, vbp_pad[3]))
    add("GatPoly", vbp_pad)
    add("Cont", vbp_contact)
    vbp_via = via_box(track["VBP"], vbp_y, r.via1_size, r.m1_via1_enclosure)
    if vbp_via[3] + r.m1_wide_space > fr.VDD_Y - fr.RAIL_WIDTH / 2 + 1e-9:
        fail(f"a load of {sizes.load.w} um leaves no room for its gate contact below the VDD rail")
    add("Metal1", union_box(vbp_via, (vbp_contact[0], vbp_via[1], vbp_via[2], vbp_via[3])))
    add("Via1", via_box(track["VBP"], vbp_y, r.via1_size, (0, 0)))

    joints = {"VBN": row_y, "TAIL": tail_y, "VBP": vbp_y}
    pins = {"in": in_metal, "out": out_bar}
    return shapes, joints, pins, track


def draw(schematic_path, kit=tech.KIT, cell=CELL, ports=PORTS, sides=SIDES, output_pins=True):
    """The cell on the buffer's plan; without output pins the output bars stay unlabelled inner wires."""
    sizes = read_sizes(schematic_path, cell, ports, sides)
    frame = fr.Frame(SITES, bias=True, kit=kit)
    canvas = fr.Canvas(cell, kit)
    frame.draw(canvas)
    r = frame.rules
    shapes, joints, pins, track = plan(sizes, frame, cell)
    if not output_pins:
        del pins["out"]

    for upper, (net_in, net_out) in zip((False, True), sides):
        half = fr.Half(canvas, upper)
        names = {"in": net_in, "out": net_out}
        for layer, box in shapes:
            half.box(layer, *box)
        for role, box in pins.items():
            half.box("Metal1.pin", *box)
            half.label("Metal1.text", names[role], track[role], snap((box[1] + box[3]) / 2))

    # Metal2 joins the halves: the tail node, the two VBN stripes, and VBP
    for net, y in joints.items():
        x = track[net]
        lower = via_box(x, y, r.via1_size, r.m2_via1_enclosure)
        canvas.box("Metal2", lower[0], lower[1], lower[2], fr.HEIGHT - lower[1])
    for net, heights in frame.stripes().items():
        for y in heights:
            if not joints[net] < y < fr.HEIGHT - joints[net]:
                raise LayoutError(f"{cell}: the {net} joint misses its stripe at {y:.2f} um")
            canvas.box("Via2", *via_box(track[net], y, r.via2_size, (0, 0)))
    return canvas, sizes, frame
