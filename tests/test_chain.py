import math
import re
import subprocess
from pathlib import Path

import pytest

from vireo import chain
from vireo import characterise as ch
from vireo.thresholds import DELAY_SHARE, SLEW_LOWER, SLEW_UPPER

CASES = Path(__file__).parent / "cases"
REDUCED = CASES / "vireo_mcml_tt_reduced_input_slew.lib"
NGSPICE = chain.Timing(100.0, 100.0)


def case(name):
    return (CASES / name).read_text()


def compared(delay, slew, start="A rise", spice=NGSPICE):
    sta = None if delay is None else chain.Timing(delay, slew)
    return chain.Comparison("tt", start, "X rise", spice, sta)


def simulation(name, rising=True):
    _, names = chain.deck(ch.CORNERS["tt"], rising)
    return chain.read_simulation(case(name), "tt", rising, names)


# limits

@pytest.mark.parametrize("delay, fails", [(109.9, False), (110.1, True), (90.1, False), (89.9, True)])
def test_delay_limit(delay, fails):
    found = chain.misses([compared(delay, 100.0)])
    if fails:
        assert found == [f"tt, A rise to X rise: OpenSTA's delay {delay:.1f} ps is {delay - 100:+.1f} % off "
                         "ngspice's 100.0 ps, more than 10 %"]
    else:
        assert found == []


@pytest.mark.parametrize("slew, fails", [(114.9, False), (115.1, True), (85.1, False), (84.9, True)])
def test_slew_limit(slew, fails):
    found = chain.misses([compared(100.0, slew)])
    if fails:
        assert len(found) == 1 and f"OpenSTA's slew {slew:.1f} ps is {slew - 100:+.1f} % off" in found[0]
    else:
        assert found == []


def test_negative_delay_fails():
    assert chain.misses([compared(-108.3, 100.0)]) == [
        "tt, A rise to X rise: OpenSTA's delay -108.3 ps is not positive"]


def test_twice_too_slow_fails():
    found = chain.misses([compared(200.0, 100.0)])
    assert len(found) == 1 and "+100.0 % off" in found[0]


@pytest.mark.parametrize("order", [0, 1])
def test_worst_in_either_order(order):
    slew_off, delay_off = compared(104.0, 93.0, "A rise"), compared(93.0, 104.0, "A fall")
    comparisons = [slew_off, delay_off] if order == 0 else [delay_off, slew_off]
    assert chain.worst(comparisons, "delay") is delay_off
    assert chain.worst(comparisons, "slew") is slew_off
    missing = compared(None, None, "A_N fall")
    assert chain.worst(comparisons + [missing], "delay") is missing


# OpenSTA reports

def test_report_of_the_reduced_library():
    path = chain.read_report(case("chain_sta_reduced_rise.json"), "tt", "A", "rise")
    assert path.delay == pytest.approx(-108.3)
    assert path.slew == pytest.approx(651.2)
    assert [stage.pin for stage in path.stages] == ["b1/X", "b2/X", "b3/X"]
    assert [stage.delay for stage in path.stages] == pytest.approx([19.21, -20.18, -107.33], abs=0.01)


def test_report_without_a_path_is_a_miss():
    path = chain.read_report(case("chain_sta_no_path.json"), "tt", "A_N", "fall")
    assert path is None
    assert chain.misses([chain.Comparison("tt", "A_N fall", "X rise", NGSPICE, path)]) == [
        "tt, A_N fall to X rise: OpenSTA finds no path"]


@pytest.mark.parametrize("text", [case("chain_sta_garbled.json"), "", '{"checks": [{"startpoint": "A"}]}'])
def test_unreadable_report_fails(text):
    with pytest.raises(chain.ChainError, match="chain of three vireo_mcml_buf_1 at tt: cannot read OpenSTA's report "
                                               "for A rise"):
        chain.read_report(text, "tt", "A", "rise")


# Edited from chain_sta_reduced_rise.json of commit 3d1835d, the A rise report on the reduced
# library. The check on the path's pins refuses the first two as well, under its own message, so the
# test pins the message of the start and end check. The third names A_N as its startpoint over a path
# from A, which only the start and end check refuses.
@pytest.mark.parametrize("name, found", [("chain_sta_wrong_start.json", "from A_N to X"),
                                         ("chain_sta_wrong_end.json", "from A to X_N"),
                                         ("chain_sta_startpoint_only.json", "from A_N to X")])
def test_report_between_other_ports_fails(name, found):
    with pytest.raises(chain.ChainError, match=f"at tt: OpenSTA reports a path {found} for A rise$"):
        chain.read_report(case(name), "tt", "A", "rise")


@pytest.mark.parametrize("name", ["chain_sta_stage_twice.json", "chain_sta_stage_missing.json"])
def test_report_through_a_stage_other_than_once_fails(name):
    with pytest.raises(chain.ChainError, match="at tt: OpenSTA's path for A rise does not run through b2$"):
        chain.read_report(case(name), "tt", "A", "rise")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(chain.ChainError, match="at tt: no Liberty at .*absent.lib"):
        chain.run_sta("tt", tmp_path / "absent.lib", tmp_path / "sta")


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(chain.ChainError, match="at tt: OpenSTA \\(sta\\) is not on PATH"):
        chain.run_sta("tt", REDUCED, tmp_path / "sta")


def test_script_sets_the_chain_conditions():
    script = chain.sta_script(Path("vireo_mcml.lib"))
    assert "set_input_transition 30 [get_ports {A A_N}]" in script
    assert "set_load 2 [get_ports {X X_N}]" in script
    assert "-fall_from [get_ports A_N] -rise_to [get_ports X]" in script


# ngspice side

@pytest.mark.parametrize("rising", [True, False])
def test_input_pair_crosses_the_delay_share_together(rising):
    pin, complement = chain.input_edges(1.2, rising)

    def at(points, share):
        (_, _), (t0, v0), (t1, v1) = points
        level = 0.8 + share * 0.4
        return t0 + (level - v0) / (v1 - v0) * (t1 - t0)

    assert at(pin, DELAY_SHARE) == pytest.approx(at(complement, DELAY_SHARE))
    assert abs(at(pin, SLEW_UPPER) - at(pin, SLEW_LOWER)) == pytest.approx(30e-12)
    assert sorted([pin[-1][1], complement[-1][1]]) == pytest.approx([0.8, 1.2])


def test_deck_follows_the_characteriser():
    deck, _ = chain.deck(ch.CORNERS["ss"], False)
    assert ".lib cornerMOSlv.lib mos_ss" in deck and ".temp 125" in deck
    assert "VDDB VDDB 0 1.08" in deck and "XBIAS IREF VBN VBP VDDB VSS vireo_mcml_rbias" in deck
    assert "IIREF VDDB IREF 20u" in deck and ".lib cornerRES.lib res_typ" in deck
    assert ".option seed=1" in deck and "set num_threads=1" in deck
    pin, complement = chain.input_edges(1.08, False)
    assert f"tran 1e-12 {pin[-1][0] + 2e-9:.6g} 0 1e-12" in deck
    rising, _ = chain.deck(ch.CORNERS["ss"], True)
    pin, complement = chain.input_edges(1.08, True)
    assert complement[-1][0] > pin[-1][0]
    assert f"tran 1e-12 {complement[-1][0] + 2e-9:.6g} 0 1e-12" in rising
    assert "Xb2 n1 n1_n n2 n2_n VBN VBP VDD VSS vireo_mcml_buf_1" in deck
    assert [line for line in deck.splitlines() if line.startswith("C")] == ["CX X 0 2f", "CX_N X_N 0 2f"]


@pytest.mark.parametrize("rising", [True, False])
def test_each_net_crosses_at_its_own_settled_level(rising):
    deck, names = chain.deck(ch.CORNERS["tt"], rising)
    assert deck.count("\nop\n") == 2
    for net in chain.nets():
        node = net.lower()
        edge = "rise" if chain.moves_with_input(net) == rising else "fall"
        low, high = (f"$start_{node}", f"$final_{node}") if edge == "rise" else (f"$final_{node}", f"$start_{node}")
        assert f"let start_{node} = v({node})" in deck and f"let final_{node} = v({node})" in deck
        assert f"let middle_{node} = {low} + {DELAY_SHARE:g}*({high} - {low})" in deck
        assert f"meas tran cross_{node} when v({node})=$middle_{node} {edge}=1" in deck
        assert f"cross_{node}" in names and f"slew_{node}" in names


# Node voltages of the two input states, each net at levels of its own and unlike the input's, so a
# threshold or edge taken from another net shows.
A_HIGH = {"a": 1.2, "a_n": 0.8, "n1": 1.15, "n1_n": 0.88, "n2": 1.17, "n2_n": 0.84, "x": 1.19, "x_n": 0.86}
A_LOW = {"a": 0.8, "a_n": 1.2, "n1": 0.83, "n1_n": 1.16, "n2": 0.86, "n2_n": 1.18, "x": 0.82, "x_n": 1.14}


def measures(deck):
    """Each measure of the deck as (node, level, edge) points, read as ngspice reads the control lines."""
    held, vectors, variables, found = {}, {}, {}, {}
    voltages = None

    def value(expression):
        number = re.sub(r"\$(\w+)", lambda match: repr(variables[match.group(1)]), expression)
        assert re.fullmatch(r"[-+*/(). 0-9e]+", number), expression
        return eval(number)

    for line in deck.split(".control\n")[1].splitlines():
        if match := re.fullmatch(r"alter @(\w+)\[pwl\] = \[ 0 (\S+) 1 (\S+) \]", line):
            held[match.group(1)] = float(match.group(2))
        elif line == "op":
            voltages = {(1.2, 0.8): A_HIGH, (0.8, 1.2): A_LOW}[held["va"], held["va_n"]]
        elif match := re.fullmatch(r"let (\w+) = v\((\w+)\)", line):
            vectors[match.group(1)] = voltages[match.group(2)]
        elif match := re.fullmatch(r"let (current_\w+) = i\(vdd\)", line):
            vectors[match.group(1)] = math.nan
        elif match := re.fullmatch(r"let (\w+) = (.+)", line):
            vectors[match.group(1)] = value(match.group(2))
        elif match := re.fullmatch(r"set (\w+) = \$&(\w+)", line):
            variables[match.group(1)] = vectors[match.group(2)]
        elif match := re.fullmatch(r"meas tran (\w+) when v\((\w+)\)=(\S+) (rise|fall)=1", line):
            found[match.group(1)] = [(match.group(2), value(match.group(3)), match.group(4))]
        elif match := re.fullmatch(r"meas tran (\w+) trig v\((\w+)\) val=(\S+) (rise|fall)=1 "
                                   r"targ v\((\w+)\) val=(\S+) (rise|fall)=1", line):
            found[match.group(1)] = [(match.group(2), value(match.group(3)), match.group(4)),
                                     (match.group(5), value(match.group(6)), match.group(7))]
        else:
            assert not re.match(r"(let|meas) ", line) and not re.match(r"set \w+ = ", line), line
    return found


@pytest.mark.parametrize("rising", [True, False])
def test_each_net_measured_on_its_own_levels_and_edge(rising):
    deck, names = chain.deck(ch.CORNERS["tt"], rising)
    found = measures(deck)
    start, final = (A_LOW, A_HIGH) if rising else (A_HIGH, A_LOW)
    assert sorted(found) == sorted(names)
    for net in chain.nets():
        node = net.lower()
        low, high = sorted([start[node], final[node]])
        edge = "rise" if final[node] > start[node] else "fall"
        first, second = (SLEW_LOWER, SLEW_UPPER) if edge == "rise" else (SLEW_UPPER, SLEW_LOWER)
        at = [low + share * (high - low) for share in (DELAY_SHARE, first, second)]
        assert found[f"cross_{node}"] == [(node, pytest.approx(at[0]), edge)], net
        assert found[f"slew_{node}"] == [(node, pytest.approx(at[1]), edge), (node, pytest.approx(at[2]), edge)], net


def test_simulation_along_each_rail():
    rise = simulation("chain_ngspice_rise.txt")
    path = chain.along(rise, "A", ["b1/X", "b2/X", "b3/X"])
    assert path.delay == pytest.approx(114.30, abs=0.01)
    assert path.slew == pytest.approx(56.05, abs=0.01)
    assert math.fsum(stage.delay for stage in path.stages) == pytest.approx(path.delay)
    across = chain.along(rise, "A_N", ["b1/X_N", "b2/X_N", "b3/X"])
    assert across.delay == pytest.approx(path.delay)
    assert across.stages[0].slew == pytest.approx(96.47, abs=0.01)


def test_failed_measurement_fails():
    with pytest.raises(ch.CharacteriseError, match="vireo_mcml_buf_1 at tt: chain A rise: edge A rise: "
                                                   "measurement failed: cross_x"):
        simulation("chain_ngspice_failed_meas.txt")


def test_stuck_chain_fails():
    with pytest.raises(chain.ChainError, match="at tt: A rise: n1 moves \\+0.000 V, less than the least"):
        simulation("chain_ngspice_stuck.txt")


# Edited from chain_ngspice_rise.txt, as each file's first line says.
@pytest.mark.parametrize("name, moves", [
    ("chain_ngspice_swing_0v29.txt", "n1 moves \\+0.290 V"),
    ("chain_ngspice_swing_0v29_complement.txt", "n2_n moves -0.290 V"),
    ("chain_ngspice_wrong_way.txt", "n1 moves -0.400 V"),
    ("chain_ngspice_wrong_way_complement.txt", "n1_n moves \\+0.400 V"),
])
def test_rail_short_of_the_least_swing_fails(name, moves):
    with pytest.raises(chain.ChainError, match=f"at tt: A rise: {moves}, less than the least guaranteed swing "
                                               "of 0.30 V$"):
        simulation(name)


def test_rails_just_past_the_least_swing_pass():
    passed = simulation("chain_ngspice_swing_0v31.txt")
    assert passed.crossings["n1"] == pytest.approx(144.7035)
    assert passed.crossings["n2_n"] == pytest.approx(171.7644)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(chain.ChainError, match="at tt: no netlist at .*absent.spice"):
        chain.run_spice(ch.CORNERS["tt"], tmp_path / "absent.spice", tmp_path)


def test_unknown_corner_on_the_command_line(capsys):
    assert chain.main(["--corner", "sf"]) == 1
    assert "at sf: no such corner, only tt, ss, ff" in capsys.readouterr().err


# comparison

# Each edge's simulation with figures of its own, and A_N crossing apart from A, so a path read
# from the other edge or from the other rail shows.
RISE = chain.Simulation(
    {"A": 110.0, "A_N": 112.0, "n1": 144.7, "n1_n": 134.8, "n2": 172.8, "n2_n": 171.8, "X": 224.3, "X_N": 215.2},
    {"A": 30.0, "A_N": 30.0, "n1": 38.0, "n1_n": 96.5, "n2": 41.8, "n2_n": 103.1, "X": 56.0, "X_N": 127.3})
FALL = chain.Simulation(
    {"A": 110.0, "A_N": 108.0, "n1": 161.0, "n1_n": 150.0, "n2": 212.0, "n2_n": 201.0, "X": 270.0, "X_N": 255.0},
    {"A": 30.0, "A_N": 30.0, "n1": 91.0, "n1_n": 40.0, "n2": 99.0, "n2_n": 44.0, "X": 150.0, "X_N": 60.0})

# stage pins of each path, the A_N paths leaving b1 on X_N
PATH_PINS = {
    ("A", "rise"): ("b1/X", "b2/X", "b3/X"),
    ("A", "fall"): ("b1/X", "b2/X", "b3/X"),
    ("A_N", "fall"): ("b1/X_N", "b2/X", "b3/X"),
    ("A_N", "rise"): ("b1/X_N", "b2/X", "b3/X"),
}


@pytest.mark.parametrize("start, end, delay, slew, first", [
    ("A rise", "X rise", 114.3, 56.0, 34.7),
    ("A fall", "X fall", 160.0, 150.0, 51.0),
    ("A_N fall", "X rise", 112.3, 56.0, 22.8),
    ("A_N rise", "X fall", 162.0, 150.0, 42.0),
])
def test_each_path_read_from_the_simulation_of_its_own_edge(start, end, delay, slew, first):
    sta = {key: chain.Timing(100.0, 100.0, tuple(chain.Stage(stage, pin, 30.0, 50.0)
                                                  for stage, pin in zip(chain.STAGES, pins)))
           for key, pins in PATH_PINS.items()}
    comparisons = chain.compare("tt", {True: RISE, False: FALL}, sta)
    [found] = [comparison for comparison in comparisons if comparison.start == start]
    assert found.end == end
    assert found.spice.delay == pytest.approx(delay)
    assert found.spice.slew == pytest.approx(slew)
    assert found.spice.stages[0].delay == pytest.approx(first)


# whole path, on the built views

@pytest.fixture(scope="module")
def simulations(tmp_path_factory):
    folder = tmp_path_factory.mktemp("chain")
    netlist = ch.extracted_netlist(chain.CELL, "tt")
    return {corner: chain.run_spice(ch.CORNERS[corner], netlist, folder / corner) for corner in ("tt", "ss", "ff")}


# Listed misses, each with its row in signoff/pending. At ss every path delay misses by a little more
# than 10 %. At ff the rising path's last slew misses by far more, since OpenSTA takes it from the
# A_N arc, whose input is the slow falling rail.
LISTED = {
    **{("ss", start, "delay"): "plan:chain:ss_delay" for start in ("A rise", "A fall", "A_N fall", "A_N rise")},
    **{("ff", start, "slew"): "plan:chain:ff_slew" for start in ("A rise", "A_N fall")},
}


@pytest.mark.built
@pytest.mark.parametrize("figure", ["delay", "slew"])
@pytest.mark.parametrize("start", ["A rise", "A fall", "A_N fall", "A_N rise"])
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_built_library_times_the_chain(corner, start, figure, simulations, tmp_path, request):
    if (corner, start, figure) in LISTED:
        row = LISTED[corner, start, figure]
        request.applymarker(pytest.mark.xfail(strict=True, reason=f"listed in signoff/pending as {row}"))
    comparisons = chain.check(corner, folder=tmp_path, simulations=simulations[corner])
    found = [miss for miss in chain.misses([c for c in comparisons if c.start == start])
             if f"OpenSTA's {figure}" in miss or "no path" in miss]
    assert found == [], "\n" + chain.table(comparisons)


@pytest.mark.built
def test_reduced_input_slews_are_rejected(simulations, tmp_path):
    found = chain.misses(chain.check("tt", REDUCED, folder=tmp_path, simulations=simulations["tt"]))
    assert "tt, A rise to X rise: OpenSTA's delay -108.3 ps is not positive" in found
    assert any(miss.startswith("tt, A fall to X fall: OpenSTA's delay 419.0 ps is +") for miss in found)
    assert "tt, A_N fall to X rise: OpenSTA finds no path" in found


@pytest.mark.built
def test_bias_ports_held_constant_leave_check_setup_clean(tmp_path):
    (tmp_path / f"{chain.DESIGN}.v").write_text(chain.verilog())
    liberty = (Path(ch.ROOT) / "build" / "lib" / "tt" / f"{ch.LIBRARY}.lib").resolve()
    (tmp_path / "setup.tcl").write_text("\n".join([
        f"read_liberty {{{liberty}}}",
        f"read_verilog {chain.DESIGN}.v",
        f"link_design {chain.DESIGN}",
        "create_clock -name virtual -period 1000",
        "set_input_delay 0 -clock virtual [get_ports {A A_N}]",
        "set_output_delay 0 -clock virtual [get_ports {X X_N}]",
        "puts \"-- ports\"",
        "check_setup -verbose",
        "set_case_analysis 0 [get_ports {VBN VBP}]",
        "puts \"-- held\"",
        "check_setup -verbose",
        "puts \"-- done\"",
    ]) + "\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "setup.tcl"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    ports, held = done.stdout.split("-- ports\n")[1].split("-- held\n")
    assert ports.split() == ["Warning:", "There", "are", "2", "input", "ports", "missing", "set_input_delay.",
                             "VBN", "VBP"]
    assert held == "-- done\n"
