import klayout.db as db
import pytest

from vireo import frame as fr
from vireo import tech

EDGE_LAYERS = ("Activ", "pSD", "NWell", "Metal1", "Metal3")


def draw(sites, bias):
    frame = fr.Frame(sites, bias=bias)
    canvas = fr.Canvas(f"frame_{sites}")
    frame.draw(canvas)
    return frame, canvas


def region(canvas, layer):
    return db.Region(canvas.cell.begin_shapes_rec(canvas.layer_index[layer]))


def profile(canvas, layer, x):
    """The y spans of a layer along a vertical cut just inside x."""
    cut = db.Region(db.Box(fr.nm(x) - 1, fr.nm(-1), fr.nm(x) + 1, fr.nm(fr.HEIGHT + 1)))
    spans = [(p.bbox().bottom, p.bbox().top) for p in (region(canvas, layer) & cut).merged().each()]
    return sorted(spans)


def mirrored(spans):
    height = fr.nm(fr.HEIGHT)
    return sorted((height - top, height - bottom) for bottom, top in spans)


@pytest.fixture(scope="module")
def biased():
    return draw(5, True)


@pytest.mark.parametrize("sites", [1, 2, 5, 8])
def test_width_is_whole_sites(sites):
    frame = fr.Frame(sites)
    assert fr.nm(frame.width) == sites * fr.nm(fr.SITE_WIDTH)


@pytest.mark.parametrize("sites", [0, 2.5, -1])
def test_part_sites_are_refused(sites):
    with pytest.raises(fr.FrameError):
        fr.Frame(sites)


def test_rails(biased):
    frame, canvas = biased
    rails = sorted((b.bottom, b.top, b.left, b.right) for b in (p.bbox() for p in region(canvas, "Metal1").each()))
    half = fr.nm(fr.RAIL_WIDTH / 2)
    width = fr.nm(frame.width)
    assert rails == [(-half, half, 0, width),
                     (fr.nm(fr.VDD_Y) - half, fr.nm(fr.VDD_Y) + half, 0, width),
                     (fr.nm(fr.HEIGHT) - half, fr.nm(fr.HEIGHT) + half, 0, width)]


def test_rail_labels(biased):
    _frame, canvas = biased
    texts = sorted((s.text_string, s.text_pos.y) for s in canvas.cell.shapes(canvas.layer_index["Metal1.text"]).each())
    assert texts == [("VDD", fr.nm(fr.VDD_Y)), ("VSS", 0), ("VSS", fr.nm(fr.HEIGHT))]


def test_stripes_on_the_metal3_grid(biased):
    frame, canvas = biased
    stripes = list(region(canvas, "Metal3").each())
    assert len(stripes) == 3
    for polygon in stripes:
        box = polygon.bbox()
        centre = (box.bottom + box.top) // 2
        assert centre % fr.nm(fr.M3_PITCH) == fr.nm(fr.M3_OFFSET)
        assert (box.left, box.right) == (0, fr.nm(frame.width))
        assert box.height() == fr.nm(frame.rules.m3_width)
    texts = sorted((s.text_string, s.text_pos.y) for s in canvas.cell.shapes(canvas.layer_index["Metal3.text"]).each())
    assert texts == [("VBN", 1680), ("VBN", 5880), ("VBP", 3780)]


def test_no_stripes_without_bias():
    _frame, canvas = draw(2, False)
    assert region(canvas, "Metal3").is_empty()


def test_bands_against_hand_values():
    # hand values from the deck's rules: pSD.c1, pSD.j, NW.c, NW.d, pSD.d1, pSD.i
    bands = fr.Frame(1).bands
    assert bands.nmos_bottom == pytest.approx(0.15 + 0.03 + 0.30)
    assert bands.nmos_top == pytest.approx(1.70 - 0.31)
    assert bands.pmos_bottom == pytest.approx(1.70 + 0.31)
    assert bands.pmos_top == pytest.approx(3.78 - 0.15 - 0.03 - 0.30)


@pytest.mark.parametrize("layer", EDGE_LAYERS)
def test_edges_line_up_in_every_flip(biased, layer):
    frame, canvas = biased
    left = profile(canvas, layer, 0)
    right = profile(canvas, layer, frame.width)
    assert left, f"nothing of {layer} at the edge"
    # abutment as drawn and mirrored in X: each side meets the other or itself
    assert left == right
    # mirrored in Y: the profile is its own mirror about the VDD rail
    assert left == mirrored(left)


def test_mirror_profile_catches_an_odd_stripe():
    frame, canvas = draw(2, False)
    canvas.box("Metal3", 0, 1.58, frame.width, 1.78)
    left = profile(canvas, "Metal3", 0)
    assert left != mirrored(left)


def test_tracks_have_half_a_pitch_offset():
    frame = fr.Frame(5)
    assert [fr.nm(x) for x in frame.m2_tracks()] == [240, 720, 1200, 1680, 2160]


def test_off_grid_box_is_refused():
    canvas = fr.Canvas("off_grid")
    canvas.box("Metal1", 0, 0, 0.3, 0.3)
    with pytest.raises(fr.FrameError, match="off_grid"):
        canvas.box("Metal1", 0, 0, 0.3025, 0.3)


def test_nokit():
    with pytest.raises(tech.TechError, match="nokit"):
        fr.Frame(1, kit="nokit")
    with pytest.raises(tech.TechError, match="nokit"):
        fr.Canvas("frame_1", kit="nokit")


def test_missing_pdk_root(monkeypatch):
    tech.rules.cache_clear()
    tech.layers.cache_clear()
    monkeypatch.delenv("PDK_ROOT", raising=False)
    try:
        with pytest.raises(tech.TechError, match="PDK_ROOT"):
            tech.rules()
    finally:
        monkeypatch.undo()
        tech.rules.cache_clear()
        tech.layers.cache_clear()
