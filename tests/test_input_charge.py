from dataclasses import dataclass
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from vireo import characterise as ch

ROOT = Path(__file__).resolve().parents[1]
CELL = ch.CELLS["vireo_mcml_buf_1"]
FAMILY = "input charge"
TT = ch.CORNERS["tt"]

# driving edge and window
SLEW = 30e-12
STEP = 1e-12
SETTLE = 4e-9

# settling over the last nanosecond
TAIL = 1e-9
LEVEL_TOLERANCE = 1e-3
CHARGE_TOLERANCE = 1e-3

# Liberty against the driven receiver, as a share of the driven figure
LIMIT = 0.02

# nets of the driver and the receiver
DRIVER = {"A": "A", "A_N": "A_N", "X": "X1", "X_N": "X1_N"}
RECEIVER = {"A": "A2", "A_N": "A2_N", "X": "X2", "X_N": "X2_N"}
PINS = (CELL.pin, CELL.complement)


class InputChargeError(Exception):
    pass


@dataclass(frozen=True)
class Charge:
    """Charge into one receiver input over its own edge, and how far the run was from settled."""
    charge: float
    swing: float
    level_left: float
    charge_left: float

    @property
    def capacitance(self):
        return self.charge / self.swing


def where(corner):
    return f"{CELL.name} at {corner}: {FAMILY}"


def sense(pin):
    return f"vsense_{pin.lower()}"


def instance(name, nets):
    return f"{name} {' '.join(nets.get(port, port) for port in CELL.ports)} {CELL.name}"


def edge_label(rising):
    return f"{CELL.pin} {'rise' if rising else 'fall'}"


def deck(corner):
    """One buffer driving A and A_N of a second, each rail through a zero-volt source."""
    levels = ch.Levels(corner.vdd)
    ramp = SLEW / levels.span
    sources = (f"v{CELL.pin.lower()}", f"v{CELL.complement.lower()}")
    states = {"start": dict(zip(sources, (levels.low, levels.vdd))),
              "final": dict(zip(sources, (levels.vdd, levels.low)))}
    lines = [f"* {where(corner.name)} from a driving buffer: written by tests/test_input_charge.py"]
    lines += ch.header(CELL, corner, FAMILY)[1:] + [
        *(f"V{pin} {pin} 0 PWL(0 {level:.6g} 1 {level:.6g})" for pin, level in zip(PINS, (levels.low, levels.vdd))),
        instance("XDRIVER", DRIVER),
        *(f"{sense(pin).upper()} {DRIVER[output]} {RECEIVER[pin]} 0" for pin, output in zip(PINS, ("X", "X_N"))),
        instance("XRECEIVER", RECEIVER),
        *(f"C{RECEIVER[output]} {RECEIVER[output]} 0 {CELL.standard_load_ff:g}f" for output in ("X", "X_N")),
        ".control",
        "set num_threads=1",
        *ch.settled_levels(states, [RECEIVER[pin].lower() for pin in PINS]),
        "destroy all",
    ]

    # one driving edge each way
    for rising in (True, False):
        pin_points, complement_points = levels.edge(rising, ch.LEAD + ramp, ramp)
        last = max(pin_points[-1][0], complement_points[-1][0]) + SETTLE - ch.END_MARGIN
        lines += [
            f"alter @{sources[0]}[pwl] = [ {ch.pwl(pin_points)} ]",
            f"alter @{sources[1]}[pwl] = [ {ch.pwl(complement_points)} ]",
            f"tran {STEP:g} {last + ch.END_MARGIN:.6g} 0 {STEP:g}",
        ]
        for pin in PINS:
            name, net = pin.lower(), RECEIVER[pin].lower()
            lines += [
                f"meas tran charge_{name} integ i({sense(pin)}) from=0 to={last:.6g}",
                f"meas tran early_{name} integ i({sense(pin)}) from=0 to={last - TAIL:.6g}",
                f"meas tran end_{name} find v({net}) at={last:.6g}",
            ]
        lines += [
            f"echo \"edge {edge_label(rising)}\"",
            *(f"print {kind}_{pin.lower()}" for pin in PINS for kind in ("charge", "early", "end")),
            f"echo \"{ch.CLOSE}\"",
            "destroy all",
        ]
    lines += [f"echo \"{ch.END}\"", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read(text, corner):
    """Charge over its own swing of A and A_N on each edge of A, keyed by the pin and its own edge."""
    records = ch.parse_output(text, CELL.name, corner, FAMILY)
    settled = ch.read_levels(records, [RECEIVER[pin].lower() for pin in PINS], CELL.name, corner, FAMILY)
    edges = ch.require(records, "edge", [edge_label(True), edge_label(False)],
                       [f"{kind}_{pin.lower()}" for pin in PINS for kind in ("charge", "early", "end")],
                       CELL.name, corner, FAMILY)
    least = ch.Levels(ch.CORNERS[corner].vdd).swing / 2

    result = {}
    for rising in (True, False):
        values = edges[edge_label(rising)]
        before, after = ("start", "final") if rising else ("final", "start")
        for pin in PINS:
            name, node = pin.lower(), RECEIVER[pin].lower()
            start, final = settled[before][f"{before}_{node}"], settled[after][f"{after}_{node}"]
            own_rising = rising == (pin == CELL.pin)
            swing = final - start
            if (swing if own_rising else -swing) < least:
                raise InputChargeError(f"{where(corner)}: {pin} moves {swing:+.3f} V on {edge_label(rising)}, "
                                       "less than half of VDD/3")
            charge = values[f"charge_{name}"]
            if charge / swing <= 0:
                raise InputChargeError(f"{where(corner)}: {pin} takes {charge:g} C on {edge_label(rising)}, "
                                       "against its own swing")
            measured = Charge(charge, swing, values[f"end_{name}"] - final, charge - values[f"early_{name}"])
            if (abs(measured.level_left) > LEVEL_TOLERANCE
                    or abs(measured.charge_left) > CHARGE_TOLERANCE * abs(charge)):
                raise InputChargeError(
                    f"{where(corner)}: {pin} has not settled by the end of {edge_label(rising)}: "
                    f"{1e3 * measured.level_left:+.3f} mV from its operating point, "
                    f"{100 * measured.charge_left / charge:+.3f} % of the charge in the last {TAIL * 1e9:g} ns")
            result[pin, "rise" if own_rising else "fall"] = measured
    return result


def simulate(corner, folder):
    netlist = ch.extracted_netlist(CELL.name, corner)
    ch.check_ports(CELL, netlist, corner)
    run = ch.Run(FAMILY, deck(ch.CORNERS[corner]), Path(folder), CELL.name, corner, netlist)
    return read(ch.run_deck(run), corner)


def liberty_capacitance(path, corner):
    """Rise, fall and plain capacitance of A and A_N in fF."""
    if not Path(path).is_file():
        raise InputChargeError(f"{where(corner)}: no Liberty at {ch.shown(path)}")
    library = parse_liberty(Path(path).read_text())
    cells = [cell for cell in library.get_groups("cell") if cell.args[0] == CELL.name]
    if len(cells) != 1:
        raise InputChargeError(f"{where(corner)}: {Path(path).name} has no cell {CELL.name}")
    result = {}
    for pin in PINS:
        groups = [group for group in cells[0].get_groups("pin") if group.args[0] == pin]
        try:
            result[pin] = {name: float(groups[0][name])
                           for name in ("rise_capacitance", "fall_capacitance", "capacitance")}
        except (IndexError, KeyError, TypeError, ValueError) as error:
            raise InputChargeError(f"{where(corner)}: {Path(path).name}: pin {pin} has no capacitance ({error})")
    return result


def misses(measured, liberty, corner):
    """Liberty figures further than LIMIT from the charge a driving buffer delivers."""
    found = []
    for pin in PINS:
        driven = {edge: measured[pin, edge].capacitance * 1e15 for edge in ("rise", "fall")}
        driven["average"] = (driven["rise"] + driven["fall"]) / 2
        for edge, name in (("rise", "rise_capacitance"), ("fall", "fall_capacitance"), ("average", "capacitance")):
            error = liberty[pin][name] / driven[edge] - 1
            if abs(error) > LIMIT:
                found.append(f"{where(corner)}: {pin} {name} {liberty[pin][name]:.4f} fF is {100 * error:+.1f} % "
                             f"off the {driven[edge]:.4f} fF a driving buffer delivers, more than {100 * LIMIT:g} %")
    return found


# the deck and its reading

def test_receiver_takes_its_input_through_its_own_source():
    lines = deck(TT).splitlines()
    assert "VSENSE_A X1 A2 0" in lines and "VSENSE_A_N X1_N A2_N 0" in lines
    assert "XDRIVER A A_N X1 X1_N VBN VBP VDD VSS vireo_mcml_buf_1" in lines
    assert "XRECEIVER A2 A2_N X2 X2_N VBN VBP VDD VSS vireo_mcml_buf_1" in lines
    assert "XBIAS IREF VBN VBP VDDB VSS vireo_mcml_rbias" in lines and "IIREF VDDB IREF 20u" in lines
    assert [line for line in lines if line.startswith("C")] == ["CX2 X2 0 4f", "CX2_N X2_N 0 4f"]
    assert [line.split()[0] for line in lines if "A2" in line.split()] == ["VSENSE_A", "XRECEIVER"]


def test_deck_integrates_the_source_current_over_the_whole_window():
    text = deck(TT)
    levels = ch.Levels(TT.vdd)
    ramp = SLEW / levels.span
    _, complement = levels.edge(True, ch.LEAD + ramp, ramp)
    last = complement[-1][0] + SETTLE - ch.END_MARGIN
    assert f"tran 1e-12 {last + ch.END_MARGIN:.6g} 0 1e-12" in text
    assert f"meas tran charge_a integ i(vsense_a) from=0 to={last:.6g}" in text
    assert f"meas tran end_a find v(a2) at={last:.6g}" in text
    assert "let start_a2 = v(a2)" in text and text.count("\nop\n") == 2


FIGURES = {
    "levels final": {"final_a2": 1.1995, "final_a2_n": 0.7997, "current_final": -4.1e-5},
    "levels start": {"start_a2": 0.7997, "start_a2_n": 1.1995, "current_start": -4.1e-5},
    "edge A rise": {"charge_a": 4.812e-16, "early_a": 4.8119e-16, "end_a": 1.1995,
                    "charge_a_n": -4.810e-16, "early_a_n": -4.8099e-16, "end_a_n": 0.7997},
    "edge A fall": {"charge_a": -4.811e-16, "early_a": -4.8109e-16, "end_a": 0.7997,
                    "charge_a_n": 4.812e-16, "early_a_n": 4.8119e-16, "end_a_n": 1.1995},
}


def output(label=None, name=None, value=None):
    figures = {key: dict(values) for key, values in FIGURES.items()}
    if label is not None:
        if value is None:
            del figures[label][name]
        else:
            figures[label][name] = value
    lines = []
    for record, values in figures.items():
        lines += [record, *(f"{key} = {number}" for key, number in values.items()), ch.CLOSE]
    return "\n".join(lines + [ch.END]) + "\n"


def test_charge_over_own_swing():
    measured = read(output(), "tt")
    assert measured["A", "rise"].capacitance == pytest.approx(4.812e-16 / 0.3998)
    assert measured["A", "fall"].capacitance == pytest.approx(4.811e-16 / 0.3998)
    assert measured["A_N", "fall"].capacitance == pytest.approx(4.810e-16 / 0.3998)
    assert measured["A_N", "rise"].swing == pytest.approx(0.3998)


@pytest.mark.parametrize("label, name", [("edge A rise", "charge_a"), ("edge A fall", "end_a_n"),
                                         ("levels final", "final_a2")])
def test_missing_measurement_fails(label, name):
    with pytest.raises(ch.CharacteriseError, match=f"vireo_mcml_buf_1 at tt: input charge: .*{name}"):
        read(output(label, name), "tt")


def test_garbled_measurement_fails():
    with pytest.raises(ch.CharacteriseError, match="vireo_mcml_buf_1 at tt: input charge: cannot read "
                                                   "'charge_a = nan' after edge A rise"):
        read(output("edge A rise", "charge_a", "nan"), "tt")


def test_unsettled_window_fails():
    with pytest.raises(InputChargeError, match="vireo_mcml_buf_1 at tt: input charge: A has not settled by the end "
                                               "of A rise: \\+5.000 mV"):
        read(output("edge A rise", "end_a", 1.2045), "tt")
    with pytest.raises(InputChargeError, match="A_N has not settled by the end of A fall"):
        read(output("edge A fall", "early_a_n", 4.7e-16), "tt")


def test_stuck_input_fails():
    with pytest.raises(InputChargeError, match="vireo_mcml_buf_1 at tt: input charge: A moves \\+0.010 V on A rise"):
        read(output("levels final", "final_a2", 0.8097), "tt")


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_is_a_miss(factor):
    measured = read(output(), "tt")
    names = ("rise_capacitance", "fall_capacitance", "capacitance")
    assert len(misses(measured, {pin: {name: factor * 1.2034 for name in names} for pin in PINS}, "tt")) == 6
    assert misses(measured, {pin: {name: 1.2034 for name in names} for pin in PINS}, "tt") == []


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(InputChargeError, match="at tt: input charge: no Liberty at .*absent.lib"):
        liberty_capacitance(tmp_path / "absent.lib", "tt")


# on the built views

@pytest.mark.built
@pytest.mark.parametrize("corner", ["tt", "ff"])
def test_driving_buffer_delivers_the_liberty_capacitance(corner, tmp_path):
    measured = simulate(corner, tmp_path)
    liberty = liberty_capacitance(ROOT / "build" / "lib" / corner / f"{ch.LIBRARY}.lib", corner)
    assert misses(measured, liberty, corner) == []
