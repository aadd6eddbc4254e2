import argparse
import json
import math
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from vireo import characterise as ch

ROOT = ch.ROOT
CELL = "vireo_mcml_buf_1"
DESIGN = "vireo_chain"

# stages, and the rail pairs from input to output
STAGES = ("b1", "b2", "b3")
RAILS = (("A", "A_N"), ("n1", "n1_n"), ("n2", "n2_n"), ("X", "X_N"))

INPUT_SLEW_PS = 30.0
LOAD_FF = 2.0

# limits, relative to ngspice
DELAY_LIMIT = 0.10
SLEW_LIMIT = 0.15

# simulation
LEAD = 50e-12
STEP = 1e-12
STA_SECONDS = 60

# Levels come from operating points, so the window only has to hold the last crossing and slew.
SETTLE = 2e-9

# OpenSTA paths: start pin and edge, and the edge of X they launch
PATHS = (("A", "rise", "rise"), ("A", "fall", "fall"), ("A_N", "fall", "rise"), ("A_N", "rise", "fall"))


class ChainError(Exception):
    pass


@dataclass(frozen=True)
class Stage:
    name: str
    pin: str
    delay: float
    slew: float


@dataclass(frozen=True)
class Timing:
    """One path in ps: the delay from the input's crossing to X's, the slew at X and each stage."""
    delay: float
    slew: float
    stages: tuple = ()


@dataclass(frozen=True)
class Simulation:
    """Delay-point crossing and slew of every net on one edge, in ps."""
    crossings: dict
    slews: dict


@dataclass(frozen=True)
class Comparison:
    corner: str
    start: str
    end: str
    spice: Timing
    sta: Timing | None

    def error(self, name):
        if self.sta is None:
            return None
        reference = getattr(self.spice, name)
        return (getattr(self.sta, name) - reference) / reference

    @property
    def delay_error(self):
        return self.error("delay")

    @property
    def slew_error(self):
        return self.error("slew")


def where(corner):
    return f"chain of three {CELL} at {corner}"


# OpenSTA side

def verilog():
    lines = [
        f"module {DESIGN} (A, A_N, X, X_N, VBN, VBP);",
        "  input A;",
        "  input A_N;",
        "  input VBN;",
        "  input VBP;",
        "  output X;",
        "  output X_N;",
        f"  wire {', '.join(net for pair in RAILS[1:-1] for net in pair)};",
    ]
    for stage, (pin, complement), (out, out_complement) in zip(STAGES, RAILS, RAILS[1:]):
        lines.append(f"  {CELL} {stage} (.A({pin}), .A_N({complement}), .X({out}), .X_N({out_complement}), "
                     ".VBN(VBN), .VBP(VBP));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def report_name(start, edge):
    return f"{start}_{edge}.json"


def sta_script(liberty):
    first, complement = RAILS[0]
    last, last_complement = RAILS[-1]
    lines = [
        f"read_liberty {{{liberty}}}",
        f"read_verilog {DESIGN}.v",
        f"link_design {DESIGN}",
        f"set_input_transition {INPUT_SLEW_PS:g} [get_ports {{{first} {complement}}}]",
        f"set_load {LOAD_FF:g} [get_ports {{{last} {last_complement}}}]",
    ]
    for start, edge, end_edge in PATHS:
        lines.append(f"report_checks -unconstrained -{edge}_from [get_ports {start}] -{end_edge}_to [get_ports {last}] "
                     f"-fields {{slew cap}} -format json > {report_name(start, edge)}")
    return "\n".join(lines) + "\n"


def read_report(text, corner, start, edge):
    """The path in a report_checks JSON, or None when OpenSTA found no such path."""
    label = f"{start} {edge}"
    try:
        checks = json.loads(text)["checks"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ChainError(f"{where(corner)}: cannot read OpenSTA's report for {label} ({error})")
    if not checks:
        return None
    last = RAILS[-1][0]
    try:
        check = checks[0]
        if check["startpoint"] != start or check["endpoint"] != last:
            raise ChainError(f"{where(corner)}: OpenSTA reports a path from {check['startpoint']} "
                             f"to {check['endpoint']} for {label}")
        points = {point["pin"]: (float(point["arrival"]) * 1e12, float(point["slew"]) * 1e12)
                  for point in check["source_path"]}
    except (KeyError, TypeError, ValueError, IndexError) as error:
        raise ChainError(f"{where(corner)}: cannot read OpenSTA's report for {label} ({error})")
    if start not in points or last not in points:
        raise ChainError(f"{where(corner)}: OpenSTA's path for {label} does not run from {start} to {last}")

    stages = []
    before = points[start][0]
    for stage in STAGES:
        found = [pin for pin in (f"{stage}/X", f"{stage}/X_N") if pin in points]
        if len(found) != 1:
            raise ChainError(f"{where(corner)}: OpenSTA's path for {label} does not run through {stage}")
        arrival, slew = points[found[0]]
        stages.append(Stage(stage, found[0], arrival - before, slew))
        before = arrival
    arrival, slew = points[last]
    return Timing(arrival - points[start][0], slew, tuple(stages))


def run_sta(corner, liberty, folder, seconds=STA_SECONDS):
    liberty = Path(liberty)
    if not liberty.is_file():
        raise ChainError(f"{where(corner)}: no Liberty at {ch.shown(liberty)}")
    if shutil.which("sta") is None:
        raise ChainError(f"{where(corner)}: OpenSTA (sta) is not on PATH")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / f"{DESIGN}.v").write_text(verilog())
    (folder / "chain.tcl").write_text(sta_script(liberty.resolve()))
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "chain.tcl"], cwd=folder,
                              capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise ChainError(f"{where(corner)}: OpenSTA ran past {seconds} s")
    (folder / "sta.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        first = next((line for line in (done.stdout + done.stderr).splitlines() if line.startswith("Error")), "")
        raise ChainError(f"{where(corner)}: OpenSTA exited with {done.returncode}; {first + ' ' if first else ''}"
                         f"see {folder / 'sta.log'}")

    paths = {}
    for start, edge, _ in PATHS:
        report = folder / report_name(start, edge)
        if not report.is_file():
            raise ChainError(f"{where(corner)}: OpenSTA wrote no report for {start} {edge}")
        paths[start, edge] = read_report(report.read_text(), corner, start, edge)
    return paths


# ngspice side

def input_edges(vdd, rising):
    """PWL points of A and A_N: straight ramps over the swing, crossing the delay share together."""
    levels = ch.Levels(vdd)
    ramp = INPUT_SLEW_PS * 1e-12 / levels.span
    return levels.edge(rising, LEAD + ramp, ramp)


def edge_label(rising):
    return f"{RAILS[0][0]} {'rise' if rising else 'fall'}"


def nets():
    return [net for pair in RAILS for net in pair]


def moves_with_input(net):
    return any(net == pin for pin, _ in RAILS)


def net_edges(rising):
    """Each net with the edge it takes when A rises or falls."""
    return [(net, "rise" if moves_with_input(net) == rising else "fall") for net in nets()]


def deck(corner, rising):
    cell = ch.CELLS[CELL]
    label = edge_label(rising)
    pin, complement = input_edges(corner.vdd, rising)
    stop = max(pin[-1][0], complement[-1][0]) + SETTLE
    states = ch.input_states(cell, ch.Levels(corner.vdd), rising)
    sources = (f"v{cell.pin.lower()}", f"v{cell.complement.lower()}")
    lines = [f"* {where(corner.name)}, {label}: written by vireo.chain"] + ch.header(cell, corner, label)[1:] + [
        f"V{RAILS[0][0]} {RAILS[0][0]} 0 PWL({ch.pwl(pin)})",
        f"V{RAILS[0][1]} {RAILS[0][1]} 0 PWL({ch.pwl(complement)})",
    ]
    for stage, (a, a_n), (x, x_n) in zip(STAGES, RAILS, RAILS[1:]):
        lines.append(f"X{stage} {a} {a_n} {x} {x_n} VBN VBP VDD VSS {CELL}")
    lines += [f"C{net} {net} 0 {LOAD_FF:g}f" for net in RAILS[-1]]
    nodes = [net.lower() for net in nets()]
    lines += [
        ".control",
        "set num_threads=1",
        *ch.settled_levels(states, nodes),
    ]

    # Each net's thresholds come from its own settled levels.
    for net, edge in net_edges(rising):
        lines += ch.own_thresholds(net.lower(), edge)
    lines += [
        "destroy all",
        f"alter @{sources[0]}[pwl] = [ {ch.pwl(pin)} ]",
        f"alter @{sources[1]}[pwl] = [ {ch.pwl(complement)} ]",
        f"tran {STEP:g} {stop:.6g} 0 {STEP:g}",
    ]
    measures, names = crossings(label, [(net.lower(), edge) for net, edge in net_edges(rising)])
    return "\n".join(lines + measures) + "\n", names


def crossings(label, edges):
    """Control lines that measure and print each node's delay-point crossing and slew on its edge, and their names."""
    lines, names = [], []
    for node, edge in edges:
        lines += [f"meas tran cross_{node} when v({node})=$middle_{node} {edge}=1", ch.slew_measure(node, edge)]
        names += [f"cross_{node}", f"slew_{node}"]
    lines += [
        f"echo \"edge {label}\"",
        *(f"print {name}" for name in names),
        f"echo \"{ch.CLOSE}\"",
        f"echo \"{ch.END}\"",
        "quit",
        ".endc",
        ".end",
    ]
    return lines, names


def read_simulation(text, corner, rising, names):
    label = edge_label(rising)
    return read_crossings(text, CELL, corner, label, f"chain {label}", net_edges(rising), names, where(corner),
                          ChainError)


def read_crossings(text, name, corner, label, family, edges, names, place, error):
    """The crossings and slews that crossings() prints, for (net, edge) pairs; error is raised with place.

    A net that hardly moves has no meaningful delay point, so its crossing would be noise.
    """
    records = ch.parse_output(text, name, corner, family)
    settled = ch.read_levels(records, [net.lower() for net, _ in edges], name, corner, family)
    values = ch.require(records, "edge", [label], names, name, corner, family)[label]
    for net, edge in edges:
        node = net.lower()
        swing = settled["final"][f"final_{node}"] - settled["start"][f"start_{node}"]
        if (swing if edge == "rise" else -swing) < ch.LEAST_SWING:
            raise error(f"{place}: {label}: {net} moves {swing:+.3f} V, "
                        f"less than the least guaranteed swing of {ch.LEAST_SWING:.2f} V")
    return Simulation({net: values[f"cross_{net.lower()}"] * 1e12 for net, _ in edges},
                      {net: values[f"slew_{net.lower()}"] * 1e12 for net, _ in edges})


def stage_net(index, pin):
    """The net on a stage's output pin, from OpenSTA's name for it."""
    out, out_complement = RAILS[index + 1]
    return out_complement if pin.endswith("/X_N") else out


def along(simulation, start, pins):
    """ngspice's figures for the path from start through the given stage output pins."""
    stages = []
    before = simulation.crossings[start]
    for index, (stage, pin) in enumerate(zip(STAGES, pins)):
        net = stage_net(index, pin)
        stages.append(Stage(stage, pin, simulation.crossings[net] - before, simulation.slews[net]))
        before = simulation.crossings[net]
    last = RAILS[-1][0]
    return Timing(simulation.crossings[last] - simulation.crossings[start], simulation.slews[last], tuple(stages))


def run_spice(corner, netlist, folder, workers=None):
    cell = ch.CELLS[CELL]
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ChainError(f"{where(corner.name)}: no netlist at {ch.shown(netlist)}")
    ch.check_ports(cell, netlist, corner.name)
    runs, names = [], {}
    for rising in (True, False):
        text, names[rising] = deck(corner, rising)
        runs.append(ch.Run(f"chain {edge_label(rising)}", text, folder / ("rise" if rising else "fall"), CELL,
                           corner.name, netlist))
    outputs = ch.run_all(runs, workers or min(2, ch.cores()))
    return {rising: read_simulation(output, corner.name, rising, names[rising])
            for rising, output in zip((True, False), outputs)}


# comparison

def compare(corner, simulations, sta):
    """One comparison per OpenSTA path, with ngspice's figures taken on the rails that path runs through.

    A_N falls as A rises and crosses with it, so the A_N paths are read from the same simulations.
    """
    comparisons = []
    for start, edge, end_edge in PATHS:
        path = sta.get((start, edge))
        pins = [stage.pin for stage in path.stages] if path else [f"{stage}/X" for stage in STAGES]
        spice = along(simulations[end_edge == "rise"], start, pins)
        comparisons.append(Comparison(corner, f"{start} {edge}", f"{RAILS[-1][0]} {end_edge}", spice, path))
    return comparisons


def magnitude(error):
    return math.inf if error is None else abs(error)


def worst(comparisons, name):
    return max(comparisons, key=lambda comparison: magnitude(comparison.error(name)))


def misses(comparisons):
    found = []
    for comparison in comparisons:
        path = f"{comparison.corner}, {comparison.start} to {comparison.end}"
        if comparison.sta is None:
            found.append(f"{path}: OpenSTA finds no path")
            continue
        limits = [("slew", SLEW_LIMIT)]
        if comparison.sta.delay <= 0:
            found.append(f"{path}: OpenSTA's delay {comparison.sta.delay:.1f} ps is not positive")
        else:
            limits.insert(0, ("delay", DELAY_LIMIT))
        for name, limit in limits:
            error = comparison.error(name)
            if abs(error) > limit:
                found.append(f"{path}: OpenSTA's {name} {getattr(comparison.sta, name):.1f} ps is "
                             f"{100 * error:+.1f} % off ngspice's {getattr(comparison.spice, name):.1f} ps, "
                             f"more than {100 * limit:g} %")
    return found


def percent(error):
    return "no path" if error is None else f"{100 * error:+.1f} %"


def table(comparisons):
    def row(label, name, pin, spice, sta, note=""):
        right = f"{sta.delay:7.1f} {sta.slew:7.1f}" if sta else f"{'-':>7} {'-':>7}"
        return f"{label:<18} {name:<6} {pin:<7} {spice.delay:7.1f} {spice.slew:7.1f}   {right}{note}"

    lines = [f"{'':<33} {'ngspice':<18}OpenSTA",
             f"{'path':<18} {'stage':<6} {'pin':<7} {'delay':>7} {'slew':>7}   {'delay':>7} {'slew':>7}"]
    for comparison in comparisons:
        label = f"{comparison.start} to {comparison.end}"
        stages = comparison.sta.stages if comparison.sta else (None,) * len(STAGES)
        for spice, sta in zip(comparison.spice.stages, stages):
            lines.append(row(label, spice.name, spice.pin, spice, sta))
            label = ""
        note = (f"   delay {percent(comparison.delay_error)}, slew {percent(comparison.slew_error)}"
                if comparison.sta else "   no path in OpenSTA")
        lines.append(row("", "whole", RAILS[-1][0], comparison.spice, comparison.sta, note))
    return "\n".join(lines)


# whole check

def default_liberty(corner):
    return ROOT / "build" / "lib" / corner / f"{ch.LIBRARY}.lib"


def check(corner_name, liberty=None, netlist=None, folder=None, simulations=None):
    """Time the chain with both tools at one corner; simulations, when given, stand for the ngspice run."""
    if corner_name not in ch.CORNERS:
        raise ChainError(f"{where(corner_name)}: no such corner, only {', '.join(ch.CORNERS)}")
    corner = ch.CORNERS[corner_name]
    folder = Path(folder or ROOT / "build" / "chain") / corner_name
    liberty = Path(liberty or default_liberty(corner_name))
    sta = run_sta(corner_name, liberty, folder / "sta")
    if simulations is None:
        simulations = run_spice(corner, netlist or ch.extracted_netlist(CELL, corner_name), folder)
    return compare(corner_name, simulations, sta)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vireo.chain")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--liberty", type=Path, help=f"instead of build/lib/CORNER/{ch.LIBRARY}.lib")
    args = parser.parse_args(argv)

    try:
        comparisons = check(args.corner, args.liberty)
    except (ChainError, ch.CharacteriseError) as error:
        print(f"vireo.chain: {error}", file=sys.stderr)
        return 1
    print(f"{where(args.corner)}: {INPUT_SLEW_PS:g} ps input transition, {LOAD_FF:g} fF on X and X_N, "
          "times in ps\n")
    print(table(comparisons))
    print()
    found = misses(comparisons)
    for miss in found:
        print(f"miss: {miss}")
    delay, slew = worst(comparisons, "delay"), worst(comparisons, "slew")
    print(f"worst delay error {percent(delay.delay_error)} from {delay.start}, limit {100 * DELAY_LIMIT:g} %")
    print(f"worst slew error {percent(slew.slew_error)} from {slew.start}, limit {100 * SLEW_LIMIT:g} %")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
