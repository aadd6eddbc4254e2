import argparse
import math
import os
import re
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

# VBN and VBP come from this stand-in, on a supply of its own (VDDB), until
# vireo_mcml_rbias exists; the cell's supply current then leaves the bias out.
BIAS_STANDIN = "benches/bias_standin.spice"
BIAS_SUBCIRCUIT = "vireo_bias_standin"

# signal levels
LEAST_SWING = 0.30
HIGH_MARGIN = 0.03

# simulation
MAX_STEP = 1e-12
SEED = 1
DECK_SECONDS = 900
LEAD = 50e-12
SETTLE = 1.5e-9
SETTLE_PER_FARAD = 1e5
CAP_PROBE_HZ = 1e7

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


# The standard load is two buffer inputs of about 1.1 fF and 10 um of Metal2, about 4 fF.
CELLS = {cell.name: cell for cell in (
    Cell(
        name="vireo_mcml_buf_1",
        ports=("A", "A_N", "X", "X_N", "VBN", "VBP", "VDD", "VSS"),
        pin="A",
        complement="A_N",
        outputs=(Output("X", "A", False), Output("X_N", "!A", True)),
        bias=("VBN", "VBP"),
        slews_ps=(10.0, 30.0, 50.0, 80.0, 120.0, 180.0, 270.0, 400.0, 550.0, 700.0),
        loads_ff=(1.0, 2.0, 3.0, 4.0, 6.0, 9.0),
        standard_load_ff=4.0,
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
        """PWL points (time, volts) of the pin and its complement for one edge.

        Both cross the delay share at once. The arguments may be numbers or SPICE expressions.
        """
        start, end = (self.low, self.vdd) if rising else (self.vdd, self.low)

        # a rising ramp reaches the delay share after that share of its time, a falling one after the rest
        def ramp_points(first, second):
            lead = DELAY_SHARE if second > first else 1 - DELAY_SHARE
            if isinstance(cross, str):
                return [("0", first), (f"{{{cross}-{lead:.6g}*{ramp}}}", first),
                        (f"{{{cross}+{1 - lead:.6g}*{ramp}}}", second)]
            return [(0.0, first), (cross - lead * ramp, first), (cross + (1 - lead) * ramp, second)]

        return ramp_points(start, end), ramp_points(end, start)


def where(cell, corner):
    return f"{cell} at {corner}"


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


def check_ports(cell, netlist, corner):
    """The decks wire the cell by position, so the netlist's port order must be the cell's."""
    header = re.search(rf"^\.subckt\s+{re.escape(cell.name)}\s+([^\n]*)$", Path(netlist).read_text(),
                       re.IGNORECASE | re.MULTILINE)
    if not header:
        raise CharacteriseError(f"{where(cell.name, corner)}: {Path(netlist).name} has no .subckt {cell.name}")
    ports = tuple(word for word in header.group(1).split() if "=" not in word)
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

def header(cell, corner, family):
    return [
        f"* {cell.name} at {corner.name}, {family}: written by vireo.characterise",
        f".lib cornerMOSlv.lib {corner.models}",
        f".include {cell.name}.spice",
        f".include {Path(BIAS_STANDIN).name}",
        f".option seed={SEED} method=gear reltol=1e-4",
        f".temp {corner.temp:g}",
        f"VDD VDD 0 {corner.vdd:g}",
        "VSS VSS 0 0",
        f"VDDB VDDB 0 {corner.vdd:g}",
        f"XBIAS VBN VBP VDDB VSS {BIAS_SUBCIRCUIT}",
    ]


def pwl(points):
    return " ".join(f"{t if isinstance(t, str) else format(t, '.6g')} {v:.6g}" for t, v in points)


def own_thresholds(node, edge, before, after):
    """Control lines that set a node's delay and slew points from its levels at two times, and its slew."""
    low, high = (f"start_{node}", f"final_{node}") if edge == "rise" else (f"final_{node}", f"start_{node}")
    first, second = (f"lower_{node}", f"upper_{node}") if edge == "rise" else (f"upper_{node}", f"lower_{node}")
    return [
        f"meas tran start_{node} find v({node}) at={before}",
        f"meas tran final_{node} find v({node}) at={after}",
        f"let middle_{node} = {low} + {DELAY_SHARE:g}*({high} - {low})",
        f"let lower_{node} = {low} + {SLEW_LOWER:g}*({high} - {low})",
        f"let upper_{node} = {low} + {SLEW_UPPER:g}*({high} - {low})",
        f"meas tran slew_{node} trig v({node}) val=$&{first} {edge}=1 targ v({node}) val=$&{second} {edge}=1",
    ]


def timing_deck(cell, corner, rising):
    """One edge of the input pair at every table point, equal loads on both outputs."""
    levels = Levels(corner.vdd)
    edge = "rise" if rising else "fall"
    pin_points, complement_points = levels.edge(rising, "cross", "ramp")
    lines = header(cell, corner, f"{cell.pin} {edge}") + [
        f".param slew={cell.slews_ps[0]:g}p load={cell.loads_ff[0]:g}f",
        f".param ramp={{slew/{levels.span:.6g}}} cross={{{LEAD:g}+ramp}}",
        f"V{cell.pin} {cell.pin} 0 PWL({pwl(pin_points)})",
        f"V{cell.complement} {cell.complement} 0 PWL({pwl(complement_points)})",
        *(f"C{output.name} {output.name} 0 {{load}}" for output in cell.outputs),
        f"XDUT {' '.join(cell.ports)} {cell.name}",
        ".control",
        "set num_threads=1",
        f"foreach slew {' '.join(f'{s * 1e-12:g}' for s in cell.slews_ps)}",
        f"  foreach load {' '.join(f'{c * 1e-15:g}' for c in cell.loads_ff)}",
        "    alterparam slew=$slew",
        "    alterparam load=$load",
        "    reset",
        f"    let cross = {LEAD:g} + $slew/{levels.span:.6g}",
        f"    let stop = cross + $slew/{levels.span:.6g} + {SETTLE:g} + {SETTLE_PER_FARAD:g}*$load",
        "    let last = stop - 2e-12",
        f"    tran {MAX_STEP:g} $&stop 0 {MAX_STEP:g}",
    ]
    trigger = f"trig v({cell.pin.lower()}) val={levels.input_delay:.6g} {edge}=1"
    names = ["cross", "last"]
    for output in cell.outputs:
        node = output.name.lower()
        out_edge = "fall" if output.inverting == rising else "rise"

        lines += [f"    {line}" for line in own_thresholds(node, out_edge, "1e-12", "$&last")] + [
            f"    meas tran delay_{node} {trigger} targ v({node}) val=$&middle_{node} {out_edge}=1",
        ]
        names += [f"delay_{node}", f"slew_{node}", f"start_{node}", f"final_{node}"]
    names += ["charge_vdd", "current_start", "current_final"]
    lines += [
        "    meas tran charge_vdd integ i(vdd) from=0 to=$&last",
        "    meas tran current_start find i(vdd) at=1e-12",
        "    meas tran current_final find i(vdd) at=$&last",
        "    echo \"point $slew $load\"",
        *(f"    print {name}" for name in names),
        f"    echo \"{CLOSE}\"",
        "    destroy all",
        "  end",
        "end",
        f"echo \"{END}\"",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", names


def static_deck(cell, corner):
    """Supply current in each state, input charge over swing and the bias pins' capacitance."""
    levels = Levels(corner.vdd)
    ports = [f"{p}_CELL" if p in cell.bias else p for p in cell.ports]
    pin, complement = f"v{cell.pin.lower()}", f"v{cell.complement.lower()}"
    lines = header(cell, corner, "static") + [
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
            f"alter @{pin}[pwl] = [ 0 {pin_level:.6g} 1 {pin_level:.6g} ]",
            f"alter @{complement}[pwl] = [ 0 {complement_level:.6g} 1 {complement_level:.6g} ]",
            "op",
            "let current = i(vdd)",
            f"echo \"state {state}\"",
            "print current",
            f"echo \"{CLOSE}\"",
            "destroy all",
        ]

    # charge over swing at the middle slew
    ramp = cell.slews_ps[len(cell.slews_ps) // 2] * 1e-12 / levels.span
    cross = LEAD + ramp
    stop = cross + ramp + SETTLE + SETTLE_PER_FARAD * cell.standard_load_ff * 1e-15
    for rising in (True, False):
        pin_points, complement_points = levels.edge(rising, cross, ramp)
        lines += [
            f"alter @{pin}[pwl] = [ {pwl(pin_points)} ]",
            f"alter @{complement}[pwl] = [ {pwl(complement_points)} ]",
            f"tran {MAX_STEP:g} {stop:.6g} 0 {MAX_STEP:g}",
            f"meas tran charge_pin integ i({pin}) from=0 to={stop - 2e-12:.6g}",
            f"meas tran charge_complement integ i({complement}) from=0 to={stop - 2e-12:.6g}",
            f"echo \"edge {cell.pin} {'rise' if rising else 'fall'}\"",
            "print charge_pin charge_complement",
            f"echo \"{CLOSE}\"",
            "destroy all",
        ]

    # bias pins, small signal with the stand-in holding the operating point
    lines += [
        f"alter @{pin}[pwl] = [ 0 {levels.low:.6g} 1 {levels.low:.6g} ]",
        f"alter @{complement}[pwl] = [ 0 {corner.vdd:.6g} 1 {corner.vdd:.6g} ]",
    ]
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
MARKER = re.compile(r"^(point|state|edge|bias)\s+(.+?)\s*$")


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


def run_deck(run, netlist, spiceinit, cell, corner, seconds=DECK_SECONDS):
    if run.folder.exists():
        shutil.rmtree(run.folder)
    run.folder.mkdir(parents=True)
    shutil.copy(spiceinit, run.folder / ".spiceinit")
    shutil.copy(netlist, run.folder / f"{cell}.spice")
    shutil.copy(ROOT / BIAS_STANDIN, run.folder / Path(BIAS_STANDIN).name)
    (run.folder / "deck.sp").write_text(run.deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK=KIT)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run.folder, env=environment,
                              capture_output=True, text=True, timeout=seconds)
    except FileNotFoundError:
        raise CharacteriseError(f"{where(cell, corner)}: {run.family}: ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"{where(cell, corner)}: {run.family}: ngspice ran past {seconds} s")
    (run.folder / "ngspice.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CharacteriseError(
            f"{where(cell, corner)}: {run.family}: ngspice exited with {done.returncode}; "
            f"see {run.folder / 'ngspice.log'}")
    return done.stdout


def cores():
    return len(os.sched_getaffinity(0))


def run_all(runs, netlist, spiceinit, cell, corner, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {run.family: pool.submit(run_deck, run, netlist, spiceinit, cell, corner) for run in runs}
        return {family: future.result() for family, future in futures.items()}


# reduction

def check_levels(values, output, out_rising, levels, cell, corner, words):
    """The output must start and end at its logic levels, or its thresholds mean nothing."""
    node = output.name.lower()
    start, final = values[f"start_{node}"], values[f"final_{node}"]
    low, high = (start, final) if out_rising else (final, start)
    edge = "rise" if out_rising else "fall"
    if low > levels.zero:
        raise CharacteriseError(
            f"{where(cell, corner)}: {output.name} {edge} at {words}: low level {low:.4f} V "
            f"is above VDD - {LEAST_SWING:.2f} V")
    if high < levels.one:
        raise CharacteriseError(
            f"{where(cell, corner)}: {output.name} {edge} at {words}: high level {high:.4f} V "
            f"is below VDD - {HIGH_MARGIN:.2f} V")


def check_slew(values, output, out_rising, cell, corner, words):
    slew = values[f"slew_{output.name.lower()}"]
    if slew <= 0:
        edge = "rise" if out_rising else "fall"
        raise CharacteriseError(
            f"{where(cell, corner)}: {output.name} {edge} at {words}: slew {slew:g} s is not positive")


def internal_energy(values, vdd, rising_load):
    """Supply energy of one edge beyond leakage and the rising outputs' C VDD^2, in J.

    Leakage is the supply current of the first state until the crossing and
    of the second after it. The load term is what STA adds back as switching
    energy, so the two together are the edge's energy from the supply.
    """
    supply = -values["charge_vdd"] * vdd
    cross, last = values["cross"], values["last"]
    static = -vdd * (values["current_start"] * cross + values["current_final"] * (last - cross))
    return supply - static - rising_load * vdd * vdd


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


def tables(cell, corner, by_edge):
    """Timing tables of each output and energy tables of the first, indexed [slew][load].

    by_edge maps True (the pin rises) and False to one list of point records
    for each side state. Both outputs switch on every edge, so the edge's
    energy is booked once, on the first output.
    """
    levels = Levels(corner.vdd)
    result = {output.name: {} for output in cell.outputs}
    for rising, side_states in by_edge.items():
        rising_outputs = sum(1 for output in cell.outputs if output.inverting != rising)
        for index, output in enumerate(cell.outputs):
            node = output.name.lower()
            out_rising = output.inverting != rising
            delays, slews, energies = [], [], []
            for records in side_states:
                delay, slew, energy = [], [], []
                for s in cell.slews_ps:
                    delay.append([])
                    slew.append([])
                    energy.append([])
                    for c in cell.loads_ff:
                        values = records[point_label(s, c)]
                        words = point_words(s, c)
                        check_levels(values, output, out_rising, levels, cell.name, corner.name, words)
                        check_slew(values, output, out_rising, cell.name, corner.name, words)
                        delay[-1].append(values[f"delay_{node}"] * 1e12)
                        slew[-1].append(values[f"slew_{node}"] * 1e12)
                        energy[-1].append(
                            internal_energy(values, corner.vdd, rising_outputs * c * 1e-15) * 1e15)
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


# whole cell

def characterise(cell_name, corner_name, netlist, kit=KIT, workers=None, runs_root=None, netlist_label=None):
    if cell_name not in CELLS:
        raise CharacteriseError(f"{where(cell_name, corner_name)}: not a cell of {LIBRARY}")
    if corner_name not in CORNERS:
        raise CharacteriseError(f"{where(cell_name, corner_name)}: no such corner, only {', '.join(CORNERS)}")
    check_kit(kit, cell_name, corner_name)
    cell, corner = CELLS[cell_name], CORNERS[corner_name]
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CharacteriseError(f"{where(cell_name, corner_name)}: no netlist at {netlist}")
    check_ports(cell, netlist, corner_name)
    spiceinit = kit_spiceinit(cell_name, corner_name)
    folder = Path(runs_root or ROOT / "build" / "characterise") / corner.name / cell.name

    runs, names = [], None
    for rising in (True, False):
        deck, names = timing_deck(cell, corner, rising)
        edge = "rise" if rising else "fall"
        runs.append(Run(f"{cell.pin} {edge}", deck, folder / edge))
    runs.append(Run("static", static_deck(cell, corner), folder / "static"))
    outputs = run_all(runs, netlist, spiceinit, cell.name, corner.name, workers or cores())

    labels = [point_label(s, c) for s in cell.slews_ps for c in cell.loads_ff]
    by_edge = {}
    for rising in (True, False):
        family = f"{cell.pin} {'rise' if rising else 'fall'}"
        records = parse_output(outputs[family], cell.name, corner.name, family)
        by_edge[rising] = [require(records, "point", labels, names, cell.name, corner.name, family)]
    leakage, capacitance = statics(cell, corner, parse_output(outputs["static"], cell.name, corner.name, "static"))
    return {
        "cell": cell,
        "corner": corner,
        "tables": tables(cell, corner, by_edge),
        "leakage": leakage,
        "cell_leakage": largest(list(leakage.values())),
        "capacitance": capacitance,
        "netlist": netlist_label or netlist.name,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vireo.characterise")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--workers", type=int, default=cores())
    parser.add_argument("--netlist", help="characterise this netlist instead of the extracted one (one cell)")
    args = parser.parse_args(argv)

    try:
        if args.netlist and len(args.cells) != 1:
            raise CharacteriseError("--netlist takes exactly one cell")
        results = []
        for name in args.cells:
            check_kit(args.kit, name, args.corner)
            if name not in CELLS:
                raise CharacteriseError(f"{where(name, args.corner)}: not a cell of {LIBRARY}")
            if args.netlist:
                netlist, label = Path(args.netlist), args.netlist
            else:
                netlist = extracted_netlist(name, args.corner)
                label = f"build/extracted/{name}.spice"
            cell_area = area(name)
            start = time.monotonic()
            result = characterise(name, args.corner, netlist, kit=args.kit, workers=args.workers,
                                  netlist_label=label)
            result["area"] = cell_area
            results.append(result)
            print(f"{name} at {args.corner}: {time.monotonic() - start:.1f} s")
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(liberty.library(results, LIBRARY))
    except (CharacteriseError, liberty.LibertyError) as error:
        print(f"vireo.characterise: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
