import re
from pathlib import Path

import klayout.db as db
import pytest

from vireo import fill, layout, lef, schematic, tech, verilog
from vireo import frame as fr

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
CELLS = sorted(fill.SITES)


def region(ly, top, name):
    return db.Region(top.begin_shapes_rec(ly.layer(*tech.layers()[name])))


@pytest.fixture(scope="module", params=CELLS)
def drawn(request, tmp_path_factory):
    cell = request.param
    path = layout.build(cell, tmp_path_factory.mktemp("gds") / f"{cell}.gds")
    ly = db.Layout()
    ly.read(str(path))
    return cell, path, ly, ly.cell(cell)


def test_outline_is_whole_sites(drawn):
    cell, _path, ly, top = drawn
    box = region(ly, top, "prBoundary").bbox()
    assert (box.left, box.bottom) == (0, 0)
    assert box.width() == fr.nm(fr.SITE_WIDTH * fill.SITES[cell])
    assert box.height() == fr.nm(fr.HEIGHT)


def test_rails_wells_and_ties_only(drawn):
    _cell, _path, ly, top = drawn
    for name in ("GatPoly", "Metal2", "Via1", "Metal3", "Via2"):
        assert region(ly, top, name).is_empty(), name
    # one tie strip under each rail, each contacted
    ties = region(ly, top, "Activ").merged()
    assert ties.count() == 3
    centres = sorted((p.bbox().bottom + p.bbox().top) // 2 for p in ties.each())
    assert centres == [0, fr.nm(fr.VDD_Y), fr.nm(fr.HEIGHT)]
    contacts = region(ly, top, "Cont")
    assert all(not (contacts & db.Region(p)).is_empty() for p in ties.each())
    # the VDD tie sits in the NWell band, the VSS ties outside it
    nwell = region(ly, top, "NWell")
    for tie in ties.each():
        inside = not (db.Region(tie) & nwell).is_empty()
        assert inside == ((tie.bbox().bottom + tie.bbox().top) // 2 == fr.nm(fr.VDD_Y))


def test_rebuild_is_byte_identical(tmp_path, drawn):
    cell, path, _ly, _top = drawn
    again = layout.build(cell, tmp_path / "again.gds")
    assert again.read_bytes() == path.read_bytes()


def test_lef_is_a_spacer_with_supplies_only(drawn):
    cell, path, _ly, _top = drawn
    text = lef.macro(cell, path)
    assert "  CLASS CORE SPACER ;\n" in text
    assert f"  SIZE {fr.SITE_WIDTH * fill.SITES[cell]:g} BY 7.56 ;\n" in text
    assert re.findall(r"^  PIN (\S+)$", text, flags=re.M) == ["VDD", "VSS"]
    assert "  OBS" not in text


def test_committed_lef_and_verilog(drawn):
    cell, path, _ly, _top = drawn
    assert (ROOT / "lef" / f"{cell}.lef").read_text() == lef.macro(cell, path, gds_name=f"build/gds/{cell}.gds")
    assert (ROOT / "verilog" / f"{cell}.v").read_text() == verilog.fill_module(cell)
    assert f"module {cell} ();" in verilog.fill_module(cell)


def test_buffer_lef_stays_core():
    assert "  CLASS CORE ;\n" in (ROOT / "lef/vireo_mcml_buf_1.lef").read_text()


# failures

@pytest.mark.parametrize("case, message", [
    ("vireo_fill_1_with_device.spice", "a fill cell has no devices, the schematic has XM1"),
    ("vireo_fill_1_extra_port.spice", "ports are A VDD VSS, a fill cell has VDD VSS"),
    ("garbled_no_ends.spice", "no .subckt vireo_fill_1|has no .ends"),
])
def test_bad_schematic_names_the_cell(tmp_path, case, message):
    with pytest.raises(schematic.SchematicError, match=message):
        layout.build("vireo_fill_1", tmp_path / "x.gds", CASES / case)
    assert not (tmp_path / "x.gds").exists()


def test_missing_schematic(tmp_path):
    with pytest.raises(schematic.SchematicError, match="^vireo_fill_2: no schematic"):
        layout.build("vireo_fill_2", tmp_path / "x.gds", tmp_path / "none.spice")


def test_not_a_fill_cell():
    with pytest.raises(schematic.SchematicError, match="not a fill cell"):
        fill.draw(ROOT / "cells/vireo_mcml_buf_1.spice", cell="vireo_mcml_buf_1")


def test_nokit(tmp_path):
    with pytest.raises(tech.TechError, match="nokit"):
        layout.build("vireo_fill_1", tmp_path / "x.gds", kit="nokit")
