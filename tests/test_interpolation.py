import dataclasses
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from vireo import characterise as ch

ROOT = Path(__file__).resolve().parents[1]
CELL = "vireo_mcml_buf_1"
BUFFER = ch.CELLS[CELL]
TT = ch.CORNERS["tt"]

# signoff's arcs check allows 5 % or 2 ps
SHARE = 0.05
PICOSECONDS = 2.0


def middles(values):
    return tuple((low + high) / 2 for low, high in zip(values, values[1:]))


def bilinear(table, i, j):
    """The table's value in the middle of slew interval i and load interval j."""
    return (table[i][j] + table[i + 1][j] + table[i][j + 1] + table[i + 1][j + 1]) / 4


def misses(table, simulated, slews, loads):
    found = []
    for i, slew in enumerate(middles(slews)):
        for j, load in enumerate(middles(loads)):
            error = bilinear(table, i, j) - simulated[i][j]
            if abs(error) > PICOSECONDS and abs(error) > SHARE * abs(simulated[i][j]):
                found.append(f"slew {slew:g} ps, load {load:g} fF: table {bilinear(table, i, j):.1f} ps, "
                             f"ngspice {simulated[i][j]:.1f} ps")
    return found


def liberty_tables(path, output, related):
    cell = [group for group in parse_liberty(Path(path).read_text()).get_groups("cell") if group.args[0] == CELL][0]
    pin = [group for group in cell.get_groups("pin") if group.args[0] == output][0]
    timing = [group for group in pin.get_groups("timing") if str(group["related_pin"]).strip('"') == related][0]
    return {kind: timing.get_groups(kind)[0].get_array("values").tolist()
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}


# the miss rule

@pytest.mark.parametrize("table, simulated, missed", [
    (40.0, 38.1, False),     # 1.9 ps, 5.0 %
    (40.0, 37.9, True),      # 2.1 ps, 5.5 %
    (40.0, 42.2, True),      # 2.2 ps under, 5.2 %
    (150.0, 143.0, False),   # 7.0 ps, 4.9 %
    (150.0, 142.6, True),    # 7.4 ps, 5.2 %
    (150.0, 157.8, False),   # 7.8 ps under, 4.9 %
    (150.0, 158.0, True),    # 8.0 ps under, 5.1 %
])
def test_miss_needs_both_limits(table, simulated, missed):
    found = misses([[table, table], [table, table]], [[simulated]], (10.0, 30.0), (1.0, 2.0))
    assert bool(found) == missed


def test_middle_of_each_interval_is_interpolated():
    table = [[10.0, 20.0], [30.0, 40.0]]
    assert bilinear(table, 0, 0) == pytest.approx(25.0)
    assert middles((10.0, 30.0, 70.0)) == (20.0, 50.0)


# the built library against ngspice

@pytest.mark.built
def test_table_between_grid_points_agrees_with_ngspice(tmp_path):
    netlist = ch.extracted_netlist(CELL, "tt")
    tables = liberty_tables(ROOT / "build" / "lib" / "tt" / f"{ch.LIBRARY}.lib", "X", "A")
    cell = dataclasses.replace(BUFFER, slews_ps=middles(BUFFER.slews_ps), loads_ff=middles(BUFFER.loads_ff))
    job = ch.Job(cell, TT, netlist, netlist.name)
    simulated = ch.characterise_cells([job], 2, tmp_path, static=False)[0]["tables"]["X"]

    found = []
    for kind, edge, key in (("cell_rise", "rise", "delay"), ("rise_transition", "rise", "slew"),
                            ("cell_fall", "fall", "delay"), ("fall_transition", "fall", "slew")):
        found += [f"{kind} at {miss}" for miss in misses(tables[kind], simulated[edge][key],
                                                         BUFFER.slews_ps, BUFFER.loads_ff)]
    assert not found, "\n".join(found)
