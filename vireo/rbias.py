from dataclasses import dataclass
from math import ceil

import klayout.db as db

from vireo import devices as dv
from vireo import frame as fr
from vireo import schematic, tech
from vireo.mcml_buf import LayoutError
from vireo.router import Net, Router

CELL = "vireo_mcml_rbias"
PORTS = ["IREF", "VBN", "VBP", "VDD", "VSS"]

# IREF's Metal2 pin runs the height of this track; devices start two tracks on
PIN_TRACK = 1
FIRST_TRACK = 2


def read_devices(path, cell, frame, kit):
    try:
        sub = schematic.read(path, cell)
    except schematic.SchematicError as error:
        raise LayoutError(str(error)) from error
    if sub.ports != PORTS:
        raise LayoutError(f"{cell}: ports are {' '.join(sub.ports)}, the layout draws {' '.join(PORTS)}")
    r = frame.rules
    b = frame.bands
    bands = {dv.NMOS: ("NMOS", b.nmos_top - b.nmos_bottom), dv.PMOS: ("PMOS", b.pmos_top - b.pmos_bottom)}
    islands = {dv.NMOS: [], dv.PMOS: []}
    resistors = []
    low, high = dv.resistor_room(frame, kit)
    for device in sub.devices.values():
        name = device.name
        p = device.params
        if device.model in bands:
            band, room = bands[device.model]
            bulk = "VSS" if device.model == dv.NMOS else "VDD"
            if device.terminal("b") != bulk:
                raise LayoutError(f"{cell}: {name} has its bulk on {device.terminal('b')}, "
                                  f"its band is tied to {bulk}")
            per_device = whole(cell, name, p, "ng")
            fingers = whole(cell, name, p, "m") * per_device
            width = p["w"] * 1e6 / per_device
            length = p["l"] * 1e6
            if not dv.on_grid(width, r.grid) or not dv.on_grid(length, r.grid):
                raise LayoutError(f"{cell}: {name} w/ng = {width:g} um or l = {length:g} um "
                                  f"is off the {r.grid} um grid")
            width, length = dv.snap(width), dv.snap(length)
            if width > room + 1e-9:
                raise LayoutError(f"{cell}: {name} has fingers {width:g} um wide, "
                                  f"more than the {room:.2f} um {band} band")
            if length < r.poly_width - 1e-9:
                raise LayoutError(f"{cell}: {name} l = {length:g} um is shorter than the {r.poly_width} um poly")
            islands[device.model].append(dv.MosIsland(device, fingers, width, length, dv.mos_pitch(length, r),
                                                      device.model == dv.PMOS))
        elif device.model == dv.RESISTOR:
            if p.get("b", 0) != 0:
                raise LayoutError(f"{cell}: {name} has b = {p['b']:g}; the resistors are drawn straight")
            if "w" not in p or "l" not in p:
                raise LayoutError(f"{cell}: {name} needs w and l")
            width, length = p["w"] * 1e6, p["l"] * 1e6
            if not dv.on_grid(width, r.grid) or not dv.on_grid(length, r.grid):
                raise LayoutError(f"{cell}: {name} w = {width:g} um or l = {length:g} um is off the {r.grid} um grid")
            width, length = dv.snap(width), dv.snap(length)
            if device.terminal("bn") != "VSS":
                raise LayoutError(f"{cell}: {name} has bn on {device.terminal('bn')}, "
                                  f"the resistors sit on the substrate at VSS")
            rule = dv.resistor_rules(kit).min_width
            if width < rule - 1e-9:
                raise LayoutError(f"{cell}: {name} w = {width:g} um is narrower than the {rule} um an rppd needs")
            if width > high - low + 1e-9:
                raise LayoutError(f"{cell}: {name} w = {width:g} um is wider than the {high - low:.2f} um of substrate "
                                  f"beside the NMOS band")
            apart = dv.heads_apart(length, r, kit)
            resistors += [dv.Resistor(device, width, length, apart) for _ in range(whole(cell, name, p, "m"))]
        else:
            raise LayoutError(f"{cell}: {name} is a {device.model}, which the bias cell does not draw")
    return islands[dv.NMOS], islands[dv.PMOS], resistors


def whole(cell, name, params, key):
    value = params.get(key, 1)
    if value < 1 or value != int(value):
        raise LayoutError(f"{cell}: {name} has {key} = {value:g}, not a whole number of devices")
    return int(value)


# placement

@dataclass(frozen=True)
class Slot:
    name: str
    drain_first: bool = False
    gate_outside: bool = False
    short_drain: bool = False
    anchor: tuple = None


# The amplifier and the replica sit together at one end of the cell, with XCC beside them on the
# lower NMOS strip and the resistors beyond. Each band lists its devices in placing order, left to
# right before the cell is mirrored. NMOS bands are packed; PMOS bands are laid from the right,
# each device where its anchor (own role, device, role) puts its net on the track of an NMOS
# terminal, so that the net runs straight down one Metal2 track.
# REP is the loop's most sensitive node. XA2's gate contact sits beyond its source and joins
# XRON's drain on Metal1, clear of V1; XRON's and XRL's gate contacts sit beyond their sources,
# away from REP's track; and their gates hug their drains on REP.
UPPER, LOWER = True, False
GROUP = {
    (UPPER, dv.NMOS): (Slot("XA1", drain_first=True), Slot("XA2", drain_first=True, gate_outside=True),
                       Slot("XRON", drain_first=True, gate_outside=True, short_drain=True),
                       Slot("XROFF", drain_first=True), Slot("XRT")),
    (LOWER, dv.NMOS): (Slot("XRZ", drain_first=True), Slot("XAT", drain_first=True), Slot("XS")),
    (UPPER, dv.PMOS): (Slot("XA3", anchor=("d", "XA1", "d")), Slot("XA4", anchor=("d", "XA2", "d")),
                       Slot("XRL", drain_first=True, gate_outside=True, short_drain=True,
                            anchor=("d", "XRON", "d"))),
    (LOWER, dv.PMOS): (Slot("XO", anchor=("g", "XA2", "d")),),
}
COMPENSATION = "XCC"

# nets of the loop, routed ahead of the others while the tracks beside the group are free
LOOP_NETS = ("V1", "REP", "N1", "CZ", "CS", "RT")


def next_track(x):
    """First track whose centre lies at x or right of it."""
    return int(ceil((x - fr.M2_OFFSET) / fr.M2_PITCH - 1e-9))


def orient(units):
    """Turn each resistor so that neighbours face each other with the net they share."""
    for i, unit in enumerate(units):
        one, two = unit.device.terminal("1"), unit.device.terminal("2")
        if i == 0:
            following = set(units[1].nets()) if len(units) > 1 else set()
            unit.flipped = one in following and two not in following
        else:
            unit.flipped = units[i - 1].nets()[1] == two


def role_track(island, role):
    """Track of an island's gate contact ("g") or of its first column on the drain or source."""
    if role == "g":
        return island.gate_track
    net = island.device.terminal(role)
    return next(t for t, n in zip(island.columns, island.column_nets()) if n == net)


def lay_strip(items, track, clearance):
    """Islands and resistors from one track rightwards; returns the first track free for a MOS island."""
    free = track
    for item in items:
        if isinstance(item, dv.Resistor):
            item.first = track
            track = next_track(item.right_x + fr.M2_PITCH)
            free = next_track(item.right_x + clearance)
        else:
            item.first = free
            track = free = item.last + 2
    return free


def lay_group(islands, start):
    """The group's bands from one track; returns the islands of each half."""
    by_name = {island.device.name: island for island in islands}
    halves = ([], [])
    for upper in (UPPER, LOWER):
        track = start
        for slot in GROUP[(upper, dv.NMOS)]:
            island = by_name.pop(slot.name, None)
            if island is not None:
                fit(island, slot)
                island.first = track
                halves[int(upper)].append(island)
                track = island.last + 2
    nmos = placed(halves)
    for upper in (UPPER, LOWER):
        limit = None
        row = []
        for slot in reversed(GROUP[(upper, dv.PMOS)]):
            island = by_name.pop(slot.name, None)
            if island is None:
                continue
            fit(island, slot)
            island.first = start
            if slot.anchor and slot.anchor[1] in nmos:
                role, other, other_role = slot.anchor
                island.first = role_track(nmos[other], other_role) - (role_track(island, role) - island.first)
            if limit is not None:
                island.first = min(island.first, limit - (island.last - island.first))
            if island.first < FIRST_TRACK:
                raise LayoutError(f"{slot.name} finds no room left of the group's other PMOS devices")
            limit = island.first - 2
            row.insert(0, island)
        halves[int(upper)].extend(row)
    return halves


def fit(island, slot):
    island.drain_first = slot.drain_first
    island.gate_outside = slot.gate_outside
    island.short_drain = slot.short_drain


def placed(halves):
    return {island.device.name: island for half in halves for island in half}


def lay_out(outside, compensation, group, units, split, clearance):
    """Every device for one split of the resistors, the chain's tail on the lower strip and the
    rest reversed on the upper; returns the sites and the devices of each half."""
    lower_units = units[len(units) - split:]
    upper_units = units[:len(units) - split][::-1]
    orient(lower_units)
    orient(upper_units)
    lower = lay_strip(outside + lower_units + compensation, FIRST_TRACK, clearance)
    upper = lay_strip(upper_units, FIRST_TRACK, clearance)
    halves = lay_group(group, max(lower, upper))
    last = max(island.last for half in halves for island in half)
    lower_items = outside + lower_units + compensation
    return last + 2, (lower_items + halves[0], upper_units + halves[1])


def place(nmos, pmos, resistors, clearance):
    """Splits the resistors between the strips for the narrowest cell."""
    names = {slot.name for band in GROUP.values() for slot in band}
    group = [island for island in nmos + pmos if island.device.name in names]
    loose = [island for island in pmos if island.device.name not in names]
    if loose:
        raise LayoutError(f"{loose[0].device.name} is a PMOS device outside the amplifier and the replica, "
                          f"which the layout has no place for")
    compensation = [island for island in nmos if island.device.name == COMPENSATION]
    for island in compensation:
        island.drain_first = True
    outside = [island for island in nmos if island not in group and island not in compensation]
    widths = [(lay_out(outside, compensation, group, resistors, split, clearance)[0], split)
              for split in range(len(resistors) + 1)]
    _sites, split = min(widths)
    return lay_out(outside, compensation, group, resistors, split, clearance)


# drawing

def chain_geometry(units, frame, kit, counts):
    """Resistors of one half, with Metal1 between facing heads of one net and straps to the VSS rail."""
    geometry = dv.Geometry()
    heads = []
    for unit in units:
        shapes, unit_heads, middle = dv.draw_resistor(unit, frame, kit)
        geometry.shapes += shapes.shapes
        heads.append(unit_heads)
    for i, unit_heads in enumerate(heads):
        for side, (net, track, metal) in enumerate(unit_heads):
            geometry.add("Metal1", *metal)
            partner = None
            if side == 1 and i + 1 < len(heads) and heads[i + 1][0][0] == net:
                partner = heads[i + 1][0]
                geometry.add("Metal1", metal[0], metal[1], partner[2][2], metal[3])
            if side == 0 and i > 0 and heads[i - 1][1][0] == net:
                continue
            joined = 2 if partner else 1
            if net == "VSS":
                geometry.add("Metal1", metal[0], 0.0, metal[2], metal[3])
            elif counts[net] > joined:
                geometry.terminals.append(dv.Terminal(net, track, middle, unit.device.name))
    return geometry


def draw(schematic_path, kit=tech.KIT, cell=CELL):
    tech.layers(kit)
    nmos, pmos, resistors = read_devices(schematic_path, cell, fr.Frame(1, bias=True, kit=kit), kit)
    if not nmos and not resistors:
        raise LayoutError(f"{cell}: the schematic has no devices")
    try:
        sites, halves = place(nmos, pmos, resistors, dv.resistor_clearance(fr.Frame(1, bias=True, kit=kit), kit))
    except LayoutError as error:
        raise LayoutError(f"{cell}: {error}") from error

    frame = fr.Frame(sites, bias=True, kit=kit)
    canvas = fr.Canvas(cell, kit)
    dv.add_resistor_layers(canvas, kit)
    frame.draw(canvas)

    # terminal count of each net, to leave internal resistor joints to Metal1
    counts = {}
    for island in nmos + pmos:
        for role in ("d", "g", "s"):
            net = island.device.terminal(role)
            counts[net] = counts.get(net, 0) + 1
    for unit in resistors:
        for net in unit.nets():
            counts[net] = counts.get(net, 0) + 1
    for port in PORTS:
        counts[port] = counts.get(port, 0) + 1

    terminals = []
    metal2 = []
    for upper in (False, True):
        half = fr.Half(canvas, upper)
        items = halves[int(upper)]
        islands = [item for item in items if isinstance(item, dv.MosIsland)]
        parts = [dv.draw_mos(island, frame, cell) for island in islands]
        for island, part in zip(islands, parts):
            for other in parts:
                found = dv.bridge(island, part, other, frame.rules) if other is not part else None
                if found:
                    part.add("Metal1", *found)
                    part.terminals = [t for t in part.terminals if t.track != island.gate_track]
                    break
        parts.append(chain_geometry([item for item in items if isinstance(item, dv.Resistor)], frame, kit, counts))
        for part in parts:
            part.draw(half)
            for terminal in part.terminals:
                terminals.append((terminal.net, terminal.track, fr.nm(half.y(terminal.y)), terminal.device))
            for run in part.metal2:
                low, high = sorted((fr.nm(half.y(run.low)), fr.nm(half.y(run.high))))
                metal2.append((run.net, run.track, low, high))

    route(canvas, frame, cell, terminals, metal2)

    # Mirror the cell, with IREF at the right edge. Magic names the right-hand column of a single
    # finger its drain, and the bench's loop analysis finds XA2 by its drain on V1.
    canvas.cell.transform(db.Trans(db.Trans.M90, fr.nm(frame.width), 0))
    return canvas, None, frame


def route(canvas, frame, cell, terminals, metal2=()):
    r = frame.rules
    rows = list(range(1, round(fr.HEIGHT / fr.M3_PITCH)))
    columns = range(PIN_TRACK, frame.sites - 1)
    router = Router(cell, r, columns, rows, frame.width, tech.pdkmaster_tech().tech.primitives["Metal3"].min_area)
    for net, heights in frame.stripes().items():
        for y in heights:
            router.reserve_row(round(y / fr.M3_PITCH), net)

    for net, track, low, high in metal2:
        if track not in router.column_x:
            raise LayoutError(f"{cell}: Metal2 of {net} off the routing tracks")
        router.reserve_column(track, low, high, net)

    by_net = {}
    for net, track, y, device in terminals:
        if track not in router.column_x:
            raise LayoutError(f"{cell}: {device} has a terminal off the routing tracks")
        router.add_point(track, y)
        router.reserve_column(track, y - router.end2, y + router.end2, net)
        by_net.setdefault(net, []).append((track, y))
    if "IREF" not in by_net:
        raise LayoutError(f"{cell}: no device has a terminal on IREF")

    # IREF pin, the height of its track
    pin_low, pin_high = router.row_y[rows[0]], router.row_y[rows[-1]]
    router.reserve_column(PIN_TRACK, pin_low - router.end2, pin_high + router.end2, "IREF")
    pin_nodes = {("2", PIN_TRACK, router.row_y[j]) for j in rows}

    nets = {}
    stripe_rows = {net: tuple(round(y / fr.M3_PITCH) for y in heights) for net, heights in frame.stripes().items()}
    rail = fr.nm(fr.VDD_Y)
    for net, points in by_net.items():
        groups = [{("2", track, y)} for track, y in points]
        stripes = stripe_rows.get(net, ())
        groups += [{("S", row)} for row in stripes]
        rail_y = (rail,) if net == "VDD" else ()
        if net == "VDD":
            groups.append({("R", rail)})
        if net == "IREF":
            groups.append(pin_nodes)
        if len(groups) > 1:
            nets[net] = Net(net, groups, stripes, rail_y)
    for net in ("VBN", "VBP"):
        if net not in nets:
            raise LayoutError(f"{cell}: no device has a terminal on {net}")

    order = sorted(nets, key=lambda n: (n not in LOOP_NETS, -len(nets[n].groups), n))
    result = router.route({n: nets[n] for n in order},
                          {net: by_net[net] for net in nets})
    router.draw(canvas, result)

    x = fr.m2_track_x(PIN_TRACK)
    low, high = fr.um(pin_low - router.end2), fr.um(pin_high + router.end2)
    half = fr.um(router.half2)
    for layer in ("Metal2", "Metal2.pin"):
        canvas.box(layer, x - half, low, x + half, high)
    canvas.label("Metal2.text", "IREF", x, fr.m3_track_y(rows[len(rows) // 2 - 1]))
