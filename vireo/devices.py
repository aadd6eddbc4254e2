from dataclasses import dataclass
from functools import lru_cache
from math import ceil, floor
from xml.etree import ElementTree

from vireo import frame as fr
from vireo import tech
from vireo.mcml_buf import LayoutError

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
RESISTOR = "rppd"

# layers of the unsalicided p+ poly resistor that tech.layers leaves out
RESISTOR_LAYERS = {"SalBlock": "SalBlock.drawing", "EXTBlock": "EXTBlock.drawing", "PolyRes": "PolyRes.drawing"}


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


def ceil_grid(value, grid=0.005):
    return round(ceil(value / grid - 1e-9) * grid, 4)


def floor_grid(value, grid=0.005):
    return round(floor(value / grid + 1e-9) * grid, 4)


def on_grid(value, grid=0.005):
    return abs(value - snap(value, grid)) < 1e-7


def track_x(track):
    return round(fr.m2_track_x(track), 4)


@lru_cache(maxsize=None)
def resistor_layers(kit=tech.KIT):
    """GDS numbers of the resistor layers, from the kit's KLayout layer properties."""
    path = tech.kit_root(kit) / "libs.tech/klayout/tech/sg13g2.lyp"
    if not path.is_file():
        raise tech.TechError(f"kit {kit}: no KLayout layer properties")
    sources = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            sources[name.strip()] = (int(layer), int(datatype))
    missing = [kit_name for kit_name in RESISTOR_LAYERS.values() if kit_name not in sources]
    if missing:
        raise tech.TechError(f"kit {kit}: no layer {', '.join(missing)} in its layer properties")
    return {ours: sources[kit_name] for ours, kit_name in RESISTOR_LAYERS.items()}


def add_resistor_layers(canvas, kit=tech.KIT):
    for name, (layer, datatype) in resistor_layers(kit).items():
        canvas.layer_index[name] = canvas.layout.layer(layer, datatype)


@dataclass(frozen=True)
class ResistorRules:
    min_width: float
    psd_enclosure: float
    salblock_contact: float
    extblock_enclosure: float
    salblock_extension: float
    salblock_space: float
    extblock_psd_space: float
    psd_space: float


@lru_cache(maxsize=None)
def resistor_rules(kit=tech.KIT):
    values = tech.kit_drc_values(kit)
    try:
        return ResistorRules(
            min_width=values["Rppd_a"], psd_enclosure=values["Rppd_b"], salblock_contact=values["Rppd_c"],
            extblock_enclosure=values["Rppd_d"], salblock_extension=values["Sal_c"],
            salblock_space=values["Sal_d"], extblock_psd_space=values["EXTB_c"], psd_space=values["pSD_b"])
    except KeyError as error:
        raise tech.TechError(f"kit {kit}: no rule {error.args[0]} among the kit's DRC values") from error


@dataclass(frozen=True)
class Terminal:
    """A device terminal that the router reaches with a Via1, in the coordinates of a lower half."""

    net: str
    track: int
    y: float
    device: str


class Geometry:
    """Shapes of one half, in the coordinates of the lower half, with the terminals they leave for the router."""

    def __init__(self):
        self.shapes = []
        self.terminals = []
        self.metal2 = []
        self.pads = {}

    def add(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))))

    def draw(self, half):
        for layer, box in self.shapes:
            half.box(layer, *box)


@dataclass(frozen=True)
class Metal2:
    """Metal2 that a device draws itself, which the router keeps clear of other nets."""

    net: str
    track: int
    low: float
    high: float


class Pads:
    """Metal1 around a contact and the Via1 above it, sized for the via enclosure and the Metal1 area."""

    def __init__(self, rules):
        r = rules
        self.half_width = snap(r.via1_size / 2 + r.m1_via1_enclosure[0])
        least = max(r.via1_size + 2 * r.m1_via1_enclosure[1], r.cont_size + 2 * r.m1_cont_enclosure[1])
        self.height = max(least, ceil_grid(r.m1_area / (2 * self.half_width), 2 * r.grid))
        self.via_half = snap(r.via1_size / 2 + r.m1_via1_enclosure[1])

    def around(self, x, y):
        return (x - self.half_width, y - self.height / 2, x + self.half_width, y + self.height / 2)


@dataclass
class MosIsland:
    """One device as a row of fingers on one diffusion, contacts on Metal2 tracks."""

    device: object
    fingers: int
    finger_width: float
    length: float
    pitch: int
    pmos: bool
    first: int = 0
    drain_first: bool = False
    gate_outside: bool = False
    short_drain: bool = False

    @property
    def columns(self):
        return [self.first + i * self.pitch for i in range(self.fingers + 1)]

    @property
    def last(self):
        return self.first + self.fingers * self.pitch

    @property
    def gate_track(self):
        """One track in from the drain end, or outside the island beyond the source end."""
        if self.gate_outside:
            return self.last + 1 if self.drain_first else self.first - 1
        return self.last - 1 if self.drain_first else self.first + 1

    def column_nets(self):
        d, s = self.device.terminal("d"), self.device.terminal("s")
        outer, inner = (d, s) if self.drain_first else (s, d)
        return [outer if i % 2 == 0 else inner for i in range(self.fingers + 1)]

    def strapped(self):
        """Source and drain on one net, joined on Metal2 across the fingers."""
        return self.fingers > 1 and self.device.terminal("d") == self.device.terminal("s")


def mos_pitch(length, rules):
    """Tracks between neighbouring contact columns around a gate of this length."""
    span = length + 2 * rules.cont_gate_space + rules.cont_size
    return max(2, ceil(span / fr.M2_PITCH - 1e-9))


def draw_mos(island, frame, cell):
    r = frame.rules
    b = frame.bands
    g = Geometry()
    pads = Pads(r)
    name = island.device.name
    cont = r.cont_size
    fw = island.finger_width
    supply = "VDD" if island.pmos else "VSS"
    rail_y = fr.VDD_Y if island.pmos else 0.0

    # diffusion at the band edge away from the gate contacts
    if island.pmos:
        top = b.pmos_top
        bottom = snap(top - fw)
        bar = (bottom - r.polycont_activ_space - cont - r.cont_poly_enclosure,
               bottom - r.polycont_activ_space + r.cont_poly_enclosure)
        gate_y = bottom - r.polycont_activ_space - cont / 2
        thin = (min(bar[1] - r.poly_width, bottom - r.poly_endcap), bar[1])
        poly_y = (thin[0], top + r.poly_endcap)
    else:
        bottom = b.nmos_bottom
        top = snap(bottom + fw)
        bar = (top + r.polycont_activ_space - r.cont_poly_enclosure,
               top + r.polycont_activ_space + cont + r.cont_poly_enclosure)
        gate_y = top + r.polycont_activ_space + cont / 2
        thin = (bar[0], max(bar[0] + r.poly_width, top + r.poly_endcap))
        poly_y = (bottom - r.poly_endcap, thin[1])
    edge = cont / 2 + r.cont_activ_enclosure
    g.add("Activ", track_x(island.first) - edge, bottom, track_x(island.last) + edge, top)

    # gates, joined by a poly bar beyond the diffusion
    # The bar is as narrow as the gates' end cap allows and widens only under the contact,
    # because its poly loads the gate's net.
    gates = []
    drain = island.device.terminal("d")
    nearest = cont / 2 + r.cont_gate_space
    for (left, left_net), right in zip(zip(island.columns, island.column_nets()), island.columns[1:]):
        middle = (track_x(left) + track_x(right)) / 2
        x0 = floor_grid(middle - island.length / 2, r.grid)
        if island.short_drain:
            # the gate as close to the drain contacts as the rules allow, for the least drain area
            x0 = snap(track_x(left) + nearest if left_net == drain else track_x(right) - nearest - island.length)
        gates.append((x0, snap(x0 + island.length)))
        g.add("GatPoly", x0, poly_y[0], x0 + island.length, poly_y[1])
    contact_track = island.gate_track
    cx = track_x(contact_track)
    half_pad = cont / 2 + r.cont_poly_enclosure
    g.add("GatPoly", min(gates[0][0], cx - half_pad), thin[0], max(gates[-1][1], cx + half_pad), thin[1])
    g.add("GatPoly", cx - half_pad, bar[0], cx + half_pad, bar[1])
    g.add("Cont", cx - cont / 2, gate_y - cont / 2, cx + cont / 2, gate_y + cont / 2)
    gate_net = island.device.terminal("g")
    pad = pads.around(cx, gate_y)
    if gate_net == supply:
        g.add("Metal1", pad[0], min(pad[1], rail_y), pad[2], max(pad[3], rail_y))
    elif gate_net in ("VDD", "VSS") and island.pmos:
        raise LayoutError(f"{cell}: {name} has its gate on {gate_net}, which a PMOS band cannot reach")
    else:
        g.add("Metal1", *pad)
        g.terminals.append(Terminal(gate_net, contact_track, snap(gate_y), name))
        g.pads[contact_track] = (gate_net, pad)

    # source and drain columns
    count = fr.contact_count(fw, r)
    if count < 1:
        raise LayoutError(f"{cell}: {name} has fingers of {fw:g} um, narrower than one contact")
    span = count * cont + (count - 1) * r.cont_space
    first = snap(bottom + (fw - span) / 2)
    contacts_top = first + span
    via_y = snap(bottom + fw / 2)
    low = min(first - r.m1_cont_enclosure[1], via_y - pads.via_half)
    high = max(contacts_top + r.m1_cont_enclosure[1], via_y + pads.via_half)
    routed = island.columns
    if island.strapped() and island.device.terminal("d") != supply:
        # Metal2 across the columns at the via height; the router reaches it at the end column
        net = island.device.terminal("d")
        end = island.last if island.drain_first else island.first
        routed = [end]
        half = r.via1_size / 2
        ends = half + r.m2_via1_enclosure[1]
        sides = half + r.m2_via1_enclosure[0]
        g.add("Metal2", track_x(island.first) - ends, via_y - sides, track_x(island.last) + ends, via_y + sides)
        for track in island.columns:
            if track != end:
                g.add("Via1", track_x(track) - half, via_y - half, track_x(track) + half, via_y + half)
        for track in range(island.first, island.last + 1):
            g.metal2.append(Metal2(net, track, snap(via_y - sides), snap(via_y + sides)))
    for track, net in zip(island.columns, island.column_nets()):
        x = track_x(track)
        for i in range(count):
            y = first + i * (cont + r.cont_space)
            g.add("Cont", x - cont / 2, y, x + cont / 2, y + cont)
        if net == supply:
            g.add("Metal1", x - pads.half_width, min(low, rail_y), x + pads.half_width, max(high, rail_y))
            continue
        if net in ("VDD", "VSS") and island.pmos:
            raise LayoutError(f"{cell}: {name} has a terminal on {net}, which a PMOS band cannot reach")
        # grow away from the rail for the Metal1 area
        grow = max(0.0, pads.height - (high - low))
        column = (low - grow, high) if island.pmos else (low, high + grow)
        g.add("Metal1", x - pads.half_width, column[0], x + pads.half_width, column[1])
        g.pads[track] = (net, (x - pads.half_width, column[0], x + pads.half_width, column[1]))
        if track in routed:
            g.terminals.append(Terminal(net, track, via_y, name))
    return g


def bridge(island, part, other, rules):
    """Metal1 from a gate contact outside its island to another island's column of the same net
    on the next track, or None where there is none or the two pads do not overlap in height."""
    if not island.gate_outside or island.gate_track not in part.pads:
        return None
    net, pad = part.pads[island.gate_track]
    for track in (island.gate_track - 1, island.gate_track + 1):
        column_net, column = other.pads.get(track, (None, None))
        if column_net != net:
            continue
        if min(pad[3], column[3]) <= max(pad[1], column[1]):
            return None
        # a strip of the least Metal1 width at the column's end nearest the gate contact
        y0 = column[1] if island.pmos else snap(column[3] - rules.m1_width)
        return (min(pad[0], column[0]), y0, max(pad[2], column[2]), snap(y0 + rules.m1_width))
    return None


@dataclass
class Resistor:
    """One straight rppd unit along x, with a head contact at each end."""

    device: object
    width: float
    length: float
    heads_apart: float
    flipped: bool = False
    first: int = 0

    def nets(self):
        ends = (self.device.terminal("1"), self.device.terminal("2"))
        return ends[::-1] if self.flipped else ends

    @property
    def right_x(self):
        return snap(track_x(self.first) + self.heads_apart)

    @property
    def right_track(self):
        """Track of the right head's via, on or inside its contact."""
        return int(floor((self.right_x - fr.M2_OFFSET) / fr.M2_PITCH + 1e-9))


def heads_apart(length, rules, kit=tech.KIT):
    """From the centre of one head contact to the other's."""
    return snap(rules.cont_size + 2 * resistor_rules(kit).salblock_contact + length)


def resistor_room(frame, kit=tech.KIT):
    """Lowest and highest edge of a resistor body in the lower half's substrate."""
    r = frame.rules
    b = frame.bands
    rr = resistor_rules(kit)
    tie_implant = b.tap_implant_half
    bottom = max(tie_implant + rr.extblock_psd_space + rr.salblock_extension,
                 tie_implant + rr.psd_space + rr.psd_enclosure,
                 b.tap_half + rr.salblock_space + rr.salblock_extension)
    well_implant = b.pmos_implant[0]
    top = min(well_implant - rr.extblock_psd_space - rr.salblock_extension,
              well_implant - rr.psd_space - rr.psd_enclosure)
    return ceil_grid(bottom, r.grid), floor_grid(top, r.grid)


def draw_resistor(unit, frame, kit):
    r = frame.rules
    rr = resistor_rules(kit)
    g = Geometry()
    pads = Pads(r)
    cont = r.cont_size
    bottom, _top = resistor_room(frame, kit)
    y0, y1 = bottom, snap(bottom + unit.width)
    left_x = track_x(unit.first)
    right_x = unit.right_x
    body = (snap(left_x + cont / 2 + rr.salblock_contact), snap(right_x - cont / 2 - rr.salblock_contact))
    poly = (left_x - cont / 2 - r.cont_poly_enclosure, right_x + cont / 2 + r.cont_poly_enclosure)

    g.add("GatPoly", poly[0], y0, poly[1], y1)
    g.add("PolyRes", body[0], y0, body[1], y1)
    g.add("SalBlock", body[0], y0 - rr.salblock_extension, body[1], y1 + rr.salblock_extension)
    g.add("pSD", poly[0] - rr.psd_enclosure, y0 - rr.psd_enclosure, poly[1] + rr.psd_enclosure, y1 + rr.psd_enclosure)
    g.add("EXTBlock", poly[0] - rr.extblock_enclosure, y0 - rr.salblock_extension,
          poly[1] + rr.extblock_enclosure, y1 + rr.salblock_extension)

    # head contacts across the width, Metal1 and the via track
    count = max(1, fr.contact_count(unit.width, r))
    span = count * cont + (count - 1) * r.cont_space
    first = snap(y0 + (unit.width - span) / 2)
    middle = snap(y0 + unit.width / 2)
    heads = []
    for x, track, net in ((left_x, unit.first, unit.nets()[0]), (right_x, unit.right_track, unit.nets()[1])):
        for i in range(count):
            y = first + i * (cont + r.cont_space)
            g.add("Cont", x - cont / 2, y, x + cont / 2, y + cont)
        pad = pads.around(track_x(track), middle)
        metal = (min(pad[0], x - cont / 2), min(pad[1], first - r.m1_cont_enclosure[1]),
                 max(pad[2], x + cont / 2), max(pad[3], first + span + r.m1_cont_enclosure[1]))
        heads.append((net, track, metal))
    return g, heads, middle


def resistor_clearance(frame, kit=tech.KIT):
    """From a head contact's centre to the nearest NMOS contact column beside it."""
    r = frame.rules
    rr = resistor_rules(kit)
    head = r.cont_size / 2 + r.cont_poly_enclosure + max(rr.psd_enclosure, rr.extblock_enclosure)
    return snap(head + r.psd_nactiv_space + r.cont_size / 2 + r.cont_activ_enclosure)
