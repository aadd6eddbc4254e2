import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from vireo import frame as fr
from vireo import layout, mcml_buf, mcml_term, schematic, tech

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
CELL = "vireo_mcml_buf_1"
SOURCE = ROOT / "cells" / f"{CELL}.spice"


def read(path):
    ly = db.Layout()
    ly.read(str(path))
    return ly, ly.cell(CELL)


def region(ly, top, name):
    return db.Region(top.begin_shapes_rec(ly.layer(*tech.layers()[name])))


def gates(ly, top):
    """(w, l, in NWell) of every gate, with poly running in y."""
    nwell = region(ly, top, "NWell")
    found = []
    for gate in (region(ly, top, "Activ") & region(ly, top, "GatPoly")).each():
        box = gate.bbox()
        found.append((round(box.height() / 1000, 3), round(box.width() / 1000, 3),
                      not (db.Region(gate) & nwell).is_empty()))
    return Counter(found)


def variant(tmp_path, **changes):
    """The committed schematic with w or l of some devices changed, as {name: 'w=..u l=..u ...'}."""
    text = SOURCE.read_text()
    for name, params in changes.items():
        text, count = re.subn(rf"^({name} .*? sg13_lv_[np]mos) .*$", rf"\1 {params}", text, flags=re.M)
        assert count == 1, name
    path = tmp_path / f"{CELL}.spice"
    path.write_text(text)
    return path


def build(tmp_path, source=None, name="cell.gds"):
    return layout.build(CELL, tmp_path / name, source)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path = build(tmp_path_factory.mktemp("gds"))
    return path, read(path)


def test_gates_follow_the_schematic(drawn):
    _path, (ly, top) = drawn
    cell = schematic.read(SOURCE)
    expected = Counter()
    for device in cell.devices.values():
        p = device.params
        pmos = device.model == "sg13_lv_pmos"
        if device.terminal("g") == "VBN":
            # the tail is drawn as one finger in each half
            expected[(round(p["w"] * p["m"] * 1e6 / 2, 3), round(p["l"] * 1e6, 3), pmos)] += 2
        else:
            expected[(round(p["w"] * 1e6, 3), round(p["l"] * 1e6, 3), pmos)] += 1
    assert gates(ly, top) == expected
    assert expected == Counter({(0.3, 0.15, True): 2, (0.5, 0.13, False): 2, (0.75, 0.5, False): 2})


def test_changed_sizes_reach_the_layout(tmp_path):
    source = variant(tmp_path, XM1="w=0.6u l=0.15u ng=1 m=1", XM2="w=0.6u l=0.15u ng=1 m=1",
                     XL1="w=0.7u l=0.2u ng=1 m=1", XL2="w=0.7u l=0.2u ng=1 m=1",
                     XT="w=1.2u l=0.4u ng=1 m=1")
    ly, top = read(build(tmp_path, source))
    assert gates(ly, top) == Counter({(0.7, 0.2, True): 2, (0.6, 0.15, False): 2, (0.6, 0.4, False): 2})


@pytest.mark.parametrize("params", ["w=0.75u l=0.5u ng=1 m=2", "w=1.5u l=0.5u ng=2 m=1"])
def test_tail_written_as_two_devices_draws_the_same(tmp_path, drawn, params):
    path, _ = drawn
    again = build(tmp_path, variant(tmp_path, XT=params))
    assert again.read_bytes() == path.read_bytes()


def test_rebuild_is_byte_identical(tmp_path, drawn):
    path, _ = drawn
    assert build(tmp_path).read_bytes() == path.read_bytes()


def test_outline_and_site(drawn):
    _path, (ly, top) = drawn
    box = region(ly, top, "prBoundary").bbox()
    assert (box.left, box.bottom) == (0, 0)
    assert box.width() == mcml_buf.SITES * fr.nm(fr.SITE_WIDTH)
    assert box.height() == fr.nm(fr.HEIGHT)


def test_signal_pins_sit_on_metal2_tracks(drawn):
    _path, (ly, top) = drawn
    labels = {}
    for it in top.begin_shapes_rec(ly.layer(*tech.layers()["Metal1.text"])).each():
        labels.setdefault(it.shape().text_string, []).append(it.shape().text_pos)
    pins = list(region(ly, top, "Metal1.pin").each())
    for name in ("A", "A_N", "X", "X_N"):
        (position,) = labels[name]
        assert (position.x - fr.nm(fr.M2_OFFSET)) % fr.nm(fr.M2_PITCH) == 0, name
        (pin,) = [p for p in pins if p.bbox().contains(position)]
        box = pin.bbox()
        assert box.left + box.right == 2 * position.x, f"{name} is not centred on its track"
        # room for a Via1 with its Metal1 enclosure
        r = tech.rules()
        assert box.width() >= fr.nm(r.via1_size + 2 * r.m1_via1_enclosure[0])
        assert box.height() >= fr.nm(r.via1_size + 2 * r.m1_via1_enclosure[1])


def test_halves_mirror(drawn):
    _path, (ly, top) = drawn
    flip = db.Trans(db.Trans.M0, 0, fr.nm(fr.HEIGHT))
    for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "pSD", "NWell"):
        shapes = region(ly, top, name)
        assert (shapes ^ shapes.transformed(flip)).is_empty(), name


def test_no_metal2_on_pin_tracks(drawn):
    _path, (ly, top) = drawn
    for role in ("in", "out"):
        x = fr.nm(fr.m2_track_x(mcml_buf.TRACKS[role]))
        column = db.Region(db.Box(x - 1, 0, x + 1, fr.nm(fr.HEIGHT)))
        assert (region(ly, top, "Metal2") & column).is_empty(), role


def test_edges_are_the_frames(drawn):
    _path, (ly, top) = drawn
    frame = fr.Frame(mcml_buf.SITES, bias=True)
    bare = fr.Canvas("bare")
    frame.draw(bare)
    for name in ("Activ", "GatPoly", "pSD", "NWell", "Metal1", "Metal2", "Metal3"):
        for x in (0, frame.width):
            cut = db.Region(db.Box(fr.nm(x) - 1, fr.nm(-1), fr.nm(x) + 1, fr.nm(fr.HEIGHT + 1)))
            mine = region(ly, top, name) & cut
            theirs = db.Region(bare.cell.begin_shapes_rec(bare.layer_index[name])) & cut
            assert (mine ^ theirs).is_empty(), (name, x)


# limits of the generator, each at the limit and one grid step past it

LIMITS = [
    ("XL1 XL2", "w={}u l=0.13u ng=1 m=1", 0.965, 0.97, "gate contact below the VDD rail"),
    ("XL1 XL2", "w={}u l=0.13u ng=1 m=1", 0.3, 0.295, "narrower than one contact"),
    ("XT", "w={}u l=0.5u ng=1 m=1", 1.6, 1.61, "load's gate"),
    ("XM1 XM2", "w={}u l=0.13u ng=1 m=1", 0.3, 0.295, "narrower than one contact"),
    ("XT", "w=0.6u l={}u ng=1 m=1", 0.3, 0.295, "shorter than its contact"),
    ("XT", "w=0.6u l={}u ng=1 m=1", 0.5, 0.505, "too long"),
]


@pytest.mark.parametrize("names, params, inside, outside, message", LIMITS)
def test_size_limits(tmp_path, names, params, inside, outside, message):
    for value, fits in ((inside, True), (outside, False)):
        source = variant(tmp_path, **{name: params.format(value) for name in names.split()})
        if fits:
            build(tmp_path, source)
        else:
            with pytest.raises(mcml_buf.LayoutError, match=message):
                build(tmp_path, source)


# failures

@pytest.mark.parametrize("case, message", [
    ("garbled_width.spice", "cannot read the number"),
    ("garbled_no_ends.spice", "has no .ends"),
    ("buf_garbled_length.spice", "cannot read the number"),
    ("buf_unequal_pair.spice", "input pair differ"),
    ("buf_load_on_vdd.spice", "expected one load"),
])
def test_bad_schematic_names_the_cell(tmp_path, capsys, case, message):
    with pytest.raises((mcml_buf.LayoutError, schematic.SchematicError), match=f"^{CELL}: .*{message}"):
        build(tmp_path, CASES / case)
    assert layout.main([CELL, "--schematic", str(CASES / case), "--out", str(tmp_path / "x.gds")]) == 1
    assert CELL in capsys.readouterr().err
    assert not (tmp_path / "x.gds").exists()


@pytest.mark.parametrize("name, params, message", [
    ("XM1 XM2", "w=0.4025u l=0.13u ng=1 m=1", "does not split"),
    ("XL1 XL2", "w=0.5u l=0.1325u ng=1 m=1", "off the drawing grid"),
    ("XT", "w=1.505u l=0.5u ng=1 m=1", "does not split into 2 fingers"),
    ("XM1 XM2", "w=0.4u l=0.13u ng=2 m=1", "drawn as one finger"),
])
def test_sizes_off_the_grid_or_fingered(tmp_path, name, params, message):
    source = variant(tmp_path, **{n: params for n in name.split()})
    with pytest.raises(mcml_buf.LayoutError, match=f"^{CELL}: .*{message}"):
        build(tmp_path, source)


def test_missing_schematic(tmp_path):
    with pytest.raises((mcml_buf.LayoutError, schematic.SchematicError), match=f"^{CELL}: .*no schematic"):
        build(tmp_path, tmp_path / "none.spice")


def test_nokit(tmp_path, capsys):
    with pytest.raises(tech.TechError, match=f"^{CELL}: .*nokit"):
        layout.build(CELL, tmp_path / "x.gds", kit="nokit")
    assert layout.main([CELL, "--kit", "nokit", "--out", str(tmp_path / "x.gds")]) == 1
    assert "nokit" in capsys.readouterr().err


def test_unknown_cell(tmp_path):
    with pytest.raises(mcml_buf.LayoutError, match="^vireo_nothing_1: no layout generator"):
        layout.build("vireo_nothing_1", tmp_path / "x.gds")


# termination, drawn on the buffer's plan

TERM = mcml_term.CELL
TERM_SOURCE = ROOT / "cells" / f"{TERM}.spice"


def labels(ly, top, name):
    found = {}
    for it in top.begin_shapes_rec(ly.layer(*tech.layers()[name])).each():
        found.setdefault(it.shape().text_string, []).append(it.shape().text_pos)
    return found


@pytest.fixture(scope="module")
def termination(tmp_path_factory):
    path = layout.build(TERM, tmp_path_factory.mktemp("term") / "term.gds")
    ly = db.Layout()
    ly.read(str(path))
    return path, ly, ly.cell(TERM)


def test_termination_draws_the_buffers_shapes(drawn, termination):
    _path, (ly, top) = drawn
    _term_path, term_ly, term = termination
    for name in ("Activ", "GatPoly", "Cont", "pSD", "NWell", "Metal1", "Via1", "Metal2", "Via2", "Metal3",
                 "Metal2.pin", "Metal3.pin", "prBoundary"):
        assert (region(ly, top, name) ^ region(term_ly, term, name)).is_empty(), name


def test_termination_keeps_the_input_pins(drawn, termination):
    _path, (ly, top) = drawn
    _term_path, term_ly, term = termination
    buffer_labels, term_labels = labels(ly, top, "Metal1.text"), labels(term_ly, term, "Metal1.text")
    assert term_labels == {name: spots for name, spots in buffer_labels.items() if name not in ("X", "X_N")}
    assert {"A", "A_N"} <= set(term_labels)

    # the buffer's pins less its two output bars
    pins = region(term_ly, term, "Metal1.pin")
    outputs = db.Region()
    for name in ("X", "X_N"):
        (position,) = buffer_labels[name]
        outputs += db.Region([p for p in region(ly, top, "Metal1.pin").each() if p.bbox().contains(position)])
    assert outputs.count() == 2
    assert (pins ^ (region(ly, top, "Metal1.pin") - outputs)).is_empty()


def test_termination_labels_no_inner_net(termination):
    _path, term_ly, term = termination
    found = set()
    for name in ("Metal1.text", "Metal2.text", "Metal3.text"):
        found |= set(labels(term_ly, term, name))
    assert found == {"A", "A_N", "VBN", "VBP", "VDD", "VSS"}


def test_termination_rebuild_is_byte_identical(tmp_path, termination):
    path, _ly, _term = termination
    assert layout.build(TERM, tmp_path / "again.gds").read_bytes() == path.read_bytes()


@pytest.mark.parametrize("old, new, message", [
    # the buffer's schematic under the termination's name, with its output ports
    (".subckt vireo_mcml_term_1 A A_N VBN VBP VDD VSS", ".subckt vireo_mcml_term_1 A A_N Y Y_N VBN VBP VDD VSS",
     "ports are A A_N Y Y_N VBN VBP VDD VSS, the layout draws A A_N VBN VBP VDD VSS"),
    # one load on the other rail
    ("XL2 Y VBP", "XL2 Y_N VBP", "expected one load"),
])
def test_bad_termination_schematic_names_the_cell(tmp_path, old, new, message):
    text = TERM_SOURCE.read_text()
    assert text.count(old) == 1
    source = tmp_path / f"{TERM}.spice"
    source.write_text(text.replace(old, new))
    with pytest.raises(mcml_buf.LayoutError, match=f"^{TERM}: .*{message}"):
        layout.build(TERM, tmp_path / "x.gds", source)
