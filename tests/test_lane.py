import os
import shutil
from pathlib import Path

import pytest

from block import vireo_demo
from vireo import chain
from vireo import characterise as ch
from vireo import lane

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("block") / "vireo_demo.v"
    path.write_text(vireo_demo.build())
    return path


@pytest.fixture(scope="module")
def design(netlist):
    return lane.read_netlist(netlist)


def extracted(folder, buffer="lane_buf_reordered.spice", termination="lane_term.spice"):
    """Port lines of the three cells, under the names the check looks for."""
    for name, cell in ((buffer, "vireo_mcml_buf_1"), (termination, "vireo_mcml_term_1"),
                       ("lane_rbias.spice", "vireo_mcml_rbias")):
        shutil.copy(CASES / name, folder / f"{cell}.spice")
    return folder


@pytest.fixture(scope="module")
def cells(design, tmp_path_factory):
    return lane.netlists(design, extracted(tmp_path_factory.mktemp("extracted")))


def names(design, cells, rising):
    return lane.deck(design, ch.CORNERS["tt"], rising, cells)[1]


def compared(spice, sta):
    return lane.Comparison("tt", "A rise", "lane_3", "X rise", spice, sta)


# bound

# Above 40 ps the 5 % share is the larger bound, below it the 2 ps floor.
@pytest.mark.parametrize("spice, sta, verdict", [
    (100.0, 94.9, "early"), (100.0, 95.1, "within"), (100.0, 105.1, "late"), (100.0, 104.9, "within"),
    (30.0, 27.9, "early"), (30.0, 28.1, "within"), (30.0, 32.1, "late"), (30.0, 31.9, "within"),
])
def test_bound_is_the_larger_of_five_percent_and_two_ps(spice, sta, verdict):
    comparison = compared(spice, sta)
    assert comparison.verdict == verdict
    found = lane.misses([comparison])
    if verdict == "early":
        bound = max(0.05 * spice, 2.0)
        assert found == [f"tt, A rise, lane_3 to X rise: OpenSTA's delay {sta:.1f} ps is {spice - sta:.1f} ps early "
                         f"on ngspice's {spice:.1f} ps, more than the bound of {bound:.1f} ps"]
    else:
        assert found == []


@pytest.mark.parametrize("sta", [0.0, -4.2])
def test_non_positive_delay_fails(sta):
    assert lane.misses([compared(30.0, sta)]) == [
        f"tt, A rise, lane_3 to X rise: OpenSTA's delay {sta:.1f} ps is not positive"]


def test_missing_path_fails():
    assert lane.misses([compared(30.0, None)]) == ["tt, A rise, lane_3 to X rise: OpenSTA finds no path through "
                                                   "lane_buf_4"]


def test_table_prints_late_delays():
    text = lane.table([compared(30.0, 40.0), compared(30.0, None)])
    assert "+10.0 ps  +33.3 %    2.0  late" in text
    assert text.splitlines()[-1].endswith("no path")


# block netlist

def test_netlist_instances(design):
    assert sorted(design.instances) == ["bias", "lane_buf_1", "lane_buf_2", "lane_buf_3", "lane_buf_4", "lane_term"]
    assert design.instances["bias"].pins == {"IREF": "IREF", "VBN": "VBN", "VBP": "VBP"}
    assert design.measured.pins == {"A": "lane_3", "A_N": "lane_3_N", "X": "X", "X_N": "X_N",
                                    "VBN": "VBN", "VBP": "VBP"}
    assert design.nets() == ["A", "A_N", "lane_1", "lane_1_N", "lane_2", "lane_2_N", "lane_3", "lane_3_N", "X", "X_N"]
    assert [design.moves_with_input(net) for net in ("lane_3", "lane_3_N", "X", "X_N")] == [True, False, True, False]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(lane.LaneError, match="vireo_demo: no block netlist at .*absent.v$"):
        lane.read_netlist(tmp_path / "absent.v")


def test_unreadable_netlist_fails(tmp_path):
    with pytest.raises(lane.LaneError, match="vireo_demo: cannot read the block netlist"):
        lane.read_netlist(tmp_path)


def test_garbled_netlist_fails():
    with pytest.raises(lane.LaneError, match="vireo_demo: cannot read 'output X_N vireo_mcml_buf_1 lane_buf_1 "):
        lane.read_netlist(CASES / "vireo_demo_syntax.v")


def test_netlist_of_another_module_fails():
    with pytest.raises(lane.LaneError, match="vireo_demo: vireo_demo_other_module.v has no module vireo_demo$"):
        lane.read_netlist(CASES / "vireo_demo_other_module.v")


@pytest.mark.parametrize("name, instance", [("lane_no_term.v", "lane_term"), ("lane_no_buf_4.v", "lane_buf_4")])
def test_missing_instance_fails(name, instance):
    with pytest.raises(lane.LaneError, match=f"vireo_demo: {name} has no instance {instance}$"):
        lane.read_netlist(CASES / name)


# ngspice side

def test_deck_wires_the_block_by_the_extracted_ports(design, cells):
    deck, _ = lane.deck(design, ch.CORNERS["ss"], False, cells)
    lines = deck.splitlines()
    assert ".lib cornerMOSlv.lib mos_ss" in lines and ".lib cornerRES.lib res_typ" in lines
    assert ".option seed=1 method=gear reltol=1e-4" in lines and ".temp 125" in lines
    assert "VDD VDD 0 1.08" in lines and "IIREF VDD IREF 20u" in lines
    assert not any("VDDB" in line for line in lines)
    assert [line for line in lines if line.startswith("X")] == [
        "Xdrive VDD VSS VBP VBN A_N A drive_N drive vireo_mcml_buf_1",
        "Xbias IREF VBN VBP VDD VSS vireo_mcml_rbias",
        "Xlane_buf_1 VDD VSS VBP VBN lane_1_N lane_1 A_N A vireo_mcml_buf_1",
        "Xlane_buf_2 VDD VSS VBP VBN lane_2_N lane_2 lane_1_N lane_1 vireo_mcml_buf_1",
        "Xlane_buf_3 VDD VSS VBP VBN lane_3_N lane_3 lane_2_N lane_2 vireo_mcml_buf_1",
        "Xlane_buf_4 VDD VSS VBP VBN X_N X lane_3_N lane_3 vireo_mcml_buf_1",
        "Xlane_term X X_N VBN VBP VDD VSS vireo_mcml_term_1",
    ]
    assert not any(line.startswith("C") for line in lines)
    assert "set num_threads=1" in lines


@pytest.mark.parametrize("rising", [True, False])
def test_deck_drives_straight_ramps_and_measures_each_net_on_its_own_edge(design, cells, rising):
    deck, found = lane.deck(design, ch.CORNERS["tt"], rising, cells)
    pin, complement = chain.input_edges(1.2, rising)
    assert f"alter @vdrive[pwl] = [ {ch.pwl(pin)} ]" in deck
    assert f"alter @vdrive_n[pwl] = [ {ch.pwl(complement)} ]" in deck
    later = complement if rising else pin
    assert later[-1][0] == max(pin[-1][0], complement[-1][0]) > min(pin[-1][0], complement[-1][0])
    assert f"tran 1e-12 {later[-1][0] + 2e-9:.6g} 0 1e-12" in deck
    for net in ("lane_3", "lane_3_N", "X", "X_N"):
        node = net.lower()
        edge = "rise" if design.moves_with_input(net) == rising else "fall"
        assert f"meas tran cross_{node} when v({node})=$middle_{node} {edge}=1" in deck
        assert ch.slew_measure(node, edge) in deck
        assert ch.own_thresholds(node, edge)[0] in deck
        assert f"cross_{node}" in found and f"slew_{node}" in found


def test_port_the_block_leaves_open_fails(design, tmp_path):
    cells = lane.netlists(design, extracted(tmp_path, termination="lane_term_extra_port.spice"))
    with pytest.raises(lane.LaneError, match="vireo_demo: lane_term leaves the port B of the extracted "
                                             "vireo_mcml_term_1 unconnected$"):
        lane.deck(design, ch.CORNERS["tt"], True, cells)


def test_missing_extracted_netlist_fails(design, tmp_path):
    extracted(tmp_path).joinpath("vireo_mcml_term_1.spice").unlink()
    with pytest.raises(lane.LaneError, match="vireo_demo: no extracted netlist of vireo_mcml_term_1 at "):
        lane.netlists(design, tmp_path)


# lane_ngspice_rise.txt is the output of lane.deck for A rise at tt on the build's extracted cells,
# recorded through ch.run_deck.
def test_simulation_read_from_the_recorded_run(design, cells):
    simulation = lane.read_simulation(case("lane_ngspice_rise.txt"), design, "tt", True, names(design, cells, True))
    assert simulation.crossings["lane_3"] == pytest.approx(242.0966)
    assert simulation.crossings["X"] == pytest.approx(277.3683)
    assert simulation.crossings["X_N"] == pytest.approx(278.8465)
    assert simulation.slews["A_N"] == pytest.approx(89.75806)


def test_failed_measurement_fails(design, cells):
    with pytest.raises(ch.CharacteriseError, match="vireo_demo at tt: lane A rise: edge A rise: "
                                                   "measurement failed: cross_x$"):
        lane.read_simulation(case("lane_ngspice_failed_meas.txt"), design, "tt", True,
                            names(design, cells, True))


def test_missing_ngspice_fails(design, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(lane.LaneError, match="vireo_demo: ngspice is not on PATH"):
        lane.simulate(design, ["tt"], tmp_path, extracted(tmp_path))


# OpenSTA side

# Each edge with figures of its own, and each rail apart from the other, so a delay read from the
# other edge or the other rail shows.
RISE = chain.Simulation({"A": 144.0, "A_N": 134.0, "lane_3": 242.0, "lane_3_N": 241.0, "X": 277.0, "X_N": 279.0},
                        {"A": 38.0, "A_N": 90.0, "lane_3": 50.0, "lane_3_N": 107.0, "X": 53.0, "X_N": 104.0})
FALL = chain.Simulation({"A": 136.0, "A_N": 146.0, "lane_3": 243.0, "lane_3_N": 240.0, "X": 283.0, "X_N": 271.0},
                        {"A": 92.0, "A_N": 39.0, "lane_3": 110.0, "lane_3_N": 51.0, "X": 106.0, "X_N": 55.0})


def test_script_gives_the_inputs_their_simulated_edges(design):
    script = lane.sta_script(design, Path("vireo_mcml.lib"), "vireo_demo.v", {True: RISE, False: FALL})
    lines = script.splitlines()
    assert "set_input_delay -clock virtual -rise 144.000 [get_ports A]" in lines
    assert "set_input_delay -clock virtual -fall 136.000 [get_ports A]" in lines
    assert "set_input_delay -clock virtual -fall 134.000 [get_ports A_N]" in lines
    assert "set_input_delay -clock virtual -rise 146.000 [get_ports A_N]" in lines
    assert "set_input_transition -rise 38.000 [get_ports A]" in lines
    assert "set_input_transition -fall 39.000 [get_ports A_N]" not in lines
    assert "set_input_transition -rise 39.000 [get_ports A_N]" in lines
    assert "report_checks -unconstrained -through [get_pins lane_buf_4/A_N] -fall_through [get_pins lane_buf_4/X_N] " \
           "-format json > X_N_fall.json" in lines
    assert not any("set_load" in line for line in lines)


# lane_sta_black_box.txt is OpenSTA's output from run_sta at tt on a build whose Liberty has no
# vireo_mcml_term_1. lane_sta_not_found.txt is that output cut after the warning's first sentence.
@pytest.mark.parametrize("name", ["lane_sta_black_box.txt", "lane_sta_not_found.txt"])
def test_black_box_fails(design, name):
    with pytest.raises(lane.LaneError, match="vireo_demo at tt: OpenSTA makes a black box of lane_term, whose cell "
                                             "it does not find$"):
        lane.check_links(design, case(name), "tt")


def test_clean_link_passes(design):
    assert lane.check_links(design, "", "tt") is None


# lane_sta_x_rise.json is the X rise report of the same run. lane_sta_no_pins.json is that report
# with its lane_buf_4/A point taken out, lane_sta_garbled.json is its first 40 lines, and
# lane_sta_no_path.json is written for the test in the form OpenSTA gives a report without a path.
def test_report_gives_the_arrivals_at_lane_buf_4():
    assert lane.read_report(case("lane_sta_x_rise.json"), "tt", "X", "rise") == (
        "lane_buf_4/A", pytest.approx(253.9), pytest.approx(270.6))


def test_garbled_report_fails():
    with pytest.raises(lane.LaneError, match="vireo_demo at tt: cannot read OpenSTA's report for lane_buf_4/X rise"):
        lane.read_report(case("lane_sta_garbled.json"), "tt", "X", "rise")


def test_report_without_the_pins_fails():
    with pytest.raises(lane.LaneError, match="vireo_demo at tt: OpenSTA's path for lane_buf_4/X rise does not run "
                                             "through one input of lane_buf_4 and lane_buf_4/X$"):
        lane.read_report(case("lane_sta_no_pins.json"), "tt", "X", "rise")


def test_report_without_a_path_is_a_miss(design):
    assert lane.read_report(case("lane_sta_no_path.json"), "tt", "X", "rise") is None
    sta = {("X", "rise"): None, ("X_N", "fall"): ("lane_buf_4/A_N", 241.0, 279.0),
           ("X", "fall"): ("lane_buf_4/A", 243.0, 283.0), ("X_N", "rise"): ("lane_buf_4/A_N", 240.0, 271.0)}
    assert lane.misses(lane.compare(design, "tt", {True: RISE, False: FALL}, sta)) == [
        "tt, A rise, lane_3 to X rise: OpenSTA finds no path through lane_buf_4"]


@pytest.mark.parametrize("rising, start, end, delay", [
    (True, "lane_3", "X rise", 35.0), (True, "lane_3_N", "X_N fall", 38.0),
    (False, "lane_3", "X fall", 40.0), (False, "lane_3_N", "X_N rise", 31.0),
])
def test_ngspice_delay_on_the_rail_and_edge_of_the_path(design, rising, start, end, delay):
    sta = {(pin, edge): (f"lane_buf_4/{'A_N' if pin == 'X_N' else 'A'}", 100.0, 130.0)
           for pin in ("X", "X_N") for edge in ("rise", "fall")}
    comparisons = lane.compare(design, "tt", {True: RISE, False: FALL}, sta)
    [found] = [c for c in comparisons if c.edge == lane.edge_label(rising) and c.start == start]
    assert found.end == end
    assert found.spice == pytest.approx(delay)
    assert found.sta == pytest.approx(30.0)


def test_path_through_the_other_rail_fails(design):
    sta = {(pin, edge): ("lane_buf_4/A", 100.0, 130.0) for pin in ("X", "X_N") for edge in ("rise", "fall")}
    with pytest.raises(lane.LaneError, match="OpenSTA's path to lane_buf_4/X_N fall enters through lane_buf_4/A, "
                                             "not lane_buf_4/A_N$"):
        lane.compare(design, "tt", {True: RISE, False: FALL}, sta)


def test_missing_liberty_fails(netlist, tmp_path):
    with pytest.raises(lane.LaneError, match="vireo_demo at tt: no Liberty at .*absent.lib$"):
        lane.check("tt", tmp_path / "absent.lib", netlist, tmp_path)


def test_missing_sta_fails(netlist, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    liberty = tmp_path / "vireo_mcml.lib"
    liberty.write_text("library (vireo_mcml) {}\n")
    with pytest.raises(lane.LaneError, match="vireo_demo at tt: OpenSTA \\(sta\\) is not on PATH$"):
        lane.check("tt", liberty, netlist, tmp_path)


def test_sta_past_its_time_fails(design, netlist, tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "sta").write_text("#!/bin/sh\nexec sleep 30\n")
    (tools / "sta").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    liberty = tmp_path / "vireo_mcml.lib"
    liberty.write_text("library (vireo_mcml) {}\n")
    with pytest.raises(lane.LaneError, match="vireo_demo at tt: OpenSTA ran past 1 s$"):
        lane.run_sta(design, "tt", liberty, netlist, {True: RISE, False: FALL}, tmp_path / "sta", seconds=1)


def test_unknown_corner_on_the_command_line(capsys):
    assert lane.main(["--corner", "sf"]) == 1
    assert "vireo_demo at sf: no such corner, only tt, ss, ff" in capsys.readouterr().err


# whole check, on the built views

@pytest.fixture(scope="module")
def simulations(tmp_path_factory):
    built = lane.read_netlist(lane.default_netlist())
    return lane.simulate(built, ["tt", "ss", "ff"], tmp_path_factory.mktemp("lane"))


# Listed misses, with the row plan:lane:ss_fall in signoff/pending. At ss a falling input rail
# passes its delay point several ps before its complement rises through its own, while the tables
# are taken with both rails crossing together, so OpenSTA reads the falling outputs early.
LISTED = {("ss", "A fall", "lane_3"), ("ss", "A rise", "lane_3_N")}


@pytest.mark.built
@pytest.mark.parametrize("start", ["lane_3", "lane_3_N"])
@pytest.mark.parametrize("edge", ["A rise", "A fall"])
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_built_library_times_lane_buf_4(corner, edge, start, simulations, tmp_path, request):
    if (corner, edge, start) in LISTED:
        request.applymarker(pytest.mark.xfail(strict=True, reason="listed in signoff/pending as plan:lane:ss_fall"))
    comparisons = lane.check(corner, folder=tmp_path, simulations=simulations[corner])
    found = [comparison for comparison in comparisons if (comparison.edge, comparison.start) == (edge, start)]
    assert len(found) == 1
    assert lane.misses(found) == [], "\n" + lane.table(comparisons)
