import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from vireo import devices as dv
from vireo import frame as fr
from vireo import layout, rbias, tech
from vireo.mcml_buf import LayoutError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
CELL = rbias.CELL
SOURCE = ROOT / "cells" / f"{CELL}.spice"
LONGER_XAT = CASES / "rbias_longer_xat.spice"

# widest span of the amplifier and the replica, about an eighth of the cell
GROUP_SPAN_UM = 14.0


def read(path):
    ly = db.Layout()
    ly.read(str(path))
    return ly, ly.cell(CELL)


def region(ly, top, name):
    return db.Region(top.begin_shapes_rec(ly.layer(*tech.layers()[name])))


def gates(ly, top):
    """(w, l) of every gate, with poly running in y."""
    found = Counter()
    for gate in (region(ly, top, "Activ") & region(ly, top, "GatPoly")).each():
        box = gate.bbox()
        found[(round(box.height() / 1000, 3), round(box.width() / 1000, 3))] += 1
    return found


def variant(tmp_path, base=LONGER_XAT, **changes):
    """A schematic with the parameters of some devices replaced, as {name: 'w=..u l=..u ...'}."""
    text = base.read_text()
    for name, params in changes.items():
        text, count = re.subn(rf"^({name} (?:\S+ )+?(?:sg13_lv_[np]mos|rppd)) .*$", rf"\1 {params}", text, flags=re.M)
        assert count == 1, name
    path = tmp_path / f"{CELL}.spice"
    path.write_text(text)
    return path


def build(tmp_path, source=None, name="cell.gds"):
    return layout.build(CELL, tmp_path / name, source)


@pytest.fixture(scope="module")
def longer(tmp_path_factory):
    path = build(tmp_path_factory.mktemp("gds"), LONGER_XAT)
    return path, read(path)


# the committed schematic

def test_outline_is_whole_sites(tmp_path):
    ly, top = read(build(tmp_path))
    box = region(ly, top, "prBoundary").bbox()
    assert (box.left, box.bottom) == (0, 0)
    assert box.width() % fr.nm(fr.SITE_WIDTH) == 0
    assert box.height() == fr.nm(fr.HEIGHT)


def test_pins_are_labelled_on_metal(tmp_path):
    ly, top = read(build(tmp_path))
    labels = {}
    for metal in ("Metal1", "Metal2", "Metal3"):
        for it in top.begin_shapes_rec(ly.layer(*tech.layers()[f"{metal}.text"])).each():
            labels.setdefault(it.shape().text_string, []).append((metal, it.shape().text_pos))
    assert set(labels) == set(rbias.PORTS)
    assert {metal for metal, _ in labels["VBN"]} == {"Metal3"}
    (iref,) = labels["IREF"]
    assert iref[0] in ("Metal1", "Metal2")
    assert (iref[1].x - fr.nm(fr.M2_OFFSET)) % fr.nm(fr.M2_PITCH) == 0
    pins = region(ly, top, f"{iref[0]}.pin")
    assert not (pins & db.Region(db.Box(iref[1], iref[1]).enlarged(1))).is_empty()


def placement(source):
    frame = fr.Frame(1, bias=True)
    tech.layers()
    nmos, pmos, resistors = rbias.read_devices(source, CELL, frame, tech.KIT)
    _sites, halves = rbias.place(nmos, pmos, resistors, dv.resistor_clearance(frame))
    return halves


def span(items):
    """Left and right edge, in um, of islands' outer columns or resistors' heads."""
    edges = []
    for item in items:
        if isinstance(item, dv.Resistor):
            edges += [fr.m2_track_x(item.first), item.right_x]
        else:
            edges += [fr.m2_track_x(item.first), fr.m2_track_x(item.last)]
    return min(edges), max(edges)


@pytest.mark.xfail(strict=True, reason="the group spans 14.4 um since the output stage took nine fingers of XO and "
                                       "three of XS; listed in signoff/pending as plan:layout:rbias_group")
def test_amplifier_and_replica_sit_together():
    names = {slot.name for band in rbias.GROUP.values() for slot in band}
    halves = placement(SOURCE)
    group = [item for half in halves for item in half if isinstance(item, dv.MosIsland) and item.device.name in names]
    assert {island.device.name for island in group} == names
    left, right = span(group)
    assert right - left <= GROUP_SPAN_UM


def test_resistors_and_xcc_lie_outside_the_group():
    names = {slot.name for band in rbias.GROUP.values() for slot in band}
    for half in placement(SOURCE):
        strip = [item for item in half if isinstance(item, dv.Resistor) or not item.pmos]
        left, right = span([item for item in strip if item.device.name in names])
        outside = [item for item in strip if item.device.name not in names]
        assert outside
        for item in outside:
            start, end = span([item])
            assert end < left or start > right, item.device.name


# sizes from the schematic

def test_longer_xat_is_drawn(longer):
    _path, (ly, top) = longer
    found = gates(ly, top)
    assert found[(0.3, 4.5)] == 1
    assert found[(0.3, 4.0)] == 0
    # XCC in eight fingers, XO in three
    assert found[(0.5, 5.0)] == 8
    assert found[(1.0, 0.5)] == 3


def test_rebuild_is_byte_identical(tmp_path, longer):
    path, _ = longer
    assert build(tmp_path, LONGER_XAT).read_bytes() == path.read_bytes()


def test_fingers_or_devices_draw_the_same(tmp_path, longer):
    path, _ = longer
    source = variant(tmp_path, XCC="w=0.5u l=5u ng=1 m=8")
    assert build(tmp_path, source).read_bytes() == path.read_bytes()


LIMITS = [
    ("XS", "w={}u l=0.5u ng=1 m=1", 0.91, 0.915, "XS has fingers 0.915 um wide, more than the 0.91 um NMOS band"),
    ("XO", "w={}u l=0.5u ng=1 m=3", 1.29, 1.295, "XO has fingers 1.295 um wide, more than the 1.29 um PMOS band"),
    ("XRZ", "w={}u l=1.2u ng=1 m=1", 0.3, 0.295, "XRZ has fingers of 0.295 um, narrower than one contact"),
    ("XR4", "w={}e-6 l=10e-6 m=1 b=0", 0.5, 0.505, "XR4 w = 0.505 um is wider than"),
    ("XR4", "w={}e-6 l=10e-6 m=1 b=0", 0.5, 0.495, "XR4 w = 0.495 um is narrower than"),
]


@pytest.mark.parametrize("name, params, inside, outside, message", LIMITS)
def test_size_limits(tmp_path, name, params, inside, outside, message):
    build(tmp_path, variant(tmp_path, **{name: params.format(inside)}))
    with pytest.raises(LayoutError, match=f"^{CELL}: {re.escape(message)}"):
        build(tmp_path, variant(tmp_path, **{name: params.format(outside)}))


# failures

@pytest.mark.parametrize("case, message", [
    ("rbias_garbled_width.spice", "cannot read the number"),
    ("rbias_unknown_model.spice", "uses 'nokit', which is not a device of ihp-sg13g2"),
    ("none.spice", "no schematic"),
])
def test_bad_schematic_names_the_cell(tmp_path, capsys, case, message):
    with pytest.raises(LayoutError, match=f"^{CELL}: .*{re.escape(message)}"):
        build(tmp_path, CASES / case)
    assert layout.main([CELL, "--schematic", str(CASES / case), "--out", str(tmp_path / "x.gds")]) == 1
    assert CELL in capsys.readouterr().err
    assert not (tmp_path / "x.gds").exists()


def test_kit_device_it_does_not_draw(tmp_path):
    source = tmp_path / f"{CELL}.spice"
    source.write_text(LONGER_XAT.read_text().replace("XR4 LOW D4 VSS rppd", "XR4 LOW D4 VSS rsil"))
    with pytest.raises(LayoutError, match=f"^{CELL}: XR4 is a rsil"):
        build(tmp_path, source)
