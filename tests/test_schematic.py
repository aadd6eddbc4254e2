from pathlib import Path

import pytest

from vireo import schematic

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def test_buffer_sizes():
    cell = schematic.read(ROOT / "cells/vireo_mcml_buf_1.spice")
    assert cell.ports == ["A", "A_N", "X", "X_N", "VBN", "VBP", "VDD", "VSS"]
    tail = cell.devices["XT"]
    assert tail.model == "sg13_lv_nmos"
    assert tail.params["l"] == pytest.approx(0.5e-6)
    assert tail.terminal("g") == "VBN"
    assert cell.devices["XL1"].terminal("d") == "X_N"


def test_pair_is_symmetric():
    cell = schematic.read(ROOT / "cells/vireo_mcml_buf_1.spice")
    first, second = cell.devices["XM1"], cell.devices["XM2"]
    assert first.params == second.params
    assert first.terminal("s") == second.terminal("s") == "TAIL"


@pytest.mark.parametrize("text, value", [("0.4u", 0.4e-6), ("400n", 0.4e-6), ("1.5e-6", 1.5e-6), ("2meg", 2e6)])
def test_numbers(text, value):
    assert schematic.number(text, "test") == pytest.approx(value)


@pytest.mark.parametrize("case, message", [
    ("garbled_no_ends.spice", "has no .ends"),
    ("garbled_width.spice", "cannot read the number"),
    ("wrong_kit_device.spice", "not a device of ihp-sg13g2"),
])
def test_bad_schematic_names_the_cell(case, message):
    with pytest.raises(schematic.SchematicError) as error:
        schematic.read(CASES / case, "vireo_mcml_buf_1")
    assert message in str(error.value)


def test_missing_schematic():
    with pytest.raises(schematic.SchematicError, match="vireo_mcml_buf_1: no schematic"):
        schematic.read(CASES / "absent.spice", "vireo_mcml_buf_1")


def test_missing_subcircuit():
    with pytest.raises(schematic.SchematicError, match="has no .subckt vireo_mcml_xor2_1"):
        schematic.read(ROOT / "cells/vireo_mcml_buf_1.spice", "vireo_mcml_xor2_1")


def test_zero_length_fails():
    text = ".subckt c A VSS\nXM A A VSS VSS sg13_lv_nmos w=1u l=0\n.ends c\n"
    with pytest.raises(schematic.SchematicError, match="l = 0"):
        schematic.parse(text)
