import dataclasses
from pathlib import Path

import pytest

from vireo import accuracy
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
    """Each timing table of one arc, as rows over the cell's slews and columns over its loads."""
    entries = accuracy.read_tables(path)
    return {kind: [[entries[CELL, output, related, kind, slew, load] for load in BUFFER.loads_ff]
                   for slew in BUFFER.slews_ps]
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}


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
