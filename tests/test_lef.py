import re
from pathlib import Path

import klayout.db as db
import pytest

from vireo import frame as fr
from vireo import layout, lef, tech

ROOT = Path(__file__).resolve().parents[1]
CELL = "vireo_mcml_buf_1"


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return layout.build(CELL, tmp_path_factory.mktemp("gds") / f"{CELL}.gds")


@pytest.fixture(scope="module")
def text(gds):
    return lef.macro(CELL, gds)


def pins(text):
    """{pin: (direction, use, [[(layer, rect), ...] per port])}"""
    found = {}
    for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, flags=re.M | re.S):
        direction = re.search(r"DIRECTION (\w+) ;", body).group(1)
        use = re.search(r"USE (\w+) ;", body).group(1)
        ports = []
        for port in re.findall(r"    PORT\n(.*?)    END\n", body, flags=re.S):
            ports.append(shapes(port))
        found[name] = (direction, use, ports)
    return found


def shapes(block):
    layer, found = None, []
    for line in block.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            found.append((layer, tuple(float(v) for v in words[1:5])))
    return found


def obstructions(text):
    match = re.search(r"^  OBS\n(.*?)^  END$", text, flags=re.M | re.S)
    return shapes(match.group(1)) if match else []


def test_macro_header(text):
    assert "  CLASS CORE ;\n" in text
    assert "  SIZE 2.4 BY 7.56 ;\n" in text
    assert "  SYMMETRY X Y ;\n" in text
    assert "  SITE vireo_dh ;\n" in text
    assert text.endswith("END LIBRARY\n")


def test_pins_take_directions_from_the_table(text):
    found = pins(text)
    assert list(found) == ["A", "A_N", "X", "X_N", "VBN", "VBP", "VDD", "VSS"]
    for name, (direction, use, ports) in found.items():
        assert (direction, use) == lef.PORTS[CELL][name]
        assert ports and all(ports)


def test_pin_layers(text):
    found = pins(text)
    width = 2.4
    for name in ("VBN", "VBP"):
        rects = [rect for port in found[name][2] for rect in port]
        assert {layer for layer, _ in rects} == {"Metal3"}
        assert all(rect[0] == 0 and rect[2] == width for _, rect in rects)
    assert len(found["VBN"][2][0]) == 2
    for name in ("A", "A_N", "X", "X_N", "VDD", "VSS"):
        assert {layer for port in found[name][2] for layer, _ in port} == {"Metal1"}
    # the two VSS rails are separate pieces of metal, each a port
    assert len(found["VSS"][2]) == 2


def test_signal_pins_hold_a_track(text):
    for name in ("A", "A_N", "X", "X_N"):
        (port,) = pins(text)[name][2]
        centres = {round((rect[0] + rect[2]) / 2, 3) for _, rect in port}
        assert all(round((c - fr.M2_OFFSET) / fr.M2_PITCH, 6).is_integer() for c in centres), name


def test_inner_metal_is_obstruction(text):
    found = obstructions(text)
    assert {layer for layer, _ in found} == {"Metal1", "Metal2"}
    assert len([rect for layer, rect in found if layer == "Metal2"]) == 3
    # no inner wire reaches a side of the cell
    for _, rect in found:
        assert 0 < rect[0] and rect[2] < 2.4


def test_rebuild_is_identical(gds, text):
    assert lef.macro(CELL, gds) == text


def test_site():
    assert lef.site().splitlines()[4:9] == [
        "SITE vireo_dh", "  CLASS CORE ;", "  SYMMETRY X Y ;", "  SIZE 0.48 BY 7.56 ;", "END vireo_dh"]


def test_command_lines(tmp_path, gds):
    out = tmp_path / "cell.lef"
    assert lef.main([CELL, "--gds", str(gds), "--out", str(out)]) == 0
    assert out.read_text() == lef.macro(CELL, gds)
    assert lef.main(["--site", "--out", str(tmp_path / "site.lef")]) == 0
    assert (tmp_path / "site.lef").read_text() == lef.site()


# failures

def test_missing_gds(tmp_path, capsys):
    with pytest.raises(lef.LefError, match=f"^{CELL}: no GDS"):
        lef.macro(CELL, tmp_path / "none.gds")
    assert lef.main([CELL, "--gds", str(tmp_path / "none.gds"), "--out", str(tmp_path / "x.lef")]) == 1
    assert f"{CELL}: no GDS" in capsys.readouterr().err
    assert not (tmp_path / "x.lef").exists()


def test_garbled_gds(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"not a layout")
    with pytest.raises(lef.LefError, match=f"^{CELL}: cannot read"):
        lef.macro(CELL, bad)


def test_gds_without_the_cell(tmp_path):
    other = fr.Canvas("vireo_other_1")
    fr.Frame(1).draw(other)
    other.write(tmp_path / "other.gds")
    with pytest.raises(lef.LefError, match=f"^{CELL}: .* holds no cell"):
        lef.macro(CELL, tmp_path / "other.gds")


def edited(tmp_path, gds, change):
    ly = db.Layout()
    ly.read(str(gds))
    change(ly, ly.cell(CELL))
    path = tmp_path / "edited.gds"
    ly.write(str(path))
    return path


def test_unlabelled_port(tmp_path, gds):
    def drop_a(ly, top):
        shapes = top.shapes(ly.layer(*tech.layers()["Metal1.text"]))
        for shape in list(shapes.each()):
            if shape.text_string == "A":
                shapes.erase(shape)
    with pytest.raises(lef.LefError, match=f"^{CELL}: port A has no label"):
        lef.macro(CELL, edited(tmp_path, gds, drop_a))


def test_short_between_labels(tmp_path, gds):
    def short(ly, top):
        top.shapes(ly.layer(*tech.layers()["Metal1"])).insert(db.Box(1000, 1300, 1700, 1600))
    with pytest.raises(lef.LefError, match=f"^{CELL}: the labels .*A.* sit on one net"):
        lef.macro(CELL, edited(tmp_path, gds, short))


def test_port_table_mismatch(tmp_path, gds):
    source = (ROOT / "cells" / f"{CELL}.spice").read_text().replace("VDD VSS\n", "VDD VSS EXTRA\n", 1)
    path = tmp_path / f"{CELL}.spice"
    path.write_text(source)
    with pytest.raises(lef.LefError, match=f"^{CELL}: schematic ports .* differ"):
        lef.macro(CELL, gds, schematic_path=path)


def test_no_outline(tmp_path, gds):
    def drop(ly, top):
        top.shapes(ly.layer(*tech.layers()["prBoundary"])).clear()
    with pytest.raises(lef.LefError, match=f"^{CELL}: the GDS has no prBoundary"):
        lef.macro(CELL, edited(tmp_path, gds, drop))


def test_nokit(gds, tmp_path, capsys):
    with pytest.raises(lef.LefError, match=f"^{CELL}: kit 'nokit'"):
        lef.macro(CELL, gds, kit="nokit")
    assert lef.main([CELL, "--gds", str(gds), "--kit", "nokit", "--out", str(tmp_path / "x.lef")]) == 1
    assert "nokit" in capsys.readouterr().err


def test_cell_without_a_port_table(gds):
    with pytest.raises(lef.LefError, match="^vireo_nothing_1: no port table"):
        lef.macro("vireo_nothing_1", gds)
