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


# replica and mirror of the bias cell against the buffer

REPLICA = {
    "XRL": ("XL1", {"d": "REP", "g": "VBP", "s": "VDD", "b": "VDD"}),
    "XRON": ("XM1", {"d": "REP", "g": "VDD", "s": "RT", "b": "VSS"}),
    "XROFF": ("XM2", {"d": "VDD", "g": "LOW", "s": "RT", "b": "VSS"}),
    "XRT": ("XT", {"d": "RT", "g": "VBN", "s": "VSS", "b": "VSS"}),
    "XDS": ("XM1", {"d": "IREF", "g": "VDD", "s": "DD", "b": "VSS"}),
    "XD": ("XT", {"d": "DD", "g": "IREF", "s": "VSS", "b": "VSS"}),
}


def sizes(device):
    return {key: device.params[key] for key in ("w", "l", "ng", "m")}


@pytest.mark.parametrize("name", REPLICA)
def test_replica_and_mirror_carry_the_buffers_devices(name):
    bias = schematic.read(ROOT / "cells/vireo_mcml_rbias.spice")
    buffer = schematic.read(ROOT / "cells/vireo_mcml_buf_1.spice")
    counterpart, nets = REPLICA[name]
    device = bias.devices[name]
    assert device.model == buffer.devices[counterpart].model
    assert sizes(device) == pytest.approx(sizes(buffer.devices[counterpart]))
    assert {role: device.terminal(role) for role in nets} == nets


@pytest.mark.parametrize("net, allowed", [
    ("REP", {("XRL", "d"), ("XRON", "d"), ("XA2", "g")}),
    ("RT", {("XRON", "s"), ("XROFF", "s"), ("XRT", "d")}),
    ("DD", {("XDS", "s"), ("XD", "d")}),
])
def test_replica_nodes_carry_nothing_in_parallel(net, allowed):
    bias = schematic.read(ROOT / "cells/vireo_mcml_rbias.spice")
    found = {(device.name, role) for device in bias.devices.values()
             for role, node in zip(schematic.KIT_DEVICES[device.model], device.nets) if node == net}
    assert found == allowed
