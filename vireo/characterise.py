import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from vireo import liberty
from vireo.thresholds import DELAY_SHARE, SLEW_LOWER, SLEW_UPPER, SWING_SHARE
from vireo.tech import KIT

ROOT = Path(__file__).resolve().parents[1]
LIMITS = "signoff/vireo.limits.toml"
LIBRARY = "vireo_mcml"

# VBN and VBP come from the extracted replica bias on a supply of its own (VDDB), so
# that the cell's supply current leaves the bias out.
BIAS_CELL = "vireo_mcml_rbias"
BIAS_PINS = ("VBN", "VBP")
IREF = "20u"

# signal levels
LEAST_SWING = 0.30
HIGH_MARGIN = 0.03

# simulation
SEED = 1
DECK_SECONDS = 900
LEAD = 50e-12
END_MARGIN = 2e-12
CAP_PROBE_HZ = 1e7

# Each point's transient ends this long after the input's ramp, and its step follows the slew.
# The levels come from operating points, so the window only has to hold the thresholds.
WINDOW = 0.3e-9
WINDOW_PER_FARAD = 1e5
STEP_PER_SLEW = 1 / 25
STEP_LEAST = 2e-12
STEP_MOST = 8e-12

# The pin charge of the static deck needs the Miller tail of the output, so it keeps a long window.
CHARGE_SETTLE = 1.5e-9

# markers in the ngspice output
CLOSE = "measured"
END = "characterised"


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    models: str
    vdd: float
    temp: float


def read_corners(path):
    path = Path(path)
    try:
        entries = tomllib.loads(path.read_text())["corner"]
        return {entry["name"]: Corner(entry["name"], f"mos_{entry['process']}", float(entry["vdd"]),
                                      float(entry["temp"])) for entry in entries}
    except FileNotFoundError:
        raise CharacteriseError(f"no corner table: {path.name} is missing")
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CharacteriseError(f"{path.name}: cannot read the corners ({error})")


# the specification's corners, from the locked limits
CORNERS = read_corners(ROOT / LIMITS)


@dataclass(frozen=True)
class Output:
    name: str
    function: str
    inverting: bool


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    pin: str
    complement: str
    outputs: tuple
    bias: tuple
    slews_ps: tuple
    loads_ff: tuple
    standard_load_ff: float


SLEWS_PS = (10.0, 30.0, 50.0, 80.0, 120.0, 180.0, 270.0, 400.0, 550.0, 700.0)

# The standard load is two buffer inputs of about 1.1 fF and 10 um of Metal2, about 4 fF.
# The termination has no outputs, so it has no tables; its inputs are measured on the
# buffer's slew axis.
CELLS = {cell.name: cell for cell in (
    Cell(
        name="vireo_mcml_buf_1",
        ports=("A", "A_N", "X", "X_N", "VBN", "VBP", "VDD", "VSS"),
        pin="A",
        complement="A_N",
        outputs=(Output("X", "A", False), Output("X_N", "!A", True)),
        bias=("VBN", "VBP"),
        slews_ps=SLEWS_PS,
        loads_ff=(1.0, 2.0, 3.0, 4.0, 6.0, 9.0),
        standard_load_ff=4.0,
    ),
    Cell(
        name="vireo_mcml_term_1",
        ports=("A", "A_N", "VBN", "VBP", "VDD", "VSS"),
        pin="A",
        complement="A_N",
        outputs=(),
        bias=("VBN", "VBP"),
        slews_ps=SLEWS_PS,
        loads_ff=(),
        standard_load_ff=0.0,
    ),
)}


@dataclass(frozen=True)
class Levels:
    vdd: float

    @property
    def swing(self):
        return SWING_SHARE * self.vdd

    @property
    def low(self):
        return self.vdd - self.swing

    def input_level(self, share):
        return self.low + share * self.swing

    @property
    def input_delay(self):
        return self.input_level(DELAY_SHARE)

    @property
    def span(self):
        return SLEW_UPPER - SLEW_LOWER

    # output bounds of the logic check
    @property
    def zero(self):
        return self.vdd - LEAST_SWING

    @property
    def one(self):
        return self.vdd - HIGH_MARGIN

    def edge(self, rising, cross, ramp):
        """PWL points (time, volts) of the pin and its complement for one edge. Both cross the delay share at once."""
        start, end = (self.low, self.vdd) if rising else (self.vdd, self.low)

        # a rising ramp reaches the delay share after that share of its time, a falling one after the rest
        def ramp_points(first, second):
            lead = DELAY_SHARE if second > first else 1 - DELAY_SHARE
            return [(0.0, first), (cross - lead * ramp, first), (cross + (1 - lead) * ramp, second)]

        return ramp_points(start, end), ramp_points(end, start)


def timed_edges(cell):
    """The pin's edges that have decks: both, or none for a cell without outputs."""
    return (True, False) if cell.outputs else ()


def where(cell, corner):
    return f"{cell} at {corner}"


def shown(path):
    """A path as messages give it, from the project's root where it lies inside."""
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def point_label(slew_ps, load_ff):
    return f"{slew_ps * 1e-12:g} {load_ff * 1e-15:g}"


def point_words(slew_ps, load_ff):
    return f"slew {slew_ps:g} ps, load {load_ff:g} fF"


# inputs

def check_kit(kit, cell, corner):
    if kit != KIT:
        raise CharacteriseError(f"{where(cell, corner)}: kit '{kit}' is not supported, only {KIT}")


def extracted_netlist(cell, corner, root=ROOT):
    path = Path(root) / "build" / "extracted" / f"{cell}.spice"
    if not path.is_file():
        raise CharacteriseError(
            f"{where(cell, corner)}: no extracted netlist at build/extracted/{cell}.spice; "
            f"run signoff extract for {cell} first")
    return path


def subckt_ports(name, netlist):
    """The ports on a netlist's .subckt line of the named cell, or None where it has none."""
    header = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", Path(netlist).read_text(),
                       re.IGNORECASE | re.MULTILINE)
    return tuple(word for word in header.group(1).split() if "=" not in word) if header else None


def check_ports(cell, netlist, corner):
    """The decks wire the cell by position, so the netlist's port order must be the cell's."""
    ports = subckt_ports(cell.name, netlist)
    if ports is None:
        raise CharacteriseError(f"{where(cell.name, corner)}: {Path(netlist).name} has no .subckt {cell.name}")
    if ports != cell.ports:
        raise CharacteriseError(f"{where(cell.name, corner)}: {Path(netlist).name} has ports {' '.join(ports)}, "
                                f"the decks wire {' '.join(cell.ports)}")


def kit_spiceinit(cell, corner):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CharacteriseError(f"{where(cell, corner)}: PDK_ROOT is not set")
    path = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise CharacteriseError(f"{where(cell, corner)}: the kit has no .spiceinit at {path}")
    return path


LEF_SIZE = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", re.MULTILINE)


def lef_area(path, cell):
    text = Path(path).read_text()
    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$",
                      text, re.MULTILINE | re.DOTALL)
    if not macro:
        raise CharacteriseError(f"{cell}: {Path(path).name} has no MACRO {cell}")
    size = LEF_SIZE.search(macro.group(1))
    if not size:
        raise CharacteriseError(f"{cell}: MACRO {cell} in {Path(path).name} has no SIZE")
    return float(size.group(1)) * float(size.group(2))


def area(cell, root=ROOT):
    """The area of the built LEF, never the committed one, which may be older than the layout."""
    path = Path(root) / "build" / "lef" / f"{cell}.lef"
    if not path.is_file():
        raise CharacteriseError(f"{cell}: no LEF at build/lef/{cell}.lef to take the area from; build the LEF first")
    return lef_area(path, cell)


# decks

@dataclass(frozen=True)
class Window:
    """Maximum step and end of each point's transient. Fixed values give the settled reference."""
    step: float | None = None
    stop: float | None = None

    def max_step(self, slew_ps):
        if self.step is not None:
            return self.step
        return min(STEP_MOST, max(STEP_LEAST, STEP_PER_SLEW * slew_ps * 1e-12))

    def end(self, ramp_end, load_ff):
        if self.stop is not None:
            return self.stop
        return ramp_end + WINDOW + WINDOW_PER_FARAD * load_ff * 1e-15


SHORT = Window()
REFERENCE = Window(step=1e-12, stop=6e-9)


@dataclass(frozen=True)
class Times:
    """Input ramp and transient of one table point, in s."""
    ramp: float
    cross: float
    end: float
    step: float
    stop: float

    @property
    def last(self):
        return self.stop - END_MARGIN


def point_times(levels, slew_ps, load_ff, window):
    ramp = slew_ps * 1e-12 / levels.span
    cross = LEAD + ramp
    end = cross + max(DELAY_SHARE, 1 - DELAY_SHARE) * ramp
    return Times(ramp, cross, end, window.max_step(slew_ps), window.end(end, load_ff))


def models(corner):
    """Model, option and temperature lines of a corner's decks."""
    return [
        f".lib cornerMOSlv.lib {corner.models}",
        ".lib cornerRES.lib res_typ",
        f".option seed={SEED} method=gear reltol=1e-4",
        f".temp {corner.temp:g}",
    ]


def header(cell, corner, family, nodeset=None):
    lines = [
        f"* {cell.name} at {corner.name}, {family}: written by vireo.characterise",
        *models(corner),
        f".include {cell.name}.spice",
        f".include {BIAS_CELL}.spice",
        f"VDD VDD 0 {corner.vdd:g}",
        "VSS VSS 0 0",
        f"VDDB VDDB 0 {corner.vdd:g}",
        f"IIREF VDDB IREF {IREF}",
        f"XBIAS IREF VBN VBP VDDB VSS {BIAS_CELL}",
    ]
    if nodeset:
        lines.append(".nodeset " + " ".join(f"v({name})={value:.6g}" for name, value in nodeset.items()))
    return lines


def bias_deck(corner):
    """The bias cell's operating point, whose VBN and VBP seed every deck of the corner."""
    lines = [
        f"* {BIAS_CELL} at {corner.name}, operating point: written by vireo.characterise",
        f".lib cornerMOSlv.lib {corner.models}",
        ".lib cornerRES.lib res_typ",
        f".include {BIAS_CELL}.spice",
        f".option seed={SEED}",
        f".temp {corner.temp:g}",
        f"VDDB VDDB 0 {corner.vdd:g}",
        "VSS VSS 0 0",
        f"IIREF VDDB IREF {IREF}",
        "IPROBE 0 IREF dc 0 ac 1",
        f"XBIAS IREF VBN VBP VDDB VSS {BIAS_CELL}",
        ".control",
        "set num_threads=1",
        "op",
        *(f"let {name.lower()} = v({name.lower()})" for name in BIAS_PINS),
        f"echo \"nodeset {corner.name}\"",
        *(f"print {name.lower()}" for name in BIAS_PINS),
        f"echo \"{CLOSE}\"",
        f"ac lin 1 {CAP_PROBE_HZ:g} {CAP_PROBE_HZ:g}",
        f"let iref = imag(1 / v(iref)) / (2 * pi * {CAP_PROBE_HZ:g}) * 1e15",
        "echo \"bias IREF\"",
        "print iref",
        f"echo \"{CLOSE}\"",
        f"echo \"{END}\"",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pwl(points):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def hold(source, level):
    return f"alter @{source}[pwl] = [ 0 {level:.6g} 1 {level:.6g} ]"


def level_names(nodes, state):
    return [f"{state}_{node}" for node in nodes] + [f"current_{state}"]


def settled_levels(states, nodes):
    """Control lines that solve the operating point of the final and then the start state.

    states maps 'start' and 'final' to the level each source holds. The levels of the nodes and
    the supply current are printed as a record and kept in variables of the same names, which
    the thresholds read. The start state comes last, so the first transient begins from it.
    """
    lines = []
    for state in ("final", "start"):
        names = level_names(nodes, state)
        lines += [
            *(hold(source, level) for source, level in states[state].items()),
            "op",
            *(f"let {state}_{node} = v({node})" for node in nodes),
            f"let current_{state} = i(vdd)",
            f"echo \"levels {state}\"",
            *(f"print {name}" for name in names),
            f"echo \"{CLOSE}\"",
            *(f"set {name} = $&{name}" for name in names),
        ]
    return lines


def own_thresholds(node, edge):
    """Control lines that set a node's delay and slew points from its settled levels."""
    low, high = (f"$start_{node}", f"$final_{node}") if edge == "rise" else (f"$final_{node}", f"$start_{node}")
    lines = []
    for name, share in (("middle", DELAY_SHARE), ("lower", SLEW_LOWER), ("upper", SLEW_UPPER)):
        lines += [f"let {name}_{node} = {low} + {share:g}*({high} - {low})",
                  f"set {name}_{node} = $&{name}_{node}"]
    return lines


def slew_measure(node, edge):
    first, second = ("lower", "upper") if edge == "rise" else ("upper", "lower")
    return (f"meas tran slew_{node} trig v({node}) val=${first}_{node} {edge}=1 "
            f"targ v({node}) val=${second}_{node} {edge}=1")


def input_states(cell, levels, rising):
    """Levels of the pin's and the complement's sources before and after the edge."""
    pin, complement = f"v{cell.pin.lower()}", f"v{cell.complement.lower()}"
    low, high = levels.low, levels.vdd
    before = {pin: low, complement: high} if rising else {pin: high, complement: low}
    return {"start": before, "final": {pin: before[complement], complement: before[pin]}}


def output_nodes(cell):
    return [output.name.lower() for output in cell.outputs]


def timing_deck(cell, corner, rising, nodeset=None, window=SHORT):
    """One edge of the input pair at every table point, equal loads on both outputs.

    The outputs' levels are the operating points of the two input states, so each point's
    transient only has to reach the thresholds.
    """
    levels = Levels(corner.vdd)
    edge = "rise" if rising else "fall"
    states = input_states(cell, levels, rising)
    pin, complement = f"v{cell.pin.lower()}", f"v{cell.complement.lower()}"
    nodes = output_nodes(cell)
    lines = header(cell, corner, f"{cell.pin} {edge}", nodeset) + [
        *(f"V{name} {name} 0 PWL({pwl([(0.0, states['start'][source]), (1.0, states['start'][source])])})"
          for name, source in ((cell.pin, pin), (cell.complement, complement))),
        *(f"C{output.name} {output.name} 0 {cell.loads_ff[0]:g}f" for output in cell.outputs),
        f"XDUT {' '.join(cell.ports)} {cell.name}",
        ".control",
        "set num_threads=1",
        *settled_levels(states, nodes),
    ]
    for output in cell.outputs:
        lines += own_thresholds(output.name.lower(), "fall" if output.inverting == rising else "rise")
    lines.append("destroy all")

    trigger = f"trig v({cell.pin.lower()}) val={levels.input_delay:.6g} {edge}=1"
    names = []
    for output in cell.outputs:
        node = output.name.lower()
        names += [f"delay_{node}", f"slew_{node}", f"end_{node}"]
    names.append("charge_vdd")
    for slew in cell.slews_ps:
        for load in cell.loads_ff:
            times = point_times(levels, slew, load, window)
            if times.last <= times.end:
                raise CharacteriseError(f"{where(cell.name, corner.name)}: {cell.pin} {edge} at "
                                        f"{point_words(slew, load)}: the window ends before the input's ramp")
            pin_points, complement_points = levels.edge(rising, times.cross, times.ramp)
            lines += [
                f"alter @{pin}[pwl] = [ {pwl(pin_points)} ]",
                f"alter @{complement}[pwl] = [ {pwl(complement_points)} ]",
                *(f"alter c{output.name.lower()} = {load * 1e-15:g}" for output in cell.outputs),
                f"tran {times.step:g} {times.stop:.6g} 0 {times.step:g}",
            ]
            for output in cell.outputs:
                node = output.name.lower()
                out_edge = "fall" if output.inverting == rising else "rise"
                lines += [
                    f"meas tran delay_{node} {trigger} targ v({node}) val=$middle_{node} {out_edge}=1",
                    slew_measure(node, out_edge),
                    f"meas tran end_{node} find v({node}) at={times.last:.6g}",
                ]
            lines += [
                f"meas tran charge_vdd integ i(vdd) from=0 to={times.last:.6g}",
                f"echo \"point {point_label(slew, load)}\"",
                *(f"print {name}" for name in names),
                f"echo \"{CLOSE}\"",
                "destroy all",
            ]
    lines += [f"echo \"{END}\"", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def static_deck(cell, corner, nodeset=None):
    """Supply current in each state, input charge over swing and the bias pins' capacitance."""
    levels = Levels(corner.vdd)
    ports = [f"{p}_CELL" if p in cell.bias else p for p in cell.ports]
    pin, complement = f"v{cell.pin.lower()}", f"v{cell.complement.lower()}"
    lines = header(cell, corner, "static", nodeset) + [
        *(f"VPROBE_{name} {name}_CELL {name} DC 0 AC 0" for name in cell.bias),
        f"V{cell.pin} {cell.pin} 0 PWL(0 {levels.low:.6g} 1 {levels.low:.6g})",
        f"V{cell.complement} {cell.complement} 0 PWL(0 {corner.vdd:.6g} 1 {corner.vdd:.6g})",
        *(f"C{output.name} {output.name} 0 {cell.standard_load_ff:g}f" for output in cell.outputs),
        f"XDUT {' '.join(ports)} {cell.name}",
        ".control",
        "set num_threads=1",
    ]

    for state, pin_level, complement_level in static_states(cell, levels):
        lines += [
            hold(pin, pin_level),
            hold(complement, complement_level),
            "op",
            "let current = i(vdd)",
            f"echo \"state {state}\"",
            "print current",
            f"echo \"{CLOSE}\"",
            "destroy all",
        ]

    # charge over swing at the middle slew
    slew = cell.slews_ps[len(cell.slews_ps) // 2]
    ramp = slew * 1e-12 / levels.span
    cross = LEAD + ramp
    stop = cross + ramp + CHARGE_SETTLE + WINDOW_PER_FARAD * cell.standard_load_ff * 1e-15
    step = SHORT.max_step(slew)
    for rising in (True, False):
        pin_points, complement_points = levels.edge(rising, cross, ramp)
        lines += [
            f"alter @{pin}[pwl] = [ {pwl(pin_points)} ]",
            f"alter @{complement}[pwl] = [ {pwl(complement_points)} ]",
            f"tran {step:g} {stop:.6g} 0 {step:g}",
            f"meas tran charge_pin integ i({pin}) from=0 to={stop - END_MARGIN:.6g}",
            f"meas tran charge_complement integ i({complement}) from=0 to={stop - END_MARGIN:.6g}",
            f"echo \"edge {cell.pin} {'rise' if rising else 'fall'}\"",
            "print charge_pin charge_complement",
            f"echo \"{CLOSE}\"",
            "destroy all",
        ]

    # bias pins, small signal with the bias cell holding the operating point
    lines += [hold(pin, levels.low), hold(complement, corner.vdd)]
    for name in cell.bias:
        probe = f"vprobe_{name.lower()}"
        lines += [
            f"alter @{probe}[acmag] = 1",
            f"ac lin 1 {CAP_PROBE_HZ:g} {CAP_PROBE_HZ:g}",
            f"let cap_bias = abs(imag(i({probe})))/(2*pi*{CAP_PROBE_HZ:g})",
            f"echo \"bias {name}\"",
            "print cap_bias",
            f"echo \"{CLOSE}\"",
            "destroy all",
            f"alter @{probe}[acmag] = 0",
        ]
    lines += [f"echo \"{END}\"", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def static_states(cell, levels):
    return ((f"{cell.pin}=0 {cell.complement}=1", levels.low, levels.vdd),
            (f"{cell.pin}=1 {cell.complement}=0", levels.vdd, levels.low))


# ngspice output

VALUE = re.compile(r"^\s*(?:[a-z0-9]+\.)?([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")
MARKER = re.compile(r"^(point|levels|state|edge|bias|nodeset)\s+(.+?)\s*$")


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def parse_output(text, cell, corner, family):
    """The 'NAME = VALUE' lines after each marker line, as records."""
    if not text.strip():
        raise CharacteriseError(f"{where(cell, corner)}: {family}: ngspice wrote nothing")
    records = []
    current = None
    ended = False
    for line in text.splitlines():
        marker = MARKER.match(line)
        if marker:
            current = {"kind": marker.group(1), "label": marker.group(2), "values": {}}
            records.append(current)
            continue
        if line.strip() == CLOSE:
            current = None
            continue
        if line.strip() == END:
            ended = True
            continue
        match = VALUE.match(line)
        if match and current is not None:
            value = number(match.group(2))
            if value is None:
                raise CharacteriseError(
                    f"{where(cell, corner)}: {family}: cannot read '{line.strip()}' "
                    f"after {current['kind']} {current['label']}")
            current["values"][match.group(1)] = value
    if not ended:
        raise CharacteriseError(f"{where(cell, corner)}: {family}: the ngspice output ends early")
    return records


def require(records, kind, labels, names, cell, corner, family):
    found = {}
    for record in records:
        if record["kind"] == kind:
            if record["label"] in found:
                raise CharacteriseError(f"{where(cell, corner)}: {family}: {kind} {record['label']} appears twice")
            found[record["label"]] = record["values"]
    result = {}
    for label in labels:
        if label not in found:
            raise CharacteriseError(f"{where(cell, corner)}: {family}: no result for {kind} {label}")
        missing = [name for name in names if name not in found[label]]
        if missing:
            raise CharacteriseError(
                f"{where(cell, corner)}: {family}: {kind} {label}: measurement failed: {', '.join(missing)}")
        result[label] = found[label]
    return result


# runs

@dataclass
class Run:
    family: str
    deck: str
    folder: Path
    cell: str
    corner: str
    netlist: Path | None = None
    bias: Path | None = None


def run_deck(run, seconds=DECK_SECONDS):
    label = f"{where(run.cell, run.corner)}: {run.family}"
    spiceinit = kit_spiceinit(run.cell, run.corner)
    if run.folder.exists():
        shutil.rmtree(run.folder)
    run.folder.mkdir(parents=True)
    shutil.copy(spiceinit, run.folder / ".spiceinit")
    bias = Path(run.bias) if run.bias is not None else extracted_netlist(BIAS_CELL, run.corner, ROOT)
    if not bias.is_file():
        raise CharacteriseError(f"{label}: no netlist of {BIAS_CELL} at {shown(bias)}")
    if run.netlist is not None:
        shutil.copy(run.netlist, run.folder / f"{run.cell}.spice")
    shutil.copy(bias, run.folder / f"{BIAS_CELL}.spice")
    (run.folder / "deck.sp").write_text(run.deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK=KIT)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run.folder, env=environment,
                              capture_output=True, text=True, timeout=seconds)
    except FileNotFoundError:
        raise CharacteriseError(f"{label}: ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"{label}: ngspice ran past {seconds} s")
    (run.folder / "ngspice.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CharacteriseError(f"{label}: ngspice exited with {done.returncode}; see {run.folder / 'ngspice.log'}")
    return done.stdout


def cores():
    return len(os.sched_getaffinity(0))


def run_all(runs, workers):
    """The runs in one queue on every worker, started in the order given; their outputs in that order.

    The first failure cancels the runs not yet started and is raised.
    """
    pool = ThreadPoolExecutor(max_workers=workers)
    try:
        futures = [pool.submit(run_deck, run) for run in runs]
        return [future.result() for future in futures]
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


# reduction

@dataclass(frozen=True)
class Edge:
    """One input edge: the settled levels of its start and final states and each point's record."""
    start: dict
    final: dict
    points: dict


def bias_point(text, corner):
    records = parse_output(text, BIAS_CELL, corner.name, "operating point")
    values = require(records, "nodeset", [corner.name], [name.lower() for name in BIAS_PINS],
                     BIAS_CELL, corner.name, "operating point")[corner.name]
    nodeset = {}
    for name in BIAS_PINS:
        value = values[name.lower()]
        if not 0 < value < corner.vdd:
            raise CharacteriseError(f"{where(BIAS_CELL, corner.name)}: operating point: {name} is "
                                    f"{value:g} V, outside the rails")
        nodeset[name] = value
    return nodeset


def bias_input(text, corner):
    """The reference input's capacitance in fF, from the same operating point."""
    records = parse_output(text, BIAS_CELL, corner.name, "operating point")
    value = require(records, "bias", ["IREF"], ["iref"], BIAS_CELL, corner.name, "operating point")["IREF"]["iref"]
    if not value > 0:
        raise CharacteriseError(f"{where(BIAS_CELL, corner.name)}: operating point: IREF reads {value:g} fF")
    return {"IREF": value}


def read_levels(records, nodes, cell, corner, family):
    """The records that settled_levels prints, as start and final values."""
    return {state: require(records, "levels", [state], level_names(nodes, state), cell, corner, family)[state]
            for state in ("start", "final")}


def read_edge(text, cell, corner, family, names, labels, rising):
    """The levels are checked ahead of the points, since a stuck output also fails its measurements."""
    records = parse_output(text, cell.name, corner.name, family)
    settled = read_levels(records, output_nodes(cell), cell.name, corner.name, family)
    for output in cell.outputs:
        check_levels(Edge(settled["start"], settled["final"], {}), output, output.inverting != rising,
                     Levels(corner.vdd), cell.name, corner.name)
    points = require(records, "point", labels, names, cell.name, corner.name, family)
    return Edge(settled["start"], settled["final"], points)


def check_levels(edge, output, out_rising, levels, cell, corner):
    """The output must start and end at its logic levels, or its thresholds mean nothing."""
    node = output.name.lower()
    start, final = edge.start[f"start_{node}"], edge.final[f"final_{node}"]
    low, high = (start, final) if out_rising else (final, start)
    name = "rise" if out_rising else "fall"
    if low > levels.zero:
        raise CharacteriseError(
            f"{where(cell, corner)}: {output.name} {name}: settled low level {low:.4f} V "
            f"is above VDD - {LEAST_SWING:.2f} V")
    if high < levels.one:
        raise CharacteriseError(
            f"{where(cell, corner)}: {output.name} {name}: settled high level {high:.4f} V "
            f"is below VDD - {HIGH_MARGIN:.2f} V")


def check_slew(values, output, out_rising, cell, corner, words):
    slew = values[f"slew_{output.name.lower()}"]
    if slew <= 0:
        edge = "rise" if out_rising else "fall"
        raise CharacteriseError(
            f"{where(cell, corner)}: {output.name} {edge} at {words}: slew {slew:g} s is not positive")


def internal_energy(values, edge, nodes, vdd, times, load, rising_load):
    """Supply energy of one edge beyond leakage and the rising outputs' C VDD^2, in J.

    Leakage is the settled supply current of the start state until the crossing and of the
    final state after it. The window ends before a slow output has settled, so the charge that
    the supply has still to give, each load times its output's distance from the settled level,
    is added. The load term is what STA adds back as switching energy, so the two together are
    the edge's energy from the supply.
    """
    supply = -values["charge_vdd"] * vdd
    static = -vdd * (edge.start["current_start"] * times.cross
                     + edge.final["current_final"] * (times.last - times.cross))
    tail = vdd * load * sum(edge.final[f"final_{node}"] - values[f"end_{node}"] for node in nodes)
    return supply - static + tail - rising_load * vdd * vdd


def slowest(tables):
    """Entry by entry, the largest value over the side states."""
    if not tables:
        raise ValueError("no side state")
    return [[max(table[i][j] for table in tables) for j in range(len(tables[0][i]))]
            for i in range(len(tables[0]))]


def largest(values):
    if not values:
        raise ValueError("no value")
    return max(values)


def tables(cell, corner, by_edge, window=SHORT):
    """Timing tables of each output and energy tables of the first, indexed [slew][load].

    by_edge maps True (the pin rises) and False to one Edge for each side state, whose levels
    read_edge has checked. Both outputs switch on every edge, so the edge's energy is booked
    once, on the first output.
    """
    levels = Levels(corner.vdd)
    nodes = output_nodes(cell)
    result = {output.name: {} for output in cell.outputs}
    for rising, side_states in by_edge.items():
        rising_outputs = sum(1 for output in cell.outputs if output.inverting != rising)
        for index, output in enumerate(cell.outputs):
            node = output.name.lower()
            out_rising = output.inverting != rising
            delays, slews, energies = [], [], []
            for edge in side_states:
                delay, slew, energy = [], [], []
                for s in cell.slews_ps:
                    delay.append([])
                    slew.append([])
                    energy.append([])
                    for c in cell.loads_ff:
                        values = edge.points[point_label(s, c)]
                        check_slew(values, output, out_rising, cell.name, corner.name, point_words(s, c))
                        delay[-1].append(values[f"delay_{node}"] * 1e12)
                        slew[-1].append(values[f"slew_{node}"] * 1e12)
                        times = point_times(levels, s, c, window)
                        energy[-1].append(internal_energy(values, edge, nodes, corner.vdd, times, c * 1e-15,
                                                          rising_outputs * c * 1e-15) * 1e15)
                delays.append(delay)
                slews.append(slew)
                energies.append(energy)
            arcs = {"delay": slowest(delays), "slew": slowest(slews)}
            if index == 0:
                arcs["energy"] = slowest(energies)
            result[output.name]["rise" if out_rising else "fall"] = arcs
    return result


def statics(cell, corner, records):
    """Leakage of each state in nW and input capacitances in fF."""
    levels = Levels(corner.vdd)
    states = [state for state, _, _ in static_states(cell, levels)]
    found = require(records, "state", states, ["current"], cell.name, corner.name, "static")
    leakage = {}
    for state in states:
        current = found[state]["current"]
        if current >= 0:
            raise CharacteriseError(
                f"{where(cell.name, corner.name)}: static: i(vdd) is {current:g} A in state {state}; "
                "VDD delivers no current")
        leakage[state] = -current * corner.vdd * 1e9

    edges = require(records, "edge", [f"{cell.pin} rise", f"{cell.pin} fall"],
                    ["charge_pin", "charge_complement"], cell.name, corner.name, "static")
    capacitance = {}
    for name, key in ((cell.pin, "charge_pin"), (cell.complement, "charge_complement")):
        by_pin_edge = {}
        for edge in ("rise", "fall"):
            charge = abs(edges[f"{cell.pin} {edge}"][key])
            if charge <= 0:
                raise CharacteriseError(
                    f"{where(cell.name, corner.name)}: static: no charge into {name} on {cell.pin} {edge}")
            by_pin_edge[edge] = charge / levels.swing * 1e15
        # the complement falls while the pin rises
        if name == cell.complement:
            by_pin_edge = {"rise": by_pin_edge["fall"], "fall": by_pin_edge["rise"]}
        capacitance[name] = by_pin_edge

    bias = require(records, "bias", list(cell.bias), ["cap_bias"], cell.name, corner.name, "static")
    for name in cell.bias:
        value = bias[name]["cap_bias"] * 1e15
        if value <= 0:
            raise CharacteriseError(f"{where(cell.name, corner.name)}: static: no capacitance on {name}")
        capacitance[name] = {"rise": value, "fall": value}
    return leakage, capacitance


# whole library

@dataclass(frozen=True)
class Job:
    cell: Cell
    corner: Corner
    netlist: Path
    label: str


def characterise_cells(jobs, workers=None, runs_root=None, window=SHORT, static=True, bias=None):
    """Results of every job from one queue of runs on every worker.

    One operating point of the bias a corner goes first, since its VBN and VBP seed every deck
    of that corner. The timing decks, the longest runs, are queued ahead of the static ones.
    """
    folder = Path(runs_root or ROOT / "build" / "characterise")
    workers = workers or cores()
    for job in jobs:
        if not Path(job.netlist).is_file():
            raise CharacteriseError(f"{where(job.cell.name, job.corner.name)}: no netlist at {job.netlist}")
        check_ports(job.cell, job.netlist, job.corner.name)

    # bias operating points
    corners = list(dict.fromkeys(job.corner for job in jobs))
    bias_runs = [Run("operating point", bias_deck(corner), folder / corner.name / "bias", BIAS_CELL,
                     corner.name, bias=bias) for corner in corners]
    bias_texts = dict(zip(corners, run_all(bias_runs, workers)))
    nodesets = {corner.name: bias_point(text, corner) for corner, text in bias_texts.items()}
    bias_label = Path(bias).name if bias is not None else f"build/extracted/{BIAS_CELL}.spice"
    bias_results = [{"kind": "bias", "name": BIAS_CELL, "corner": corner, "inputs": ("IREF",),
                     "outputs": BIAS_PINS, "capacitance": bias_input(text, corner), "netlist": bias_label}
                    for corner, text in bias_texts.items()]

    # every deck
    timing, fixed, names = [], [], {}
    for job in jobs:
        cell, corner = job.cell, job.corner
        place = folder / corner.name / cell.name
        for rising in timed_edges(cell):
            edge = "rise" if rising else "fall"
            deck, names[cell.name, corner.name, rising] = timing_deck(cell, corner, rising, nodesets[corner.name],
                                                                      window)
            timing.append(Run(f"{cell.pin} {edge}", deck, place / edge, cell.name, corner.name, job.netlist, bias))
        if static:
            fixed.append(Run("static", static_deck(cell, corner, nodesets[corner.name]), place / "static",
                             cell.name, corner.name, job.netlist, bias))
    runs = timing + fixed
    outputs = {(run.cell, run.corner, run.family): text for run, text in zip(runs, run_all(runs, workers))}

    # reduction
    results = []
    for job in jobs:
        cell, corner = job.cell, job.corner
        labels = [point_label(s, c) for s in cell.slews_ps for c in cell.loads_ff]
        by_edge = {}
        for rising in timed_edges(cell):
            family = f"{cell.pin} {'rise' if rising else 'fall'}"
            by_edge[rising] = [read_edge(outputs[cell.name, corner.name, family], cell, corner, family,
                                         names[cell.name, corner.name, rising], labels, rising)]
        result = {"cell": cell, "corner": corner, "tables": tables(cell, corner, by_edge, window),
                  "netlist": job.label}
        if static:
            records = parse_output(outputs[cell.name, corner.name, "static"], cell.name, corner.name, "static")
            leakage, capacitance = statics(cell, corner, records)
            result.update(leakage=leakage, cell_leakage=largest(list(leakage.values())), capacitance=capacitance)
        results.append(result)
    return results + bias_results


def characterise(cell_name, corner_name, netlist, kit=KIT, workers=None, runs_root=None, netlist_label=None,
                 window=SHORT, bias=None):
    if cell_name not in CELLS:
        raise CharacteriseError(f"{where(cell_name, corner_name)}: not a cell of {LIBRARY}")
    if corner_name not in CORNERS:
        raise CharacteriseError(f"{where(cell_name, corner_name)}: no such corner, only {', '.join(CORNERS)}")
    check_kit(kit, cell_name, corner_name)
    netlist = Path(netlist)
    job = Job(CELLS[cell_name], CORNERS[corner_name], netlist, netlist_label or netlist.name)
    return characterise_cells([job], workers, runs_root, window, bias=bias)[0]


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vireo.characterise")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", required=True, nargs="+")
    parser.add_argument("--out", required=True, help="the Liberty to write; {corner} stands for each corner's name")
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--workers", type=int, default=cores())
    parser.add_argument("--netlist", help="characterise this netlist instead of the extracted one (one cell)")
    parser.add_argument("--bias", type=Path, help=f"netlist of {BIAS_CELL}; default: the extracted one")
    parser.add_argument("--reference", action="store_true",
                        help="the settled reference: a 1 ps step and a 6 ns window at every point")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "characterise",
                        help="the folder of the run folders")
    args = parser.parse_args(argv)

    try:
        if args.netlist and len(args.cells) != 1:
            raise CharacteriseError("--netlist takes exactly one cell")
        if len(args.corner) > 1 and "{corner}" not in args.out:
            raise CharacteriseError("--out needs {corner} in it for several corners")
        jobs = []
        for corner_name in args.corner:
            for name in args.cells:
                check_kit(args.kit, name, corner_name)
                if name not in CELLS:
                    raise CharacteriseError(f"{where(name, corner_name)}: not a cell of {LIBRARY}")
                if corner_name not in CORNERS:
                    raise CharacteriseError(f"{where(name, corner_name)}: no such corner, only {', '.join(CORNERS)}")
                if args.netlist:
                    netlist, label = Path(args.netlist), args.netlist
                else:
                    netlist = extracted_netlist(name, corner_name)
                    label = f"build/extracted/{name}.spice"
                jobs.append(Job(CELLS[name], CORNERS[corner_name], netlist, label))
        areas = {name: area(name) for name in [*args.cells, BIAS_CELL]}

        start, cpu = time.monotonic(), children_cpu()
        results = characterise_cells(jobs, args.workers, args.runs, REFERENCE if args.reference else SHORT,
                                     bias=args.bias)
        print(f"{len(args.cells)} cell(s) at {', '.join(args.corner)}: {time.monotonic() - start:.1f} s, "
              f"ngspice CPU {children_cpu() - cpu:.1f} s on {args.workers} worker(s)")

        written = []
        for corner_name in args.corner:
            at_corner = [dict(result, area=areas[result.get("name") or result["cell"].name]) for result in results
                         if result["corner"].name == corner_name]
            out = Path(args.out.format(corner=corner_name))
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(liberty.library(at_corner, LIBRARY))
            written.append(out)
    except (CharacteriseError, liberty.LibertyError) as error:
        print(f"vireo.characterise: {error}", file=sys.stderr)
        return 1
    for out in written:
        print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
