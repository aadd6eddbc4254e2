import pytest

from benches import cost_probe as probe
from vireo import characterise as ch

LATCH = next(arc for arc in probe.ARCS if arc.preamble)
NAND = next(arc for arc in probe.ARCS if arc.cell == "sg13g2_nand2_1")
LABELS = [ch.point_label(slew, load) for slew in probe.SLEWS_PS for load in probe.LOADS_FF]


def records(arc, start=0.0, final=1.2, delay=5e-11, slew=4e-11, before=0.0, drop=None):
    """Records as the probe's deck prints them, for every point."""
    output = arc.output.lower()
    found = [{"kind": "levels", "label": "start", "values": {f"start_{output}": start, "current_start": -1e-9}},
             {"kind": "levels", "label": "final", "values": {f"final_{output}": final, "current_final": -1e-9}}]
    for label in LABELS:
        values = {f"delay_{output}": delay, f"slew_{output}": slew, f"end_{output}": final, "charge_vdd": -1e-15}
        if arc.preamble:
            values[f"start_{output}"] = before
        found.append({"kind": "point", "label": label, "values": values})
    if drop:
        del found[-1]["values"][drop]
    return found


# kit cells

def test_device_count_of_a_kit_cell():
    ports, devices = probe.subcircuit("sg13g2_nand2_1")
    assert ports == ["Y", "A", "B", "VDD", "VSS"] and devices == 4


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ch.CharacteriseError, match="sg13g2_nand2_1: the kit has no sg13g2_stdcell.spice"):
        probe.subcircuit("sg13g2_nand2_1")


def test_cell_not_in_the_kit_fails():
    with pytest.raises(ch.CharacteriseError, match="nokit_inv_1: not in the kit's sg13g2_stdcell.spice"):
        probe.subcircuit("nokit_inv_1")


# decks

def test_preamble_writes_the_old_state_before_the_measured_edge():
    ports, _ = probe.subcircuit(LATCH.cell)
    deck = probe.deck(LATCH, ports)
    start, _, _ = probe.edge_times(10.0, 1.0, probe.PREAMBLE)
    assert f"alter @vgate[pwl] = [ 0 1.2 {probe.WRITE:.6g} 1.2 {probe.CLOSE_GATE:.6g} 0" in deck
    assert f"meas tran start_q find v(q) at={start:.6g}" in deck
    assert start > probe.CLOSE_GATE + probe.HOLD


def test_static_deck_holds_its_side_inputs():
    ports, _ = probe.subcircuit(NAND.cell)
    deck = probe.deck(NAND, ports)
    assert "VB B 0 PWL(0 1.2 1 1.2)" in deck
    assert deck.count("\nop\n") == 2 and deck.count("\ntran ") == len(LABELS)


# the probe's checks

@pytest.mark.parametrize("start, final, fails", [(0.119, 1.2, False), (0.121, 1.2, True),
                                                 (0.0, 1.081, False), (0.0, 1.079, True)])
def test_levels_must_reach_the_rails(start, final, fails):
    check = lambda: probe.check(NAND, records(NAND, start, final), "timing", True)
    if fails:
        with pytest.raises(ch.CharacteriseError, match="sg13g2_nand2_1 at tt: A to Y, timing deck: Y settles at"):
            check()
    else:
        check()


@pytest.mark.parametrize("delay, slew", [(0.0, 4e-11), (5e-11, -1e-12)])
def test_delay_and_slew_must_be_positive(delay, slew):
    with pytest.raises(ch.CharacteriseError, match="delay or slew is not positive"):
        probe.check(NAND, records(NAND, delay=delay, slew=slew), "timing", True)


@pytest.mark.parametrize("before, fails", [(0.119, False), (0.121, True)])
def test_preamble_must_leave_the_output_low(before, fails):
    check = lambda: probe.check(LATCH, records(LATCH, before=before), "timing", True)
    if fails:
        with pytest.raises(ch.CharacteriseError, match="the preamble left Q at 0.121 V before the edge"):
            check()
    else:
        check()


def test_missing_measurement_fails():
    with pytest.raises(ch.CharacteriseError, match="measurement failed: slew_y"):
        probe.check(NAND, records(NAND, drop="slew_y"), "timing", True)
