import dataclasses
import math
import re
import shutil
from pathlib import Path

import pytest

from vireo import accuracy
from vireo import characterise as ch
from vireo.thresholds import DELAY_SHARE, SLEW_LOWER, SLEW_UPPER

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
CELL = "vireo_mcml_buf_1"
BUFFER = ch.CELLS[CELL]
TT = ch.CORNERS["tt"]
SCHEMATIC = ROOT / "cells" / f"{CELL}.spice"
BIAS_SCHEMATIC = ROOT / "cells" / f"{ch.BIAS_CELL}.spice"


def one_point(slew_ps=10.0, load_ff=4.0):
    return dataclasses.replace(BUFFER, slews_ps=(slew_ps,), loads_ff=(load_ff,))


def case(name):
    return (CASES / name).read_text()


def point_values(**changes):
    values = {"delay_x": 5.6e-11, "slew_x": 6.7e-11, "end_x": 1.194, "delay_x_n": 6.3e-11, "slew_x_n": 1.46e-10,
              "end_x_n": 0.846, "charge_vdd": -1.6e-14}
    values.update(changes)
    return values


def settled(rising=True, current_start=-1.941e-05, current_final=-1.941e-05, **changes):
    """Operating points of an edge of the pin: X follows A and X_N goes the other way."""
    high, low = 1.194, 0.846
    start = {"start_x": low if rising else high, "start_x_n": high if rising else low,
             "current_start": current_start}
    final = {"final_x": high if rising else low, "final_x_n": low if rising else high,
             "current_final": current_final}
    for name, value in changes.items():
        (start if name.startswith("start") else final)[name] = value
    return start, final


def edge(points=None, rising=True, **changes):
    start, final = settled(rising, **changes)
    return ch.Edge(start, final, points if points is not None else {ch.point_label(10.0, 4.0): point_values()})


# kit, corner and netlist

def test_nokit_fails_naming_cell_and_corner():
    with pytest.raises(ch.CharacteriseError, match="vireo_mcml_buf_1 at tt: kit 'nokit' is not supported"):
        ch.check_kit("nokit", CELL, "tt")


def test_nokit_on_the_command_line(tmp_path, capsys):
    status = ch.main(["--corner", "ss", "--kit", "nokit", "--out", str(tmp_path / "x.lib"), CELL])
    assert status == 1
    assert "vireo_mcml_buf_1 at ss: kit 'nokit'" in capsys.readouterr().err
    assert not (tmp_path / "x.lib").exists()


def test_missing_extracted_netlist(tmp_path):
    with pytest.raises(ch.CharacteriseError,
                       match="vireo_mcml_buf_1 at ff: no extracted netlist at build/extracted/vireo_mcml_buf_1.spice"):
        ch.extracted_netlist(CELL, "ff", root=tmp_path)


def test_extracted_netlist_found(tmp_path):
    path = tmp_path / "build" / "extracted" / f"{CELL}.spice"
    path.parent.mkdir(parents=True)
    shutil.copy(SCHEMATIC, path)
    assert ch.extracted_netlist(CELL, "tt", root=tmp_path) == path


def test_unknown_corner_fails():
    with pytest.raises(ch.CharacteriseError, match="vireo_mcml_buf_1 at sf: no such corner"):
        ch.characterise(CELL, "sf", SCHEMATIC)


def test_unknown_cell_fails():
    with pytest.raises(ch.CharacteriseError, match="vireo_mcml_xor2_1 at tt: not a cell of vireo_mcml"):
        ch.characterise("vireo_mcml_xor2_1", "tt", SCHEMATIC)


# area

def test_area_from_lef():
    assert ch.lef_area(CASES / "lef_buf_size.lef", CELL) == pytest.approx(2.4 * 7.56)


def test_lef_without_size_fails():
    with pytest.raises(ch.CharacteriseError, match="vireo_mcml_buf_1: MACRO vireo_mcml_buf_1 .* has no SIZE"):
        ch.lef_area(CASES / "lef_buf_no_size.lef", CELL)


def test_lef_of_another_cell_fails():
    with pytest.raises(ch.CharacteriseError, match="has no MACRO vireo_mcml_xor2_1"):
        ch.lef_area(CASES / "lef_buf_size.lef", "vireo_mcml_xor2_1")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="vireo_mcml_buf_1: no LEF at build/lef/vireo_mcml_buf_1.lef"):
        ch.area(CELL, root=tmp_path)


def test_committed_lef_does_not_stand_in_for_the_built_one(tmp_path):
    (tmp_path / "lef").mkdir()
    shutil.copy(CASES / "lef_buf_size.lef", tmp_path / "lef" / f"{CELL}.lef")
    with pytest.raises(ch.CharacteriseError, match="no LEF at build/lef/vireo_mcml_buf_1.lef"):
        ch.area(CELL, root=tmp_path)


def test_area_from_the_built_lef(tmp_path):
    (tmp_path / "build" / "lef").mkdir(parents=True)
    shutil.copy(CASES / "lef_buf_size.lef", tmp_path / "build" / "lef" / f"{CELL}.lef")
    assert ch.area(CELL, root=tmp_path) == pytest.approx(18.144)


# thresholds and the input edge

@pytest.mark.parametrize("corner, low", [("tt", 0.8), ("ss", 0.72), ("ff", 0.88)])
def test_inputs_swing_over_a_third_of_vdd(corner, low):
    levels = ch.Levels(ch.CORNERS[corner].vdd)
    assert levels.low == pytest.approx(low)
    assert levels.input_delay == pytest.approx(low + DELAY_SHARE * (levels.vdd - low))
    assert levels.vdd - levels.zero == pytest.approx(0.30)
    assert levels.vdd - levels.one == pytest.approx(0.03)


def crossing(points, level):
    (_, _), (t0, v0), (t1, v1) = points
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


@pytest.mark.parametrize("rising", [True, False])
def test_pin_and_complement_cross_the_delay_share_together(rising):
    levels = ch.Levels(1.2)
    cross, ramp = 300e-12, 200e-12
    pin, complement = levels.edge(rising, cross, ramp)
    assert crossing(pin, levels.input_delay) == pytest.approx(cross)
    assert crossing(complement, levels.input_delay) == pytest.approx(cross)
    assert pin[-1][1] == pytest.approx(1.2 if rising else 0.8)
    assert complement[-1][1] == pytest.approx(0.8 if rising else 1.2)
    assert pin[2][0] - pin[1][0] == pytest.approx(ramp)


def test_input_slew_spans_the_slew_points_of_the_swing():
    levels = ch.Levels(1.2)
    ramp = 30e-12 / levels.span
    pin, _ = levels.edge(True, 300e-12, ramp)
    lower, upper = levels.input_level(SLEW_LOWER), levels.input_level(SLEW_UPPER)
    assert crossing(pin, upper) - crossing(pin, lower) == pytest.approx(30e-12)
    assert upper - lower == pytest.approx((SLEW_UPPER - SLEW_LOWER) * 0.4)


# decks

NODESET = {"VBN": 0.4989491, "VBP": 0.2568085}


def test_timing_deck_sweeps_the_table_in_one_run():
    deck, names = ch.timing_deck(BUFFER, TT, True, NODESET)
    points = len(BUFFER.slews_ps) * len(BUFFER.loads_ff)
    assert len(re.findall(r"^tran ", deck, re.MULTILINE)) == points
    assert deck.count("\nop\n") == 2
    assert "reset" not in deck and "alterparam" not in deck
    assert ".nodeset v(VBN)=0.498949 v(VBP)=0.256808" in deck
    assert ".option seed=1" in deck and "set num_threads=1" in deck
    assert ".lib cornerMOSlv.lib mos_tt" in deck and ".lib cornerRES.lib res_typ" in deck
    assert ".include vireo_mcml_rbias.spice" in deck
    assert "IIREF VDDB IREF 20u" in deck and "XBIAS IREF VBN VBP VDDB VSS vireo_mcml_rbias" in deck
    assert "VDDB VDDB 0 1.2" in deck
    assert "alter cx = 9e-15" in deck and "alter cx_n = 9e-15" in deck
    trigger = f"trig v(a) val={ch.Levels(1.2).input_delay:.6g} rise=1"
    assert f"meas tran delay_x {trigger} targ v(x) val=$middle_x rise=1" in deck
    assert f"meas tran delay_x_n {trigger} targ v(x_n) val=$middle_x_n fall=1" in deck
    assert "meas tran slew_x_n trig v(x_n) val=$upper_x_n fall=1 targ v(x_n) val=$lower_x_n fall=1" in deck
    assert names == ["delay_x", "slew_x", "end_x", "delay_x_n", "slew_x_n", "end_x_n", "charge_vdd"]


def test_thresholds_come_from_each_output_s_own_settled_levels():
    deck, _ = ch.timing_deck(one_point(), TT, True)
    control = deck[deck.index(".control"):]
    # the final state is solved first, so the transient starts from the start state
    assert control.index("alter @va[pwl] = [ 0 1.2 1 1.2 ]") < control.index("alter @va[pwl] = [ 0 0.8 1 0.8 ]")
    for state in ("start", "final"):
        assert f"let {state}_x = v(x)" in deck and f"let {state}_x_n = v(x_n)" in deck
        assert f"let current_{state} = i(vdd)" in deck and f"set {state}_x_n = $&{state}_x_n" in deck
    assert f"let middle_x = $start_x + {DELAY_SHARE:g}*($final_x - $start_x)" in deck
    assert f"let middle_x_n = $final_x_n + {DELAY_SHARE:g}*($start_x_n - $final_x_n)" in deck
    assert f"let lower_x_n = $final_x_n + {SLEW_LOWER:g}*($start_x_n - $final_x_n)" in deck
    assert f"let upper_x = $start_x + {SLEW_UPPER:g}*($final_x - $start_x)" in deck


def test_point_sources_and_window():
    deck, _ = ch.timing_deck(one_point(180.0, 6.0), ch.CORNERS["ss"], False)
    levels = ch.Levels(1.08)
    times = ch.point_times(levels, 180.0, 6.0, ch.SHORT)
    pin, complement = levels.edge(False, times.cross, times.ramp)
    assert f"alter @va[pwl] = [ {ch.pwl(pin)} ]" in deck
    assert f"alter @va_n[pwl] = [ {ch.pwl(complement)} ]" in deck
    assert times.end == pytest.approx(ch.LEAD + 360e-12 + 0.65 * 360e-12)
    assert times.stop == pytest.approx(times.end + 0.3e-9 + 0.6e-9)
    assert f"tran 7.2e-12 {times.stop:.6g} 0 7.2e-12" in deck
    assert f"meas tran end_x find v(x) at={times.stop - 2e-12:.6g}" in deck
    assert f"meas tran charge_vdd integ i(vdd) from=0 to={times.stop - 2e-12:.6g}" in deck


@pytest.mark.parametrize("slew, step", [(49.9, 2e-12), (50.1, 2.004e-12), (100.0, 4e-12), (199.9, 7.996e-12),
                                         (200.1, 8e-12), (700.0, 8e-12)])
def test_step_follows_the_slew_between_its_bounds(slew, step):
    assert ch.SHORT.max_step(slew) == pytest.approx(step)
    assert ch.REFERENCE.max_step(slew) == 1e-12


def test_reference_window_is_fixed():
    times = ch.point_times(ch.Levels(1.32), 700.0, 9.0, ch.REFERENCE)
    assert (times.step, times.stop) == (1e-12, 6e-9)
    deck, _ = ch.timing_deck(one_point(700.0, 9.0), ch.CORNERS["ff"], False, window=ch.REFERENCE)
    assert "tran 1e-12 6e-09 0 1e-12" in deck


@pytest.mark.parametrize("stop, fails", [(2.361e-9, True), (2.363e-9, False)])
def test_window_must_outlast_the_ramp(stop, fails):
    # A 700 ps slew is a 1.4 ns ramp, whose later rail ends at 50 ps + 1.4 ns + 0.65 x 1.4 ns = 2.36 ns.
    # The last sample is 2 ps before the stop.
    window = ch.Window(1e-12, stop)
    deck = lambda: ch.timing_deck(one_point(700.0, 1.0), TT, True, window=window)
    if fails:
        with pytest.raises(ch.CharacteriseError, match="vireo_mcml_buf_1 at tt: A rise at slew 700 ps, load 1 fF: "
                                                       "the window ends before the input's ramp"):
            deck()
    else:
        deck()


def test_bias_deck_solves_the_bias_cell_alone():
    deck = ch.bias_deck(ch.CORNERS["ff"])
    assert "IIREF VDDB IREF 20u" in deck and "XBIAS IREF VBN VBP VDDB VSS vireo_mcml_rbias" in deck
    assert "VDDB VDDB 0 1.32" in deck and ".include vireo_mcml_rbias.spice" in deck
    assert ".lib cornerRES.lib res_typ" in deck
    assert ".temp -40" in deck and "mos_ff" in deck and "XDUT" not in deck
    assert "echo \"nodeset ff\"" in deck and "let vbp = v(vbp)" in deck


def test_static_deck_holds_each_state_at_its_own_levels():
    deck = ch.static_deck(BUFFER, TT, NODESET)
    for state, a, a_n in (("A=0 A_N=1", 0.8, 1.2), ("A=1 A_N=0", 1.2, 0.8)):
        assert (f"alter @va[pwl] = [ 0 {a:g} 1 {a:g} ]\nalter @va_n[pwl] = [ 0 {a_n:g} 1 {a_n:g} ]\nop\n"
                f"let current = i(vdd)\necho \"state {state}\"\n") in deck


@pytest.mark.parametrize("rising", [True, False])
def test_static_deck_labels_each_edge_of_the_pin(rising):
    deck = ch.static_deck(BUFFER, TT, NODESET)
    label = f"echo \"edge A {'rise' if rising else 'fall'}\""
    block = deck[:deck.index(label)]
    block = block[block.rindex("alter @va[pwl]"):]
    pin = [float(v) for v in re.search(r"alter @va\[pwl\] = \[ (.*) \]", block).group(1).split()[1::2]]
    complement = [float(v) for v in re.search(r"alter @va_n\[pwl\] = \[ (.*) \]", block).group(1).split()[1::2]]
    assert (pin[0], pin[-1]) == ((0.8, 1.2) if rising else (1.2, 0.8))
    assert (complement[0], complement[-1]) == ((1.2, 0.8) if rising else (0.8, 1.2))


def test_static_deck_keeps_the_bias_on_its_own_supply():
    deck = ch.static_deck(BUFFER, ch.CORNERS["ss"], NODESET)
    assert "XDUT A A_N X X_N VBN_CELL VBP_CELL VDD VSS vireo_mcml_buf_1" in deck
    assert "VDDB VDDB 0 1.08" in deck
    assert deck.count("\nop\n") == 2
    assert ".temp 125" in deck and "mos_ss" in deck
    assert ".nodeset v(VBN)=0.498949" in deck


# ngspice output

def parse_case(name):
    return ch.parse_output(case(name), CELL, "tt", "A rise")


def test_good_output_parses():
    records = parse_case("ngspice_rise_point.txt")
    found = ch.require(records, "point", ["1e-11 4e-15"], ch.timing_deck(one_point(), TT, True)[1],
                       CELL, "tt", "A rise")
    assert found["1e-11 4e-15"]["delay_x"] == pytest.approx(8.290536e-11)
    assert found["1e-11 4e-15"]["end_x_n"] == pytest.approx(0.8193131)


def read_case(name, text=None):
    _, names = ch.timing_deck(one_point(), TT, True)
    return ch.read_edge(text if text is not None else case(name), one_point(), TT, "A rise", names,
                        [ch.point_label(10.0, 4.0)], True)


def test_settled_levels_are_read_from_their_records():
    edge = read_case("ngspice_rise_point.txt")
    assert edge.start == {"start_x": pytest.approx(0.7996553), "start_x_n": pytest.approx(1.199515),
                          "current_start": pytest.approx(-2.04522e-05)}
    assert edge.final["final_x"] == pytest.approx(1.199515)
    assert edge.final["final_x_n"] == pytest.approx(0.7996553)


@pytest.mark.parametrize("change, message", [
    (("levels start\n", "operating point\n"), "A rise: no result for levels start"),
    (("final_x_n = 7.996553e-01\n", ""), "A rise: levels final: measurement failed: final_x_n"),
    (("current_start = -2.04522e-05", "current_start = -2.O4522e-05"), "cannot read 'current_start = -2.O4522e-05'"),
    (("final_x = 1.199515e+00", "final_x = inf"), "cannot read 'final_x = inf'"),
])
def test_missing_or_garbled_operating_point_fails(change, message):
    text = case("ngspice_rise_point.txt")
    assert text.count(change[0]) == 1
    with pytest.raises(ch.CharacteriseError, match=message):
        read_case(None, text.replace(*change))


def test_plot_prefixes_are_dropped():
    text = "point 1e-11 4e-15\ntran1.delay_x = 5e-11\nconst.cross = 1e-10\nmeasured\ncharacterised\n"
    records = ch.parse_output(text, CELL, "tt", "A rise")
    assert records[0]["values"] == {"delay_x": 5e-11, "cross": 1e-10}


def test_values_after_a_closed_record_are_not_taken():
    text = "point 1e-11 4e-15\ndelay_x = 5e-11\nmeasured\nstart_x = 0.9\ncharacterised\n"
    records = ch.parse_output(text, CELL, "tt", "A rise")
    assert records[0]["values"] == {"delay_x": 5e-11}


def test_failed_measurement_fails_the_cell():
    records = parse_case("ngspice_failed_meas.txt")
    with pytest.raises(ch.CharacteriseError) as error:
        ch.require(records, "point", ["1e-11 4e-15"], ch.timing_deck(one_point(), TT, True)[1],
                   CELL, "tt", "A rise")
    message = str(error.value)
    assert message == "vireo_mcml_buf_1 at tt: A rise: point 1e-11 4e-15: measurement failed: slew_x_n"


def test_missing_point_fails():
    records = parse_case("ngspice_rise_point.txt")
    with pytest.raises(ch.CharacteriseError, match="vireo_mcml_buf_1 at tt: A rise: no result for point 3e-11 4e-15"):
        ch.require(records, "point", ["1e-11 4e-15", "3e-11 4e-15"], ["delay_x"], CELL, "tt", "A rise")


def test_repeated_point_fails():
    text = case("ngspice_rise_point.txt")
    records = ch.parse_output(text.replace("measured\n", "measured\npoint 1e-11 4e-15\nmeasured\n"), CELL, "tt", "A rise")
    with pytest.raises(ch.CharacteriseError, match="appears twice"):
        ch.require(records, "point", ["1e-11 4e-15"], ["delay_x"], CELL, "tt", "A rise")


@pytest.mark.parametrize("name, message", [
    ("ngspice_empty.txt", "vireo_mcml_buf_1 at tt: A rise: ngspice wrote nothing"),
    ("ngspice_truncated.txt", "vireo_mcml_buf_1 at tt: A rise: the ngspice output ends early"),
    ("ngspice_garbled.txt", "vireo_mcml_buf_1 at tt: A rise: cannot read 'delay_x = 8.29O536e-11'"),
    ("ngspice_nan.txt", "vireo_mcml_buf_1 at tt: A rise: cannot read 'slew_x_n = nan'"),
])
def test_bad_output_fails(name, message):
    with pytest.raises(ch.CharacteriseError) as error:
        parse_case(name)
    assert str(error.value).startswith(message)


# limits of each measurement

@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("low, fails", [(0.9001, True), (0.8999, False)])
def test_low_level_limit(low, fails, rising):
    # the settled low level of a rising output is its start, of a falling one its final level
    settled_edge = edge(rising=rising, **{"start_x" if rising else "final_x": low})
    name = "rise" if rising else "fall"
    check = lambda: ch.check_levels(settled_edge, BUFFER.outputs[0], rising, ch.Levels(1.2), CELL, "tt")
    if fails:
        with pytest.raises(ch.CharacteriseError, match=f"vireo_mcml_buf_1 at tt: X {name}: "
                                                       "settled low level 0.9001 V is above VDD - 0.30 V"):
            check()
    else:
        check()


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("high, fails", [(1.1699, True), (1.1701, False)])
def test_high_level_limit(high, fails, rising):
    settled_edge = edge(rising=rising, **{"final_x" if rising else "start_x": high})
    check = lambda: ch.check_levels(settled_edge, BUFFER.outputs[0], rising, ch.Levels(1.2), CELL, "tt")
    if fails:
        with pytest.raises(ch.CharacteriseError, match="settled high level 1.1699 V is below VDD - 0.03 V"):
            check()
    else:
        check()


def test_swapped_edge_fails_the_level_check():
    with pytest.raises(ch.CharacteriseError, match="X rise"):
        ch.check_levels(edge(rising=False), BUFFER.outputs[0], True, ch.Levels(1.2), CELL, "tt")


def test_level_check_reads_the_output_s_own_levels():
    # X_N stuck high while X swings: the check of X_N must fail, that of X pass
    stuck = edge(rising=True, start_x_n=1.199, final_x_n=1.199)
    ch.check_levels(stuck, BUFFER.outputs[0], True, ch.Levels(1.2), CELL, "tt")
    with pytest.raises(ch.CharacteriseError, match="X_N fall: settled low level 1.1990 V"):
        ch.check_levels(stuck, BUFFER.outputs[1], False, ch.Levels(1.2), CELL, "tt")


@pytest.mark.parametrize("slew, fails", [(0.0, True), (1e-15, False)])
def test_slew_limit(slew, fails):
    values = point_values(slew_x=slew)
    check = lambda: ch.check_slew(values, BUFFER.outputs[0], True, CELL, "tt", "slew 10 ps, load 4 fF")
    if fails:
        with pytest.raises(ch.CharacteriseError, match="slew 0 s is not positive"):
            check()
    else:
        check()


def static_records(current=-1.9e-5, charge=-2.76e-16, cap=8e-15):
    records = []
    for label in ("A=0 A_N=1", "A=1 A_N=0"):
        records.append({"kind": "state", "label": label, "values": {"current": current}})
    for label in ("A rise", "A fall"):
        records.append({"kind": "edge", "label": label,
                        "values": {"charge_pin": charge, "charge_complement": -charge}})
    for label in ("VBN", "VBP"):
        records.append({"kind": "bias", "label": label, "values": {"cap_bias": cap}})
    return records


@pytest.mark.parametrize("current, fails", [(0.0, True), (-1e-15, False)])
def test_leakage_limit(current, fails):
    check = lambda: ch.statics(BUFFER, TT, static_records(current=current))
    if fails:
        with pytest.raises(ch.CharacteriseError, match="vireo_mcml_buf_1 at tt: static: i\\(vdd\\) is 0 A in state A=0 A_N=1"):
            check()
    else:
        leakage, _ = check()
        assert leakage["A=0 A_N=1"] == pytest.approx(1.2e-6)


@pytest.mark.parametrize("charge, fails", [(0.0, True), (1e-21, False)])
def test_pin_charge_limit(charge, fails):
    check = lambda: ch.statics(BUFFER, TT, static_records(charge=charge))
    if fails:
        with pytest.raises(ch.CharacteriseError, match="no charge into A on A rise"):
            check()
    else:
        _, capacitance = check()
        assert capacitance["A"]["rise"] == pytest.approx(1e-21 / 0.4 * 1e15)


@pytest.mark.parametrize("cap, fails", [(0.0, True), (1e-20, False)])
def test_bias_capacitance_limit(cap, fails):
    check = lambda: ch.statics(BUFFER, TT, static_records(cap=cap))
    if fails:
        with pytest.raises(ch.CharacteriseError, match="no capacitance on VBN"):
            check()
    else:
        check()


def test_capacitance_is_charge_over_the_input_swing():
    _, capacitance = ch.statics(BUFFER, TT, static_records(charge=-3.68e-16))
    assert capacitance["A"] == {"rise": pytest.approx(0.92), "fall": pytest.approx(0.92)}
    assert capacitance["VBP"]["rise"] == pytest.approx(8.0)


def unequal_records(order):
    """Static records in which each state, and each pin on each edge, carries its own value.

    The charges are (into A, into A_N) in C; the source of the rising pin delivers its charge.
    """
    small, large = (3.6e-16, 4.0e-16), (4.4e-16, 4.8e-16)
    rise, fall = (large, small) if order == 0 else (small, large)
    currents = (-19e-6, -21e-6) if order == 0 else (-21e-6, -19e-6)
    records = static_records()
    for record, current in zip(records[:2], currents):
        record["values"]["current"] = current
    records[2]["values"] = {"charge_pin": -rise[0], "charge_complement": rise[1]}
    records[3]["values"] = {"charge_pin": fall[0], "charge_complement": -fall[1]}
    return records, rise, fall, currents


@pytest.mark.parametrize("order", [0, 1])
def test_each_state_and_edge_keeps_its_own_value(order):
    records, rise, fall, currents = unequal_records(order)
    assert [record["label"] for record in records[:4]] == ["A=0 A_N=1", "A=1 A_N=0", "A rise", "A fall"]
    leakage, capacitance = ch.statics(BUFFER, TT, records)
    assert leakage == {"A=0 A_N=1": pytest.approx(-currents[0] * 1.2e9),
                       "A=1 A_N=0": pytest.approx(-currents[1] * 1.2e9)}
    assert capacitance["A"] == {"rise": pytest.approx(rise[0] / 0.4e-15), "fall": pytest.approx(fall[0] / 0.4e-15)}
    # A_N rises while A falls
    assert capacitance["A_N"] == {"rise": pytest.approx(fall[1] / 0.4e-15),
                                  "fall": pytest.approx(rise[1] / 0.4e-15)}


@pytest.mark.parametrize("order", [0, 1])
def test_static_records_read_in_any_order(order):
    records, *_ = unequal_records(order)
    assert ch.statics(BUFFER, TT, records[::-1]) == ch.statics(BUFFER, TT, records)


# worst and largest

@pytest.mark.parametrize("order", [0, 1])
def test_slowest_side_state_in_either_order(order):
    fast = [[10.0, 50.0], [30.0, 40.0]]
    slow = [[20.0, 45.0], [35.0, 41.0]]
    states = [fast, slow] if order == 0 else [slow, fast]
    assert ch.slowest(states) == [[20.0, 50.0], [35.0, 41.0]]


@pytest.mark.parametrize("values", [[23290.0, 23310.0], [23310.0, 23290.0]])
def test_largest_leakage_in_either_order(values):
    assert ch.largest(values) == 23310.0


def test_no_side_state_fails():
    with pytest.raises(ValueError):
        ch.slowest([])


# energy

def times(cross, last):
    return ch.Times(ramp=0.0, cross=cross, end=cross, step=1e-12, stop=last + ch.END_MARGIN)


def test_internal_energy_by_hand():
    # 1 uA more than the static 19.41 uA for 100 ps, on 1.2 V, less the rising load's 3 fF x 1.2^2
    settled_edge = edge(current_start=-19.41e-6, current_final=-19.41e-6)
    values = point_values(end_x=1.194, end_x_n=0.846, charge_vdd=-(19.41e-6 * 1e-9 + 1e-6 * 1e-10))
    energy = ch.internal_energy(values, settled_edge, ["x", "x_n"], 1.2, times(1e-10, 1e-9), 3e-15, 3e-15)
    assert energy * 1e15 == pytest.approx(0.12 - 4.32, abs=1e-3)


def test_static_current_of_each_state_is_taken_on_its_side_of_the_crossing():
    # 19 uA until the crossing at 0.5 ns, 21 uA after it, to 2 ns, and nothing else
    settled_edge = edge(current_start=-19e-6, current_final=-21e-6)
    values = point_values(end_x=1.194, end_x_n=0.846, charge_vdd=-(19e-6 * 0.5e-9 + 21e-6 * 1.5e-9))
    energy = ch.internal_energy(values, settled_edge, ["x", "x_n"], 1.2, times(0.5e-9, 2e-9), 4e-15, 0.0)
    assert energy * 1e15 == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("end_x, end_x_n, tail_fj", [
    (1.184, 0.876, 1.2 * 4 * (0.010 - 0.030)),   # X 10 mV short of its level, X_N 30 mV above its own
    (1.164, 0.856, 1.2 * 4 * (0.030 - 0.010)),   # the other way round
])
def test_charge_still_to_come_is_added(end_x, end_x_n, tail_fj):
    # no supply charge beyond the static 20 uA in the window; X rises to 1.194 V and X_N falls to 0.846 V
    settled_edge = edge(current_start=-20e-6, current_final=-20e-6)
    values = point_values(end_x=end_x, end_x_n=end_x_n, charge_vdd=-20e-6 * 1e-9)
    energy = ch.internal_energy(values, settled_edge, ["x", "x_n"], 1.2, times(0.2e-9, 1e-9), 4e-15, 0.0)
    assert energy * 1e15 == pytest.approx(tail_fj, abs=1e-6)


def one_edge(rising, delay_x, delay_x_n, **changes):
    return edge({ch.point_label(10.0, 4.0): point_values(delay_x=delay_x, delay_x_n=delay_x_n)}, rising, **changes)


def test_energy_is_booked_on_the_first_output_only():
    result = ch.tables(one_point(), TT, {True: [one_edge(True, 56e-12, 63e-12)],
                                         False: [one_edge(False, 56e-12, 63e-12)]})
    assert "energy" in result["X"]["rise"] and "energy" in result["X"]["fall"]
    assert "energy" not in result["X_N"]["rise"]
    assert result["X"]["rise"]["delay"] == [[pytest.approx(56.0)]]
    assert result["X_N"]["fall"]["delay"] == [[pytest.approx(63.0)]]


def test_each_edge_lands_under_its_own_table():
    # X rises in 40 ps and falls in 90 ps; X_N falls in 45 ps as A rises and rises in 85 ps as A falls
    result = ch.tables(one_point(), TT, {True: [one_edge(True, 40e-12, 45e-12)],
                                         False: [one_edge(False, 90e-12, 85e-12)]})
    assert result["X"]["rise"]["delay"] == [[pytest.approx(40.0)]]
    assert result["X"]["fall"]["delay"] == [[pytest.approx(90.0)]]
    assert result["X_N"]["fall"]["delay"] == [[pytest.approx(45.0)]]
    assert result["X_N"]["rise"]["delay"] == [[pytest.approx(85.0)]]


@pytest.mark.parametrize("order", [0, 1])
def test_slower_side_state_is_kept_in_either_order(order):
    states = [one_edge(True, 40e-12, 45e-12), one_edge(True, 42e-12, 44e-12)]
    states = states if order == 0 else states[::-1]
    result = ch.tables(one_point(), TT, {True: states, False: [one_edge(False, 90e-12, 85e-12)]})
    assert result["X"]["rise"]["delay"] == [[pytest.approx(42.0)]]
    assert result["X_N"]["fall"]["delay"] == [[pytest.approx(45.0)]]


def test_output_that_stops_short_of_its_level_fails():
    # X rises 0.154 V short of VDD - 0.03 V, with a delay and slew that look sound
    text = case("ngspice_rise_point.txt")
    assert text.count("final_x = 1.199515e+00") == 1
    with pytest.raises(ch.CharacteriseError, match="X rise: settled high level 1.0160 V is below VDD - 0.03 V"):
        read_case(None, text.replace("final_x = 1.199515e+00", "final_x = 1.016000e+00"))


# bias operating point

BIAS_OUTPUT = "nodeset tt\nvbn = 4.989491e-01\nvbp = 2.568085e-01\nmeasured\ncharacterised\n"


def test_bias_point_gives_the_nodeset():
    assert ch.bias_point(BIAS_OUTPUT, TT) == {"VBN": pytest.approx(0.4989491), "VBP": pytest.approx(0.2568085)}


@pytest.mark.parametrize("change, message", [
    (("vbp = 2.568085e-01\n", ""), "operating point: nodeset tt: measurement failed: vbp"),
    (("nodeset tt", "nodeset ss"), "operating point: no result for nodeset tt"),
    (("4.989491e-01", "4.98949le-01"), "operating point: cannot read 'vbn = 4.98949le-01'"),
    (("characterised\n", ""), "operating point: the ngspice output ends early"),
    (("2.568085e-01", "-1.000000e-03"), "operating point: VBP is -0.001 V, outside the rails"),
    (("2.568085e-01", "1.200000e+00"), "operating point: VBP is 1.2 V, outside the rails"),
])
def test_missing_garbled_or_wrong_bias_point_fails(change, message):
    with pytest.raises(ch.CharacteriseError, match=f"vireo_mcml_rbias at tt: {message}"):
        ch.bias_point(BIAS_OUTPUT.replace(*change), TT)


BIAS_INPUT_OUTPUT = BIAS_OUTPUT.replace("characterised\n", "bias IREF\niref = 1.101700e+02\nmeasured\ncharacterised\n")


def test_bias_input_gives_the_reference_capacitance():
    assert ch.bias_input(BIAS_INPUT_OUTPUT, TT) == {"IREF": pytest.approx(110.17)}


@pytest.mark.parametrize("change, message", [
    (("iref = 1.101700e+02\n", ""), "operating point: bias IREF: measurement failed: iref"),
    (("bias IREF", "bias VBN"), "operating point: no result for bias IREF"),
    (("1.101700e+02", "l10.17"), "operating point: cannot read 'iref = l10.17'"),
    (("1.101700e+02", "-1.000000e-01"), "operating point: IREF reads -0.1 fF"),
    (("1.101700e+02", "0.000000e+00"), "operating point: IREF reads 0 fF"),
])
def test_missing_garbled_or_wrong_bias_input_fails(change, message):
    with pytest.raises(ch.CharacteriseError, match=f"vireo_mcml_rbias at tt: {message}"):
        ch.bias_input(BIAS_INPUT_OUTPUT.replace(*change), TT)


def test_bias_deck_reads_the_reference_input_small_signal():
    deck = ch.bias_deck(TT)
    assert "IPROBE 0 IREF dc 0 ac 1" in deck and "IIREF VDDB IREF 20u" in deck
    assert f"ac lin 1 {ch.CAP_PROBE_HZ:g} {ch.CAP_PROBE_HZ:g}" in deck
    assert deck.index("print vbp") < deck.index("ac lin")


# ngspice runs

def run_one(tmp_path, family, deck, netlist=SCHEMATIC, seconds=ch.DECK_SECONDS, bias=BIAS_SCHEMATIC):
    return ch.run_deck(ch.Run(family, deck, tmp_path / family.replace(" ", "_"), CELL, "tt", netlist, bias),
                       seconds=seconds)


def simulate_point(tmp_path, netlist=SCHEMATIC, cell=None, corner=TT, window=ch.SHORT, bias=BIAS_SCHEMATIC):
    job = ch.Job(cell or one_point(), corner, netlist, netlist.name)
    return ch.characterise_cells([job], 2, tmp_path, window, static=False, bias=bias)[0]["tables"]


def test_delay_against_hand_calculation(tmp_path):
    """X delay at tt, 10 ps slew, 4 fF on each output, against an RC estimate.

    The replica sets the load so that I_tail R = VSW, R = 0.40 V / 20 uA = 20 kOhm.
    Node X, from the device sizes and sg13g2_moslv_parm.lib at tt:
      XL2 drain junction, 0.3 um: 0.102 um2 x 0.863 fF/um2 (cjorbot) + 0.98 um x 0.0319 fF/um
        (cjorsti) + 0.3 um x 0.0275 fF/um (cjorgat) = 0.128 fF, at about 0 V
      XM2 drain junction, 0.4 um: 0.136 um2 x 0.976 + 1.08 um x 0.0253 + 0.4 um x 0.030 = 0.172 fF,
        times (1 + 1.0 V / 0.708 V)^-0.5 = 0.644 at 1 V reverse: 0.111 fF
      XL2 gate overlap on VBP: 0.3 um x 17.52 fF/um2 (toxo 1.9704 nm) x 0.02525 um (lov) = 0.133 fF
      XM2 gate overlap to A_N: 0.4 um x 15.41 fF/um2 (toxo 2.2404 nm) x 0.02942 um = 0.181 fF,
        Miller factor (0.35 V + 0.40 V) / 0.35 V = 2.14: 0.388 fF
      so C = 4 fF + 0.760 fF and tau = 20 kOhm x 4.760 fF = 95.2 ps.
    A step from the differential crossing takes X to its delay point, 65 % of its swing, in
    ln(1/0.35) tau = 1.050 tau rising and ln(1/0.65) tau = 0.431 tau falling: 70.5 ps on average.
    The load is far from linear (velocity-saturated at the low level, triode near VDD), so the
    estimate cannot order the two edges; test_each_edge_lands_under_its_own_table and the level
    check keep the edges apart instead.
    """
    tables = simulate_point(tmp_path)
    rise, fall = tables["X"]["rise"]["delay"][0][0], tables["X"]["fall"]["delay"][0][0]
    assert DELAY_SHARE == pytest.approx(0.65)
    hand = 0.5 * (math.log(1 / 0.35) + math.log(1 / 0.65)) * 20e3 * 4.760e-15 * 1e12
    assert hand == pytest.approx(70.5, abs=0.1)
    assert 0.8 < 0.5 * (rise + fall) / hand < 1.25
    assert tables["X_N"]["fall"]["delay"][0][0] == pytest.approx(fall, abs=2.0)


def test_pin_capacitance_against_hand_calculation(tmp_path):
    """Charge into A over its 0.40 V swing at tt, against a hand estimate from XM1's size.

    XM1 is 0.4 um by 0.13 um with Cox = 3.9 x 8.854e-12 / 2.2404 nm = 15.41 fF/um2 and
    lov = 29.42 nm. Its source sits on the tail, about 0.41 V, in both states, so the
    gate goes from below threshold to about 0.3 V of overdrive:
      channel in saturation, 2/3 x 15.41 x 0.4 x 0.13 = 0.534 fF
      source overlap, 0.4 um x 15.41 x 0.02942 = 0.181 fF
      drain overlap with X_N falling 0.35 V as A rises 0.40 V, 0.181 fF x 0.75 / 0.40 = 0.340 fF
    which is 1.055 fF.
    """
    hand = 2 / 3 * 15.41 * 0.4 * 0.13 + 0.4 * 15.41 * 0.02942 * (1 + 0.75 / 0.40)
    assert hand == pytest.approx(1.055, abs=0.002)
    text = run_one(tmp_path, "static", ch.static_deck(BUFFER, TT, NODESET))
    leakage, capacitance = ch.statics(BUFFER, TT, ch.parse_output(text, CELL, "tt", "static"))
    for edge in ("rise", "fall"):
        assert 0.7 < capacitance["A"][edge] / hand < 1.3
        assert capacitance["A_N"][edge] == pytest.approx(capacitance["A"][edge], rel=0.01)
    # the tail, 20 uA from the bias cell's mirror, on 1.2 V
    for value in leakage.values():
        assert value == pytest.approx(24000, rel=0.1)


def test_bias_capacitance_against_hand_calculation(tmp_path):
    """VBN and VBP at tt from the AC probe, against the gates on each.

    VBN drives the tail, two fingers of 0.75 um by 0.5 um in saturation: 2/3 x 15.41 fF/um2
    x 0.75 um2 = 7.70 fF of channel and four overlaps of 0.75 um x 29.42 nm x 15.41 fF/um2,
    1.36 fF, which is 9.06 fF.
    VBP drives the two loads, 0.3 um by 0.13 um in triode, where the whole channel counts:
    2 x 17.52 fF/um2 (toxo 1.9704 nm) x 0.039 um2 = 1.37 fF, and four overlaps of 0.3 um x
    25.25 nm x 17.52 fF/um2, 0.53 fF, which is 1.90 fF.
    """
    hand = {"VBN": 2 / 3 * 15.41 * 0.75 + 4 * 0.75 * 0.02942 * 15.41,
            "VBP": 2 * 17.52 * 0.3 * 0.13 + 4 * 0.3 * 0.02525 * 17.52}
    assert hand["VBN"] == pytest.approx(9.06, abs=0.01)
    assert hand["VBP"] == pytest.approx(1.90, abs=0.01)
    text = run_one(tmp_path, "static", ch.static_deck(BUFFER, TT, NODESET))
    _, capacitance = ch.statics(BUFFER, TT, ch.parse_output(text, CELL, "tt", "static"))
    for name in ("VBN", "VBP"):
        assert 0.7 < capacitance[name]["rise"] / hand[name] < 1.3, name


def test_termination_is_measured_as_the_buffer_s_inputs(tmp_path):
    """The termination runs the static deck alone, and its inputs read as the buffer's pair."""
    term = ch.CELLS["vireo_mcml_term_1"]
    assert ch.timed_edges(term) == () and ch.timed_edges(BUFFER) == (True, False)
    deck = ch.static_deck(term, TT, NODESET)
    assert "XDUT A A_N VBN_CELL VBP_CELL VDD VSS vireo_mcml_term_1" in deck
    assert not re.search(r"^C", deck, re.M)
    buffer_deck = ch.static_deck(BUFFER, TT, NODESET)
    for rising in (True, False):
        label = f"edge A {'rise' if rising else 'fall'}"
        assert re.findall(r"alter @va\[pwl\].*", deck.split(label)[0])[-1] == \
            re.findall(r"alter @va\[pwl\].*", buffer_deck.split(label)[0])[-1]

    job = ch.Job(term, TT, ROOT / "cells" / f"{term.name}.spice", "schematic")
    found = ch.characterise_cells([job], 2, tmp_path / "term", bias=BIAS_SCHEMATIC)[0]
    assert found["tables"] == {}
    assert [path.name for path in (tmp_path / "term" / "tt" / term.name).iterdir()] == ["static"]
    text = run_one(tmp_path, "static", buffer_deck)
    leakage, capacitance = ch.statics(BUFFER, TT, ch.parse_output(text, CELL, "tt", "static"))
    for name in ("A", "A_N", "VBN", "VBP"):
        for edge in ("rise", "fall"):
            assert found["capacitance"][name][edge] == pytest.approx(capacitance[name][edge], rel=0.05), name
    for state, value in leakage.items():
        assert found["leakage"][state] == pytest.approx(value, rel=0.02)


def test_stuck_output_fails_with_cell_and_corner(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="vireo_mcml_buf_1 at tt: X rise: "
                                                   "settled low level 1.2000 V is above VDD - 0.30 V"):
        simulate_point(tmp_path, CASES / "vireo_mcml_buf_1_stuck.spice")


def test_ngspice_crash_fails(tmp_path):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(f".subckt {CELL} A A_N X X_N VBN VBP VDD VSS\nXM1 X A VSS VSS no_such_device w=1u l=1u\n.ends\n")
    deck, _ = ch.timing_deck(one_point(), TT, True)
    with pytest.raises(ch.CharacteriseError, match="vireo_mcml_buf_1 at tt: A rise: ngspice exited with 1"):
        run_one(tmp_path, "A rise", deck, netlist)


def test_time_out_fails(tmp_path):
    deck, _ = ch.timing_deck(BUFFER, TT, True)
    with pytest.raises(ch.CharacteriseError, match="vireo_mcml_buf_1 at tt: A rise: ngspice ran past 0.2 s"):
        run_one(tmp_path, "A rise", deck, seconds=0.2)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    deck, _ = ch.timing_deck(one_point(), TT, True)
    with pytest.raises(ch.CharacteriseError, match="vireo_mcml_buf_1 at tt: A rise: ngspice is not on PATH"):
        run_one(tmp_path, "A rise", deck)


def test_missing_bias_netlist_fails(tmp_path):
    deck, _ = ch.timing_deck(one_point(), TT, True)
    with pytest.raises(ch.CharacteriseError, match="vireo_mcml_buf_1 at tt: A rise: no netlist of vireo_mcml_rbias "
                                                   "at .*absent.spice"):
        run_one(tmp_path, "A rise", deck, bias=tmp_path / "absent.spice")


def test_bias_netlist_goes_in_under_the_cell_s_name(tmp_path):
    text = run_one(tmp_path, "operating point", ch.bias_deck(TT))
    assert (tmp_path / "operating_point" / "vireo_mcml_rbias.spice").read_text() == BIAS_SCHEMATIC.read_text()
    assert set(ch.bias_point(text, TT)) == {"VBN", "VBP"}


def test_extracted_bias_is_the_default(tmp_path, monkeypatch):
    monkeypatch.setattr(ch, "ROOT", tmp_path)
    deck, _ = ch.timing_deck(one_point(), TT, True)
    with pytest.raises(ch.CharacteriseError, match="vireo_mcml_rbias at tt: no extracted netlist at "
                                                   "build/extracted/vireo_mcml_rbias.spice"):
        run_one(tmp_path, "A rise", deck, bias=None)


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ch.CharacteriseError, match="vireo_mcml_buf_1 at tt: PDK_ROOT is not set"):
        ch.kit_spiceinit(CELL, "tt")


def test_energy_of_an_ideal_cell_with_a_known_supply_current(tmp_path):
    # 1 fC on 1.2 V less 4 fF x 1.2^2 of the rising output; the 19 and 21 uA of the states are leakage
    # The ideal pair switches within a few ps, so the step is held at 1 ps for abs(ddt()) to follow it.
    tables = simulate_point(tmp_path, CASES / "ideal_energy_cell.spice", window=ch.Window(step=1e-12))
    for edge in ("rise", "fall"):
        assert tables["X"][edge]["energy"][0][0] == pytest.approx(1.2 - 5.76, abs=0.02)


def test_energy_of_a_real_edge_is_near_minus_c_vdd_squared(tmp_path):
    # the MCML supply current hardly moves, so the edge's energy is about -C VDD^2 of the rising load
    tables = simulate_point(tmp_path)
    for edge in ("rise", "fall"):
        energy = tables["X"][edge]["energy"][0][0]
        assert math.isclose(energy, -4.0 * 1.2 ** 2, rel_tol=0.1)


# corners and ports

def test_corners_come_from_the_locked_limits():
    assert {name: (c.models, c.vdd, c.temp) for name, c in ch.CORNERS.items()} == {
        "tt": ("mos_tt", 1.20, 27), "ss": ("mos_ss", 1.08, 125), "ff": ("mos_ff", 1.32, -40)}


@pytest.mark.parametrize("path, message", [
    (CASES / "absent.toml", "absent.toml is missing"),
    (CASES / "limits_no_vdd.toml", "cannot read the corners"),
    (CASES / "ngspice_garbled.txt", "cannot read the corners"),
])
def test_unreadable_corner_table_fails(path, message):
    with pytest.raises(ch.CharacteriseError, match=message):
        ch.read_corners(path)


def test_several_corners_need_a_corner_in_the_liberty_name(tmp_path, capsys):
    status = ch.main(["--corner", "tt", "ss", "--out", str(tmp_path / "x.lib"), CELL])
    assert status == 1
    assert "--out needs {corner} in it for several corners" in capsys.readouterr().err


def test_netlist_with_other_port_order_fails():
    with pytest.raises(ch.CharacteriseError, match="vireo_mcml_buf_1 at tt: .* has ports A A_N X_N X"):
        ch.check_ports(BUFFER, CASES / "vireo_mcml_buf_1_swapped_ports.spice", "tt")
    ch.check_ports(BUFFER, SCHEMATIC, "tt")


# the built Liberty against the settled reference

# Each entry is simulated again with 1 ps steps to 6 ns, the window of doc/liberty.rst's comparison.
SETTLED = [("ff", "X", "fall", 10.0, 9.0), ("tt", "X", "rise", 700.0, 1.0), ("ss", "X_N", "fall", 180.0, 6.0)]


@pytest.mark.built
@pytest.mark.parametrize("corner, output, edge, slew, load", SETTLED)
def test_built_entry_against_the_settled_reference(corner, output, edge, slew, load, tmp_path):
    built = accuracy.read_tables(ROOT / "build" / "lib" / corner / f"{ch.LIBRARY}.lib")
    settled = simulate_point(tmp_path, ch.extracted_netlist(CELL, corner), one_point(slew, load),
                             ch.CORNERS[corner], ch.REFERENCE, ch.extracted_netlist(ch.BIAS_CELL, corner))[output][edge]
    for kind, key in ((f"cell_{edge}", "delay"), (f"{edge}_transition", "slew")):
        deviation = accuracy.Deviation((CELL, output, "A", kind, slew, load), built[CELL, output, "A", kind, slew, load],
                                       settled[key][0][0])
        assert not deviation.misses(), (f"{deviation.label()}: {deviation.value:g} ps in the Liberty, "
                                        f"{deviation.reference:g} ps settled")
