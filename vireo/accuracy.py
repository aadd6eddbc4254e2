import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from vireo import characterise as ch

# bounds against the settled reference
PICOSECONDS = 0.5
SHARE = 0.005

TIMING = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
ENERGY = ("rise_power", "fall_power")


class AccuracyError(Exception):
    pass


def text(value):
    return str(value).strip('"')


def table_entries(group, kind, where):
    """(slew, load, value) of one table, which must carry its own index."""
    tables = group.get_groups(kind)
    if len(tables) > 1:
        raise AccuracyError(f"{where}: {len(tables)} {kind} tables")
    if not tables:
        return []
    table = tables[0]
    try:
        slews = [float(v) for v in table.get_array("index_1")[0]]
        loads = [float(v) for v in table.get_array("index_2")[0]]
        values = [[float(v) for v in row] for row in table.get_array("values")]
    except (AttributeError, TypeError, ValueError, IndexError) as error:
        raise AccuracyError(f"{where}: cannot read the {kind} table ({error})")
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise AccuracyError(f"{where}: the {kind} table is not {len(slews)} by {len(loads)}")
    return [(slew, load, values[i][j]) for i, slew in enumerate(slews) for j, load in enumerate(loads)]


def read_tables(path):
    """Every delay, slew and energy entry of a Liberty file, by cell, pin, related pin, kind, slew and load."""
    path = Path(path)
    if not path.is_file():
        raise AccuracyError(f"no Liberty at {ch.shown(path)}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise AccuracyError(f"{ch.shown(path)}: cannot read the Liberty ({str(error).splitlines()[0]})")
    entries = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            where = f"{ch.shown(path)}: {cell.args[0]}/{pin.args[0]}"
            groups = [(group, TIMING) for group in pin.get_groups("timing")]
            groups += [(group, ENERGY) for group in pin.get_groups("internal_power")]
            for group, kinds in groups:
                related = text(group["related_pin"])
                for kind in kinds:
                    for slew, load, value in table_entries(group, kind, f"{where} from {related}"):
                        entries[cell.args[0], pin.args[0], related, kind, slew, load] = value
    if not entries:
        raise AccuracyError(f"{ch.shown(path)}: no timing table")
    return entries


@dataclass(frozen=True)
class Deviation:
    key: tuple
    value: float
    reference: float

    @property
    def error(self):
        return self.value - self.reference

    @property
    def share(self):
        if self.error == 0:
            return 0.0
        return self.error / abs(self.reference) if self.reference else math.inf

    @property
    def timing(self):
        return self.key[3] in TIMING

    def misses(self):
        return abs(self.error) > PICOSECONDS and abs(self.share) > SHARE

    def label(self):
        cell, pin, related, kind, slew, load = self.key
        return f"{cell}/{pin} from {related}, {kind} at {slew:g} ps, {load:g} fF"


def compare(tables, reference):
    """Each entry against the reference's; both must hold the same entries."""
    for source, other, absent in (("reference", "tables", sorted(set(reference) - set(tables))),
                                  ("tables", "reference", sorted(set(tables) - set(reference)))):
        if absent:
            raise AccuracyError(f"{len(absent)} entries of the {source} are not in the {other}, "
                                f"first {Deviation(absent[0], 0, 0).label()}")
    return [Deviation(key, tables[key], reference[key]) for key in sorted(reference)]


def worst(deviations, measure):
    """The deviation of largest magnitude, in ps (or fJ) or as a share."""
    if not deviations:
        raise AccuracyError("no entry to compare")
    return max(deviations, key=lambda deviation: abs(getattr(deviation, measure)))


def report(corner, deviations):
    lines = []
    for name, group in (("delay and slew", [d for d in deviations if d.timing]),
                        ("energy", [d for d in deviations if not d.timing])):
        if not group:
            continue
        unit = "ps" if name == "delay and slew" else "fJ"
        by_value, by_share = worst(group, "error"), worst(group, "share")
        lines.append(f"{corner}, {name} ({len(group)} entries): worst {by_value.error:+.3f} {unit} at "
                     f"{by_value.label()} ({100 * by_value.share:+.3f} %); worst {100 * by_share.share:+.3f} % at "
                     f"{by_share.label()} ({by_share.error:+.3f} {unit})")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vireo.accuracy")
    parser.add_argument("--corner", required=True, nargs="+")
    parser.add_argument("--tables", default=f"build/lib/{{corner}}/{ch.LIBRARY}.lib")
    parser.add_argument("--reference", default=f"build/reference/{{corner}}/{ch.LIBRARY}.lib")
    args = parser.parse_args(argv)

    found = []
    try:
        for corner in args.corner:
            if corner not in ch.CORNERS:
                raise AccuracyError(f"{corner}: no such corner, only {', '.join(ch.CORNERS)}")
            deviations = compare(read_tables(args.tables.format(corner=corner)),
                                 read_tables(args.reference.format(corner=corner)))
            for line in report(corner, deviations):
                print(line)
            found += [f"{corner}: {d.label()}: {d.value:g} against {d.reference:g} ps"
                      for d in deviations if d.timing and d.misses()]
    except AccuracyError as error:
        print(f"vireo.accuracy: {error}", file=sys.stderr)
        return 1
    for miss in found:
        print(f"miss: {miss}")
    print(f"{len(found)} delay and slew entries off the settled reference by more than {PICOSECONDS:g} ps "
          f"and {100 * SHARE:g} %")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
