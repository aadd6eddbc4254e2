import argparse
import json
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from block.vireo_demo import TOP as DESIGN, Instance
from vireo import chain
from vireo import characterise as ch

ROOT = ch.ROOT
BUFFER = "vireo_mcml_buf_1"
MEASURED = "lane_buf_4"
TERMINATION = "lane_term"
INPUTS = ("A", "A_N")
SIGNAL_PINS = ("A", "A_N", "X", "X_N")
SUPPLIES = ("VDD", "VSS")

# driving buffer, on nets of its own
DRIVER = "drive"
DRIVER_INPUTS = ("drive", "drive_N")

# The library's bound against ngspice, 5 % of ngspice's delay or 2 ps, whichever is larger.
# Only an early OpenSTA delay misses here, since a late one errs on the safe side; it is printed.
SHARE_BOUND = 0.05
FLOOR_PS = 2.0

# OpenSTA
STA_SECONDS = 60
PERIOD_PS = 10000
BLACK_BOX = re.compile(r"creating black box for (\S+?)\.?$", re.IGNORECASE)
NOT_FOUND = re.compile(r"module (\S+) not found", re.IGNORECASE)


class LaneError(Exception):
    pass


@dataclass(frozen=True)
class Lane:
    instances: dict

    @property
    def measured(self):
        return self.instances[MEASURED]

    def cells(self):
        return sorted({instance.cell for instance in self.instances.values()} | {BUFFER})

    def nets(self):
        """Every net on a buffer's signal pins, the block's input pair first."""
        found = list(INPUTS)
        for instance in self.instances.values():
            if instance.cell == BUFFER:
                found += [instance.pins[pin] for pin in SIGNAL_PINS if instance.pins[pin] not in found]
        return found

    def moves_with_input(self, net):
        """A buffer's X follows its A, so the nets on A and X pins move with the block's A."""
        return any(instance.pins.get(pin) == net for instance in self.instances.values()
                   if instance.cell == BUFFER for pin in ("A", "X"))


def where(corner):
    return f"{DESIGN} at {corner}"


# block netlist

DECLARATION = re.compile(r"(input|output|inout|wire)\s+\w+(\s*,\s*\w+)*")
INSTANCE = re.compile(r"(\w+)\s+(\w+)\s*\((.*)\)", re.DOTALL)
CONNECTION = re.compile(r"\s*\.(\w+)\s*\(\s*(\w+)\s*\)\s*")


def read_netlist(path):
    """The instances of the block's structural Verilog, each with its cell and pin-to-net map."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LaneError(f"{DESIGN}: no block netlist at {ch.shown(path)}")
    except (OSError, UnicodeDecodeError) as error:
        raise LaneError(f"{DESIGN}: cannot read the block netlist {ch.shown(path)} ({error})")

    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", "", text)
    module = re.search(rf"\bmodule\s+{DESIGN}\s*(\([^)]*\))?\s*;(.*?)\bendmodule\b", text, re.DOTALL)
    if not module:
        raise LaneError(f"{DESIGN}: {path.name} has no module {DESIGN}")

    instances = {}
    for statement in module.group(2).split(";"):
        statement = statement.strip()
        if not statement or DECLARATION.fullmatch(statement):
            continue
        found = INSTANCE.fullmatch(statement)
        connections = [CONNECTION.fullmatch(part) for part in found.group(3).split(",")] if found else [None]
        if not all(connections):
            raise LaneError(f"{DESIGN}: cannot read '{' '.join(statement.split())}' in {path.name}")
        cell, name = found.group(1), found.group(2)
        if name in instances:
            raise LaneError(f"{DESIGN}: {path.name} has two instances named {name}")
        instances[name] = Instance(name, cell, {match.group(1): match.group(2) for match in connections})
    return checked(instances, path.name)


def checked(instances, source):
    for name in (MEASURED, TERMINATION):
        if name not in instances:
            raise LaneError(f"{DESIGN}: {source} has no instance {name}")
    measured = instances[MEASURED]
    if measured.cell != BUFFER:
        raise LaneError(f"{DESIGN}: {MEASURED} in {source} is a {measured.cell}, not a {BUFFER}")
    for instance in instances.values():
        if instance.cell == BUFFER:
            missing = [pin for pin in SIGNAL_PINS if pin not in instance.pins]
            if missing:
                raise LaneError(f"{DESIGN}: {instance.name} in {source} has nothing on {' '.join(missing)}")
    return Lane(dict(instances))


# ngspice side

def subckt_ports(cell, netlist):
    try:
        ports = ch.subckt_ports(cell, netlist)
    except OSError as error:
        raise LaneError(f"{DESIGN}: cannot read the extracted {cell} at {ch.shown(netlist)} ({error})")
    if ports is None:
        raise LaneError(f"{DESIGN}: {Path(netlist).name} has no .subckt {cell}")
    return ports


def wired(name, cell, pins, ports):
    """An instance line with nets in the order of the extracted .subckt's ports."""
    nodes = []
    for port in ports:
        if port in SUPPLIES:
            nodes.append(port)
        elif port in pins:
            nodes.append(pins[port])
        else:
            raise LaneError(f"{DESIGN}: {name} leaves the port {port} of the extracted {cell} unconnected")
    extra = sorted(set(pins) - set(ports))
    if extra:
        raise LaneError(f"{DESIGN}: {name} connects {' '.join(extra)}, which the extracted {cell} does not have")
    return f"X{name} {' '.join(nodes)} {cell}"


def netlists(lane, extracted):
    found = {}
    for cell in lane.cells():
        path = Path(extracted) / f"{cell}.spice"
        if not path.is_file():
            raise LaneError(f"{DESIGN}: no extracted netlist of {cell} at {ch.shown(path)}")
        found[cell] = path.resolve()
    return found


def edge_label(rising):
    return f"{INPUTS[0]} {'rise' if rising else 'fall'}"


def edge_of(lane, net, rising):
    return "rise" if lane.moves_with_input(net) == rising else "fall"


def deck(lane, corner, rising, cells):
    """The block as it is wired, driven from a buffer whose own inputs are straight ramps."""
    label = edge_label(rising)
    pin, complement = chain.input_edges(corner.vdd, rising)
    stop = max(pin[-1][0], complement[-1][0]) + chain.SETTLE
    sources = [f"v{net.lower()}" for net in DRIVER_INPUTS]
    states = {"start": dict(zip(sources, (pin[0][1], complement[0][1]))),
              "final": dict(zip(sources, (pin[-1][1], complement[-1][1])))}
    ports = {cell: subckt_ports(cell, path) for cell, path in cells.items()}

    lines = [f"* {where(corner.name)}, {label}: written by vireo.lane", *ch.models(corner)]
    lines += [f".include {path}" for path in cells.values()]
    lines += [
        f"VDD VDD 0 {corner.vdd:g}",
        "VSS VSS 0 0",
        f"IIREF VDD IREF {ch.IREF}",
        f"V{DRIVER_INPUTS[0]} {DRIVER_INPUTS[0]} 0 PWL({ch.pwl(pin)})",
        f"V{DRIVER_INPUTS[1]} {DRIVER_INPUTS[1]} 0 PWL({ch.pwl(complement)})",
        wired(DRIVER, BUFFER, {"A": DRIVER_INPUTS[0], "A_N": DRIVER_INPUTS[1], "X": INPUTS[0], "X_N": INPUTS[1],
                               "VBN": "VBN", "VBP": "VBP"}, ports[BUFFER]),
    ]
    lines += [wired(instance.name, instance.cell, instance.pins, ports[instance.cell])
              for instance in lane.instances.values()]

    nets = lane.nets()
    nodes = [net.lower() for net in nets]
    lines += [".control", "set num_threads=1", *ch.settled_levels(states, nodes)]
    for net in nets:
        lines += ch.own_thresholds(net.lower(), edge_of(lane, net, rising))
    lines += [
        "destroy all",
        f"alter @{sources[0]}[pwl] = [ {ch.pwl(pin)} ]",
        f"alter @{sources[1]}[pwl] = [ {ch.pwl(complement)} ]",
        f"tran {chain.STEP:g} {stop:.6g} 0 {chain.STEP:g}",
    ]
    measures, names = chain.crossings(label, [(net.lower(), edge_of(lane, net, rising)) for net in nets])
    return "\n".join(lines + measures) + "\n", names


def read_simulation(text, lane, corner, rising, names):
    label = edge_label(rising)
    family = f"lane {label}"
    edges = [(net, edge_of(lane, net, rising)) for net in lane.nets()]
    return chain.read_crossings(text, DESIGN, corner, label, family, edges, names, where(corner), LaneError)


def simulate(lane, corners, folder, extracted=None, workers=None):
    """Both input edges at each corner, as {corner: {rising: Simulation}}."""
    if shutil.which("ngspice") is None:
        raise LaneError(f"{DESIGN}: ngspice is not on PATH")
    cells = netlists(lane, extracted or ROOT / "build" / "extracted")
    runs, names = [], {}
    for name in corners:
        corner = ch.CORNERS[name]
        for rising in (True, False):
            text, names[name, rising] = deck(lane, corner, rising, cells)
            runs.append(ch.Run(f"lane {edge_label(rising)}", text,
                               Path(folder) / name / ("rise" if rising else "fall"), DESIGN, name,
                               bias=cells.get(ch.BIAS_CELL)))
    outputs = iter(ch.run_all(runs, workers or min(len(runs), ch.cores())))
    return {name: {rising: read_simulation(next(outputs), lane, name, rising, names[name, rising])
                   for rising in (True, False)}
            for name in corners}


# OpenSTA side

def rails(lane):
    """lane_buf_4's input and output pins on each rail, with the output's net."""
    pins = lane.measured.pins
    return (("A", "X", pins["X"]), ("A_N", "X_N", pins["X_N"]))


def report_name(out_pin, edge):
    return f"{out_pin}_{edge}.json"


def sta_script(lane, liberty, netlist, simulations):
    lines = [
        f"read_liberty {{{liberty}}}",
        f"read_verilog {{{netlist}}}",
        f"link_design {DESIGN}",
        f"create_clock -name virtual -period {PERIOD_PS}",
    ]

    # A and A_N arrive and slew as ngspice has them on each edge
    for rising, simulation in sorted(simulations.items(), reverse=True):
        for net in INPUTS:
            edge = edge_of(lane, net, rising)
            lines += [
                f"set_input_delay -clock virtual -{edge} {simulation.crossings[net]:.3f} [get_ports {net}]",
                f"set_input_transition -{edge} {simulation.slews[net]:.3f} [get_ports {net}]",
            ]

    for in_pin, out_pin, _ in rails(lane):
        for edge in ("rise", "fall"):
            lines.append(f"report_checks -unconstrained -through [get_pins {MEASURED}/{in_pin}] "
                         f"-{edge}_through [get_pins {MEASURED}/{out_pin}] -format json "
                         f"> {report_name(out_pin, edge)}")
    return "\n".join(lines) + "\n"


def check_links(lane, log, corner):
    """OpenSTA links a cell that its Liberty lacks as an empty box, which leaves its nets unloaded."""
    found = []
    for line in log.splitlines():
        boxed, absent = BLACK_BOX.search(line), NOT_FOUND.search(line)
        if boxed:
            found.append(boxed.group(1))
        elif absent:
            found += [name for name, instance in lane.instances.items() if instance.cell == absent.group(1)] or [
                f"the module {absent.group(1)}"]
    if found:
        raise LaneError(f"{where(corner)}: OpenSTA makes a black box of {', '.join(dict.fromkeys(found))}, "
                        "whose cell it does not find")


def read_report(text, corner, out_pin, edge):
    """OpenSTA's arrivals at lane_buf_4's input and output pins in ps, or None when it finds no path.

    The JSON report gives four significant figures, 0.1 ps below 1 ns, so a delay carries up to
    0.1 ps of rounding.
    """
    label = f"{MEASURED}/{out_pin} {edge}"
    try:
        checks = json.loads(text)["checks"]
        if not checks:
            return None
        points = {point["pin"]: float(point["arrival"]) * 1e12 for point in checks[0]["source_path"]}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, IndexError) as error:
        raise LaneError(f"{where(corner)}: cannot read OpenSTA's report for {label} ({error})")
    output = f"{MEASURED}/{out_pin}"
    inputs = [pin for pin in (f"{MEASURED}/A", f"{MEASURED}/A_N") if pin in points]
    if len(inputs) != 1 or output not in points:
        raise LaneError(f"{where(corner)}: OpenSTA's path for {label} does not run through one input "
                        f"of {MEASURED} and {output}")
    return inputs[0], points[inputs[0]], points[output]


def require_sta(corner, liberty):
    if shutil.which("sta") is None:
        raise LaneError(f"{where(corner)}: OpenSTA (sta) is not on PATH")
    if not Path(liberty).is_file():
        raise LaneError(f"{where(corner)}: no Liberty at {ch.shown(liberty)}")


def run_sta(lane, corner, liberty, netlist, simulations, folder, seconds=STA_SECONDS):
    """{(output pin, edge): (input pin, input arrival, output arrival) or None} in ps."""
    liberty = Path(liberty)
    require_sta(corner, liberty)
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(netlist, folder / f"{DESIGN}.v")
    (folder / "lane.tcl").write_text(sta_script(lane, liberty.resolve(), f"{DESIGN}.v", simulations))
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "lane.tcl"], cwd=folder,
                              capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise LaneError(f"{where(corner)}: OpenSTA ran past {seconds} s")
    log = done.stdout + done.stderr
    (folder / "sta.log").write_text(log)
    if done.returncode != 0:
        first = next((line for line in log.splitlines() if line.startswith("Error")), "")
        raise LaneError(f"{where(corner)}: OpenSTA exited with {done.returncode}; {first + ' ' if first else ''}"
                        f"see {folder / 'sta.log'}")
    check_links(lane, log, corner)

    found = {}
    for _, out_pin, _ in rails(lane):
        for edge in ("rise", "fall"):
            report = folder / report_name(out_pin, edge)
            if not report.is_file():
                raise LaneError(f"{where(corner)}: OpenSTA wrote no report for {MEASURED}/{out_pin} {edge}")
            found[out_pin, edge] = read_report(report.read_text(), corner, out_pin, edge)
    return found


# comparison

@dataclass(frozen=True)
class Comparison:
    corner: str
    edge: str
    start: str
    end: str
    spice: float
    sta: float | None

    @property
    def error(self):
        return None if self.sta is None else self.sta - self.spice

    @property
    def bound(self):
        return max(SHARE_BOUND * self.spice, FLOOR_PS)

    @property
    def verdict(self):
        if self.sta is None:
            return "no path"
        if self.sta <= 0:
            return "not positive"
        if self.error < -self.bound:
            return "early"
        return "late" if self.error > self.bound else "within"


def compare(lane, corner, simulations, sta):
    """lane_buf_4's delay on each rail and edge, ngspice's taken on the same nets as OpenSTA's."""
    pins = lane.measured.pins
    comparisons = []
    for rising in (True, False):
        simulation = simulations[rising]
        for in_pin, out_pin, out_net in rails(lane):
            start = pins[in_pin]
            edge = edge_of(lane, out_net, rising)
            spice = simulation.crossings[out_net] - simulation.crossings[start]
            path = sta.get((out_pin, edge))
            delay = None
            if path is not None:
                through, arrival_in, arrival_out = path
                if through != f"{MEASURED}/{in_pin}":
                    raise LaneError(f"{where(corner)}: OpenSTA's path to {MEASURED}/{out_pin} {edge} enters "
                                    f"through {through}, not {MEASURED}/{in_pin}")
                delay = arrival_out - arrival_in
            comparisons.append(Comparison(corner, edge_label(rising), start, f"{out_net} {edge}", spice, delay))
    return comparisons


def misses(comparisons):
    found = []
    for comparison in comparisons:
        path = f"{comparison.corner}, {comparison.edge}, {comparison.start} to {comparison.end}"
        verdict = comparison.verdict
        if verdict == "no path":
            found.append(f"{path}: OpenSTA finds no path through {MEASURED}")
        elif verdict == "not positive":
            found.append(f"{path}: OpenSTA's delay {comparison.sta:.1f} ps is not positive")
        elif verdict == "early":
            found.append(f"{path}: OpenSTA's delay {comparison.sta:.1f} ps is {-comparison.error:.1f} ps early "
                         f"on ngspice's {comparison.spice:.1f} ps, more than the bound of {comparison.bound:.1f} ps")
    return found


def table(comparisons):
    lines = [f"{'corner':<7} {'edge':<7} {'stage':<21} {'ngspice':>8} {'OpenSTA':>8} {'error':>17} {'bound':>6}  "
             "verdict"]
    for comparison in comparisons:
        sta, error = comparison.sta, comparison.error
        shown = f"{sta:8.1f}" if sta is not None else f"{'-':>8}"
        difference = (f"{error:+7.1f} ps {100 * error / comparison.spice:+6.1f} %" if error is not None
                      else f"{'-':>17}")
        lines.append(f"{comparison.corner:<7} {comparison.edge:<7} {comparison.start + ' to ' + comparison.end:<21} "
                     f"{comparison.spice:8.1f} {shown} {difference} {comparison.bound:6.1f}  {comparison.verdict}")
    return "\n".join(lines)


# whole check

def default_netlist():
    return ROOT / "build" / "block" / f"{DESIGN}.v"


def check(corner_name, liberty=None, netlist=None, folder=None, simulations=None, extracted=None):
    """Time lane_buf_4 with both tools at one corner; simulations, when given, stand for the ngspice runs."""
    if corner_name not in ch.CORNERS:
        raise LaneError(f"{where(corner_name)}: no such corner, only {', '.join(ch.CORNERS)}")
    netlist = Path(netlist or default_netlist())
    liberty = Path(liberty or chain.default_liberty(corner_name))
    folder = Path(folder or ROOT / "build" / "lane") / corner_name
    lane = read_netlist(netlist)

    # OpenSTA and the Liberty are checked ahead of the long ngspice runs.
    require_sta(corner_name, liberty)
    if simulations is None:
        simulations = simulate(lane, [corner_name], folder / "ngspice", extracted)[corner_name]

    sta = run_sta(lane, corner_name, liberty, netlist, simulations, folder / "sta")
    return compare(lane, corner_name, simulations, sta)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vireo.lane")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--liberty", type=Path, help=f"instead of build/lib/CORNER/{ch.LIBRARY}.lib")
    parser.add_argument("--netlist", type=Path, help=f"instead of build/block/{DESIGN}.v")
    args = parser.parse_args(argv)

    try:
        comparisons = check(args.corner, args.liberty, args.netlist)
    except (LaneError, ch.CharacteriseError) as error:
        print(f"vireo.lane: {error}", file=sys.stderr)
        return 1
    print(f"{where(args.corner)}: delay of {MEASURED} on each rail, times in ps\n")
    print(table(comparisons))
    print()
    found = misses(comparisons)
    for miss in found:
        print(f"miss: {miss}")
    print(f"{len(found)} misses; an early delay misses beyond {100 * SHARE_BOUND:g} % of ngspice's "
          f"or {FLOOR_PS:g} ps, whichever is larger")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
