import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from vireo.characterise import (CELLS, CLOSE, CORNERS, END, END_MARGIN, LEAD, ROOT, SEED, SHORT, CharacteriseError,
                                Run, children_cpu, parse_output, point_label, pwl, require, run_deck,
                                settled_levels)
from vireo.tech import KIT
from vireo.thresholds import SLEW_LOWER, SLEW_UPPER

CORNER = CORNERS["tt"]
RUNS = 2
FOLDER = ROOT / "build" / "cost_probe"
DECK_SECONDS = 900

# the table axes of vireo_mcml, so that windows are as long as the library's
SLEWS_PS = CELLS["vireo_mcml_buf_1"].slews_ps
LOADS_FF = CELLS["vireo_mcml_buf_1"].loads_ff
MIDDLE = 0.5

# latch preamble
WRITE = 0.3e-9
PREAMBLE_SLEW_PS = 50.0
HOLD = 0.1e-9


@dataclass(frozen=True, eq=False)
class Arc:
    cell: str
    pin: str
    output: str
    inverting: bool
    sides: dict = field(default_factory=dict)
    preamble: bool = False

    @property
    def kind(self):
        return f"{self.pin} to {self.output}" + (", preamble" if self.preamble else "")


ARCS = (
    Arc("sg13g2_inv_1", "A", "Y", True),
    Arc("sg13g2_nand2_1", "A", "Y", True, {"B": 1}),
    Arc("sg13g2_xor2_1", "A", "X", False, {"B": 0}),
    Arc("sg13g2_a21o_1", "A1", "X", False, {"A2": 1, "B1": 0}),
    Arc("sg13g2_dlhq_1", "D", "Q", False, {"GATE": 1}),
    Arc("sg13g2_dlhq_1", "GATE", "Q", False, {"D": 0}, preamble=True),
)


def kit_cells(cell):
    path = Path(os.environ.get("PDK_ROOT", "/")) / KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        raise CharacteriseError(f"{cell}: the kit has no sg13g2_stdcell.spice under $PDK_ROOT")
    return path


def subcircuit(cell):
    """Ports and device count of a kit cell."""
    found = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\.ends", kit_cells(cell).read_text(),
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise CharacteriseError(f"{cell}: not in the kit's sg13g2_stdcell.spice")
    devices = [line for line in found.group(2).splitlines() if line[:1].upper() in ("X", "M")]
    return found.group(1).split(), len(devices)


def ramp(slew_ps):
    return slew_ps * 1e-12 / (SLEW_UPPER - SLEW_LOWER)


def swing(start, slew_ps, before, after):
    return [(start, before), (start + ramp(slew_ps), after)]


# The latch closes on the old D, then D moves to the new value before the measured GATE rise.
CLOSE_GATE = WRITE + ramp(PREAMBLE_SLEW_PS)
PREAMBLE = CLOSE_GATE + HOLD + ramp(PREAMBLE_SLEW_PS)


def edge_times(slew_ps, load_ff, offset):
    """Start of the measured ramp, maximum step and stop, by the characteriser's rule."""
    start = offset + LEAD + ramp(slew_ps) / 2
    return start, SHORT.max_step(slew_ps), SHORT.end(start + ramp(slew_ps), load_ff)


def deck(arc, ports, points=True):
    vdd = CORNER.vdd
    pin, output = arc.pin.lower(), arc.output.lower()
    sides = {f"v{name.lower()}": level * vdd for name, level in arc.sides.items()}
    states = {"start": {f"v{pin}": 0.0, **sides}, "final": {f"v{pin}": vdd, **sides}}
    if arc.preamble:
        # The first transient begins from the written state, the latch open on the old D.
        states["start"][f"v{pin}"] = vdd
        states["final"] = {f"v{pin}": vdd, **{source: vdd - level for source, level in sides.items()}}
    lines = [
        f"* {arc.cell} at {CORNER.name}, {arc.kind}: written by benches.cost_probe",
        f".lib cornerMOSlv.lib {CORNER.models}",
        f".include {kit_cells(arc.cell)}",
        f".option seed={SEED} method=gear reltol=1e-4",
        f".temp {CORNER.temp:g}",
        f"VDD VDD 0 {vdd:g}",
        "VSS VSS 0 0",
        *(f"{source.upper()} {source[1:].upper()} 0 PWL({pwl([(0.0, level), (1.0, level)])})"
          for source, level in states["start"].items()),
        f"C{arc.output} {arc.output} 0 {LOADS_FF[0]:g}f",
        f"XDUT {' '.join(ports)} {arc.cell}",
        ".control",
        "set num_threads=1",
        *settled_levels(states, [output]),
    ]
    if not points:
        return "\n".join(lines + [f"echo \"{END}\"", "quit", ".endc", ".end"]) + "\n"

    low, high = ("final", "start") if arc.inverting else ("start", "final")
    out_edge, first, second = ("fall", "upper", "lower") if arc.inverting else ("rise", "lower", "upper")
    if not arc.preamble:
        lines += thresholds(output, f"${low}_{output}", f"${high}_{output}")
    lines.append("destroy all")
    for slew in SLEWS_PS:
        for load in LOADS_FF:
            start, step, stop = edge_times(slew, load, PREAMBLE if arc.preamble else 0.0)
            last = stop - END_MARGIN
            sources = {f"v{pin}": [(0.0, 0.0), *swing(start, slew, 0.0, vdd)]}
            if arc.preamble:
                (side, level), = sides.items()
                sources = {f"v{pin}": [(0.0, vdd), (WRITE, vdd), (CLOSE_GATE, 0.0), *swing(start, slew, 0.0, vdd)],
                           side: [(0.0, level), *swing(CLOSE_GATE + HOLD, PREAMBLE_SLEW_PS, level, vdd - level)]}
            lines += [
                *(f"alter @{source}[pwl] = [ {pwl(edge)} ]" for source, edge in sources.items()),
                f"alter c{output} = {load * 1e-15:g}",
                f"tran {step:g} {stop:.6g} 0 {step:g}",
            ]
            if arc.preamble:
                lines.append(f"meas tran start_{output} find v({output}) at={start:.6g}")
                lines += thresholds(output, f"start_{output}", f"$final_{output}")
            lines += [
                f"meas tran delay_{output} trig v({pin}) val={MIDDLE * vdd:.6g} rise=1 "
                f"targ v({output}) val=$middle_{output} {out_edge}=1",
                f"meas tran slew_{output} trig v({output}) val=${first}_{output} {out_edge}=1 "
                f"targ v({output}) val=${second}_{output} {out_edge}=1",
                f"meas tran end_{output} find v({output}) at={last:.6g}",
                f"meas tran charge_vdd integ i(vdd) from=0 to={last:.6g}",
                f"echo \"point {point_label(slew, load)}\"",
                *(f"print {name}" for name in measures(arc)),
                f"echo \"{CLOSE}\"",
                "destroy all",
            ]
    return "\n".join(lines + [f"echo \"{END}\"", "quit", ".endc", ".end"]) + "\n"


def thresholds(node, low, high):
    lines = []
    for name, share in (("middle", MIDDLE), ("lower", SLEW_LOWER), ("upper", SLEW_UPPER)):
        lines += [f"let {name}_{node} = {low} + {share:g}*({high} - {low})", f"set {name}_{node} = $&{name}_{node}"]
    return lines


def measures(arc):
    output = arc.output.lower()
    names = [f"delay_{output}", f"slew_{output}", f"end_{output}", "charge_vdd"]
    return names + [f"start_{output}"] if arc.preamble else names


def run(arc, name, text, folder):
    """CPU seconds of one deck, and its records. Decks run one at a time, so the children's CPU is its own."""
    before = children_cpu()
    output = run_deck(Run(f"{arc.kind}, {name} deck", text, folder, arc.cell, CORNER.name), DECK_SECONDS)
    seconds = children_cpu() - before
    if seconds <= 0:
        raise CharacteriseError(f"{arc.cell}, {arc.kind}, {name} deck: no CPU time was counted")
    return seconds, parse_output(output, arc.cell, CORNER.name, f"{arc.kind}, {name} deck")


def check(arc, records, name, points):
    """Rail-to-rail levels and a positive delay and slew at every point, or the figures mean nothing."""
    family = f"{arc.kind}, {name} deck"
    output = arc.output.lower()
    levels = {state: require(records, "levels", [state], [f"{state}_{output}"], arc.cell, CORNER.name,
                             family)[state][f"{state}_{output}"] for state in ("start", "final")}
    low, high = sorted(levels.values())
    if low > 0.1 * CORNER.vdd or high < 0.9 * CORNER.vdd:
        raise CharacteriseError(f"{arc.cell} at {CORNER.name}: {family}: {arc.output} settles at "
                                f"{levels['start']:.3f} V and {levels['final']:.3f} V, not at the rails")
    if not points:
        return
    labels = [point_label(slew, load) for slew in SLEWS_PS for load in LOADS_FF]
    for label, values in require(records, "point", labels, measures(arc), arc.cell, CORNER.name, family).items():
        if values[f"delay_{output}"] <= 0 or values[f"slew_{output}"] <= 0:
            raise CharacteriseError(f"{arc.cell} at {CORNER.name}: {family}: point {label}: "
                                    f"delay or slew is not positive")
        if arc.preamble and values[f"start_{output}"] > 0.1 * CORNER.vdd:
            raise CharacteriseError(f"{arc.cell} at {CORNER.name}: {family}: point {label}: the preamble left "
                                    f"{arc.output} at {values[f'start_{output}']:.3f} V before the edge")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.cost_probe")
    parser.add_argument("--runs", type=int, default=RUNS, help="runs of every deck")
    args = parser.parse_args(argv)
    points = len(SLEWS_PS) * len(LOADS_FF)

    # Runs go round all the decks in turn, so that a slow spell of the machine shows as spread.
    try:
        cells = {arc.cell: subcircuit(arc.cell) for arc in ARCS}
        cpu = {}
        for number in range(1, args.runs + 1):
            for arc in ARCS:
                for name, full in (("timing", True), ("operating point", False)):
                    folder = FOLDER / arc.cell / arc.pin.lower() / f"{name.replace(' ', '_')}_{number}"
                    seconds, records = run(arc, name, deck(arc, cells[arc.cell][0], full), folder)
                    check(arc, records, name, full)
                    cpu.setdefault((arc, name), []).append(seconds)
    except CharacteriseError as error:
        print(f"cost_probe: {error}", file=sys.stderr)
        return 1

    # table
    print(f"{CORNER.name}, {CORNER.vdd:g} V, {CORNER.temp:g} C, CPU user+sys of each run; "
          f"a point is (deck - model load) / points")
    rows = [("cell", "devices", "kind", "points", "CPU a deck, s", "a point, ms", "model load, s", "load share")]
    per_point = {}
    for arc in ARCS:
        decks, loads = cpu[arc, "timing"], cpu[arc, "operating point"]
        per_point[arc] = [(deck - load) / points * 1e3 for deck, load in zip(decks, loads)]
        rows.append((arc.cell, str(cells[arc.cell][1]), arc.kind, str(points), spread(decks, ".2f"),
                     spread(per_point[arc], ".1f"), spread(loads, ".2f"), f"{sum(loads) / sum(decks):.1%}"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    for row in rows:
        print("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
    static, clocked = (per_point[arc] for arc in ARCS if arc.cell == "sg13g2_dlhq_1")
    factors = [clocked_point / static_point for clocked_point, static_point in zip(clocked, static)]
    print(f"preamble factor, GATE to Q over D to Q a point: {spread(factors, '.2f')}")
    return 0


def spread(values, form):
    return " / ".join(format(value, form) for value in values)


if __name__ == "__main__":
    sys.exit(main())
