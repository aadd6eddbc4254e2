from dataclasses import dataclass
from math import floor

import klayout.db as db

from vireo import tech

SITE = "vireo_dh"
SITE_WIDTH = 0.48
HEIGHT = 7.56
VDD_Y = HEIGHT / 2
RAIL_WIDTH = 0.44

# Metal2 tracks sit half a pitch in from the cell edge, so the block flow
# makes its Metal2 tracks with an x offset of 0.24 um.
M2_PITCH = 0.48
M2_OFFSET = 0.24
M3_PITCH = 0.42
M3_OFFSET = 0.0

# A stripe off the middle track comes in a pair, mirrored about VDD_Y, so
# that a cell flipped in Y meets its neighbour's stripes. VBP takes the
# middle track alone; the cell joins the two VBN stripes.
VBN_TRACKS = (4, 14)
VBP_TRACKS = (9,)

# lower NWell edge; the band is mirrored about VDD_Y
NWELL_EDGE = 1.70

DBU = 0.001


class FrameError(Exception):
    pass


def nm(value):
    return int(round(value / DBU))


def um(value):
    return value * DBU


def m2_track_x(index):
    return M2_OFFSET + M2_PITCH * index


def m3_track_y(index):
    return M3_OFFSET + M3_PITCH * index


class Canvas:
    """One cell being drawn, in um, with shapes kept on the manufacturing grid."""

    def __init__(self, name, kit=tech.KIT):
        self.name = name
        self.rules = tech.rules(kit)
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.layer_index = {key: self.layout.layer(*value) for key, value in tech.layers(kit).items()}

    def on_grid(self, value):
        grid = nm(self.rules.grid)
        exact = nm(value)
        if exact % grid:
            raise FrameError(f"{self.name}: {value:.4f} um is off the {self.rules.grid} um grid")
        return exact

    def box(self, layer, x0, y0, x1, y1):
        left, right = sorted((self.on_grid(x0), self.on_grid(x1)))
        bottom, top = sorted((self.on_grid(y0), self.on_grid(y1)))
        if left == right or bottom == top:
            raise FrameError(f"{self.name}: empty {layer} box at {x0:.3f}, {y0:.3f}")
        self.cell.shapes(self.layer_index[layer]).insert(db.Box(left, bottom, right, top))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layer_index[layer]).insert(
            db.Text(text, db.Trans(self.on_grid(x), self.on_grid(y))))

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        options.gds2_libname = self.name
        self.layout.write(str(path), options)


class Half:
    """The canvas seen from the lower half or, mirrored about VDD_Y, the upper half."""

    def __init__(self, canvas, upper):
        self.canvas = canvas
        self.upper = upper

    def y(self, value):
        return HEIGHT - value if self.upper else value

    def box(self, layer, x0, y0, x1, y1):
        self.canvas.box(layer, x0, self.y(y0), x1, self.y(y1))

    def label(self, layer, text, x, y):
        self.canvas.label(layer, text, x, self.y(y))


@dataclass(frozen=True)
class Bands:
    """Where devices may go in the lower half; the upper half is the mirror."""

    tap_half: float
    tap_implant_half: float
    nmos_bottom: float
    nmos_top: float
    pmos_bottom: float
    pmos_top: float
    pmos_implant: tuple


class Frame:
    def __init__(self, sites, bias=False, kit=tech.KIT):
        if sites < 1 or sites != int(sites):
            raise FrameError(f"a cell is a whole number of sites, not {sites}")
        self.sites = int(sites)
        self.bias = bias
        self.rules = tech.rules(kit)
        self.width = round(self.sites * SITE_WIDTH, 3)
        self.bands = self.make_bands()

    def make_bands(self):
        r = self.rules
        tap_half = r.cont_size / 2 + r.cont_activ_enclosure
        tap_implant_half = tap_half + r.psd_tie_enclosure
        nmos_bottom = max(tap_half + r.activ_space,
                          tap_implant_half + r.psd_nactiv_space,
                          tap_implant_half + r.psd_ngate_space)
        nmos_top = NWELL_EDGE - max(r.nwell_nactiv_space, r.psd_nactiv_space, r.psd_ngate_space)
        pmos_bottom = NWELL_EDGE + max(r.nwell_pactiv_enclosure, r.psd_pgate_enclosure)
        implant_top = VDD_Y - tap_half - r.psd_nwell_tie_space
        pmos_top = implant_top - r.psd_pgate_enclosure
        return Bands(tap_half, tap_implant_half, round(nmos_bottom, 3), round(nmos_top, 3),
                     round(pmos_bottom, 3), round(pmos_top, 3),
                     (NWELL_EDGE, round(implant_top, 3)))

    def m2_tracks(self):
        return [m2_track_x(index) for index in range(self.sites)]

    def stripes(self):
        if not self.bias:
            return {}
        return {"VBN": [m3_track_y(t) for t in VBN_TRACKS],
                "VBP": [m3_track_y(t) for t in VBP_TRACKS]}

    def draw(self, canvas):
        r = self.rules
        b = self.bands
        width = self.width

        # outline
        canvas.box("prBoundary", 0, 0, width, HEIGHT)

        # NWell band, wide enough at the sides to hold the tie
        canvas.box("NWell", -r.nwell_tie_enclosure, NWELL_EDGE,
                   width + r.nwell_tie_enclosure, HEIGHT - NWELL_EDGE)

        # pSD over substrate ties and PMOS bands
        for half in (Half(canvas, False), Half(canvas, True)):
            half.box("pSD", -r.psd_tie_enclosure, -b.tap_implant_half,
                     width + r.psd_tie_enclosure, b.tap_implant_half)
            half.box("pSD", -r.psd_tie_enclosure, b.pmos_implant[0],
                     width + r.psd_tie_enclosure, b.pmos_implant[1])

        # ties and rails
        for net, y in (("VSS", 0.0), ("VDD", VDD_Y), ("VSS", HEIGHT)):
            canvas.box("Activ", 0, y - b.tap_half, width, y + b.tap_half)
            for x in self.m2_tracks():
                canvas.box("Cont", x - r.cont_size / 2, y - r.cont_size / 2,
                           x + r.cont_size / 2, y + r.cont_size / 2)
            for layer in ("Metal1", "Metal1.pin"):
                canvas.box(layer, 0, y - RAIL_WIDTH / 2, width, y + RAIL_WIDTH / 2)
            canvas.label("Metal1.text", net, width / 2, y)

        # bias stripes
        for net, heights in self.stripes().items():
            for y in heights:
                for layer in ("Metal3", "Metal3.pin"):
                    canvas.box(layer, 0, y - r.m3_width / 2, width, y + r.m3_width / 2)
                canvas.label("Metal3.text", net, width / 2, y)


def contact_count(length, rules):
    """Contacts in a row along a diffusion or poly of this length."""
    pitch = rules.cont_size + rules.cont_space
    usable = length - 2 * rules.cont_activ_enclosure + rules.cont_space
    return max(0, floor(usable / pitch + 1e-9))
