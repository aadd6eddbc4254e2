import dataclasses
import math
import re
import shutil
from pathlib import Path

import pytest

from vireo import characterise as ch

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
CELL = "vireo_mcml_buf_1"
BUFFER = ch.CELLS[CELL]
TT = ch.CORNERS["tt"]
SCHEMATIC = ROOT / "cells" / f"{CELL}.spice"


def one_point(slew_ps=10.0, load_ff=4.0):
    return dataclasses.replace(BUFFER, slews_ps=(slew_ps,), loads_ff=(load_ff,))


def case(name):
    return (CASES / name).read_text()


def point_values(**changes):
    values = {
        "cross": 1.166667e-10, "last": 1.981333e-09,
        "delay_x": 5.6e-11, "slew_x": 6.7e-11, "start_x": 0.846, "final_x": 1.194,
        "delay_x_n": 6.3e-11, "slew_x_n": 1.46e-10, "start_x_n": 1.194, "final_x_n": 0.846,
        "charge_vdd": -3.85e-14, "current_start": -1.941e-05, "current_final": -1.941e-05,
    }
    values.update(changes)
    return values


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
    with pytest.raises(ch.CharacteriseError, match="vireo_mcml_buf_1: no LEF"):
        ch.area(CELL, root=tmp_path)


def test_built_lef_comes_before_committed(tmp_path):
    for folder, source in (("build/lef", "lef_buf_size.lef"), ("lef", "lef_buf_no_size.lef")):
        (tmp_path / folder).mkdir(parents=True)
        shutil.copy(CASES / source, tmp_path / folder / f"{CELL}.lef")
    assert ch.area(CELL, root=tmp_path) == (pytest.approx(18.144), f"build/lef/{CELL}.lef")


# thresholds and the input edge

@pytest.mark.parametrize("corner, delay, low, high", [
    ("tt", 87.5, 80.0, 95.0),
    ("ss", 86.111, 77.778, 94.444),
    ("ff", 88.636, 81.818, 95.455),
])
def test_thresholds_are_fixed_below_vdd(corner, delay, low, high):
    levels = ch.Levels(ch.CORNERS[corner].vdd)
    assert levels.vdd - levels.delay == pytest.approx(0.15)
    assert levels.vdd - levels.slew_low == pytest.approx(0.24)
    assert levels.vdd - levels.slew_high == pytest.approx(0.06)
    assert levels.percent(levels.delay) == pytest.approx(delay, abs=1e-3)
    assert levels.percent(levels.slew_low) == pytest.approx(low, abs=1e-3)
    assert levels.percent(levels.slew_high) == pytest.approx(high, abs=1e-3)


@pytest.mark.parametrize("rising", [True, False])
def test_pin_and_complement_cross_the_delay_share_together(rising):
    levels = ch.Levels(1.2)
    cross, ramp = 300e-12, 200e-12
    pin, complement = levels.edge(rising, cross, ramp)
    threshold = levels.input_delay
    assert threshold == pytest.approx(levels.delay)

    def crossing(points):
        (_, _), (t0, v0), (t1, v1) = points
        return t0 + (threshold - v0) / (v1 - v0) * (t1 - t0)

    assert crossing(pin) == pytest.approx(cross)
    assert crossing(complement) == pytest.approx(cross)
    assert pin[-1][1] == pytest.approx(1.2 if rising else 0.9)
    assert complement[-1][1] == pytest.approx(0.9 if rising else 1.2)
    assert pin[2][0] - pin[1][0] == pytest.approx(ramp)


def test_ramp_spans_the_slew_points_of_the_input_swing():
    levels = ch.Levels(1.2)
    assert 10e-12 / levels.span == pytest.approx(66.667e-12, rel=1e-4)


# decks

def test_timing_deck_sweeps_the_table_in_one_run():
    deck, names = ch.timing_deck(BUFFER, TT, True)
    assert len(re.findall(r"^\s*tran ", deck, re.MULTILINE)) == 1
    assert "foreach slew 1e-11 3e-11 7e-11 1.5e-10 3e-10" in deck
    assert "foreach load 1e-15 2e-15 4e-15 6e-15 9e-15" in deck
    assert "alterparam slew=$slew" in deck and "reset" in deck
    assert "tran 1e-12 $&stop 0 1e-12" in deck
    assert ".option seed=1" in deck and "set num_threads=1" in deck
    assert ".lib cornerMOSlv.lib mos_tt" in deck
    assert "XBIAS VBN VBP VDDB VSS vireo_bias_standin" in deck
    assert "VDDB VDDB 0 1.2" in deck
    assert "meas tran delay_x trig v(a) val=1.05 rise=1 targ v(x) val=1.05 rise=1" in deck
    assert "meas tran delay_x_n trig v(a) val=1.05 rise=1 targ v(x_n) val=1.05 fall=1" in deck
    assert "delay_x" in names and "charge_vdd" in names


def test_static_deck_keeps_the_bias_on_its_own_supply():
    deck = ch.static_deck(BUFFER, ch.CORNERS["ss"])
    assert "XDUT A A_N X X_N VBN_CELL VBP_CELL VDD VSS vireo_mcml_buf_1" in deck
    assert "VDDB VDDB 0 1.08" in deck
    assert deck.count("\nop\n") == 2
    assert ".temp 125" in deck and "mos_ss" in deck


# ngspice output

def parse_case(name):
    return ch.parse_output(case(name), CELL, "tt", "A rise")


def test_good_output_parses():
    records = parse_case("ngspice_rise_point.txt")
    found = ch.require(records, "point", ["1e-11 4e-15"], ch.timing_deck(one_point(), TT, True)[1],
                       CELL, "tt", "A rise")
    assert found["1e-11 4e-15"]["delay_x"] == pytest.approx(5.802918e-11)
    assert found["1e-11 4e-15"]["current_final"] == pytest.approx(-1.86439e-05)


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
    assert message.startswith("vireo_mcml_buf_1 at tt: A rise: point 1e-11 4e-15: measurement failed")
    assert "delay_x, slew_x, delay_x_n, slew_x_n" in message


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
    ("ngspice_garbled.txt", "vireo_mcml_buf_1 at tt: A rise: cannot read 'delay_x = 5.8O2918e-11'"),
    ("ngspice_nan.txt", "vireo_mcml_buf_1 at tt: A rise: cannot read 'slew_x_n = nan'"),
])
def test_bad_output_fails(name, message):
    with pytest.raises(ch.CharacteriseError) as error:
        parse_case(name)
    assert str(error.value).startswith(message)


# limits of each measurement

@pytest.mark.parametrize("low, fails", [(0.9001, True), (0.8999, False)])
def test_low_level_limit(low, fails):
    values = point_values(start_x=low)
    output = BUFFER.outputs[0]
    check = lambda: ch.check_levels(values, output, True, ch.Levels(1.2), CELL, "tt", "slew 10 ps, load 4 fF")
    if fails:
        with pytest.raises(ch.CharacteriseError, match="vireo_mcml_buf_1 at tt: X rise at slew 10 ps, load 4 fF: "
                                                       "low level 0.9001 V is above VDD - 0.30 V"):
            check()
    else:
        check()


@pytest.mark.parametrize("high, fails", [(1.1699, True), (1.1701, False)])
def test_high_level_limit(high, fails):
    values = point_values(final_x=high)
    output = BUFFER.outputs[0]
    check = lambda: ch.check_levels(values, output, True, ch.Levels(1.2), CELL, "tt", "slew 10 ps, load 4 fF")
    if fails:
        with pytest.raises(ch.CharacteriseError, match="high level 1.1699 V is below VDD - 0.03 V"):
            check()
    else:
        check()


def test_swapped_edge_fails_the_level_check():
    values = point_values(start_x=1.194, final_x=0.846)
    with pytest.raises(ch.CharacteriseError, match="X rise"):
        ch.check_levels(values, BUFFER.outputs[0], True, ch.Levels(1.2), CELL, "tt", "slew 10 ps, load 4 fF")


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
        assert capacitance["A"]["rise"] == pytest.approx(1e-21 / 0.3 * 1e15)


@pytest.mark.parametrize("cap, fails", [(0.0, True), (1e-20, False)])
def test_bias_capacitance_limit(cap, fails):
    check = lambda: ch.statics(BUFFER, TT, static_records(cap=cap))
    if fails:
        with pytest.raises(ch.CharacteriseError, match="no capacitance on VBN"):
            check()
    else:
        check()


def test_capacitance_is_charge_over_the_least_swing():
    _, capacitance = ch.statics(BUFFER, TT, static_records(charge=-2.76e-16))
    assert capacitance["A"] == {"rise": pytest.approx(0.92), "fall": pytest.approx(0.92)}
    assert capacitance["VBP"]["rise"] == pytest.approx(8.0)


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

def test_internal_energy_by_hand():
    # 1 uA more than the static 19.41 uA for 100 ps, on 1.2 V, less the rising load's 3 fF x 1.2^2
    values = point_values(cross=1e-10, last=1e-9, current_start=-19.41e-6, current_final=-19.41e-6,
                          charge_vdd=-(19.41e-6 * 1e-9 + 1e-6 * 1e-10))
    energy = ch.internal_energy(values, 1.2, 3e-15)
    assert energy == pytest.approx(1.2 * 1e-16 - 3e-15 * 1.44, rel=1e-6)


def test_energy_is_booked_on_the_first_output_only():
    records = {ch.point_label(10.0, 4.0): point_values()}
    falling = {ch.point_label(10.0, 4.0): point_values(start_x=1.194, final_x=0.846, start_x_n=0.846,
                                                         final_x_n=1.194)}
    result = ch.tables(one_point(), TT, {True: [records], False: [falling]})
    assert "energy" in result["X"]["rise"] and "energy" in result["X"]["fall"]
    assert "energy" not in result["X_N"]["rise"]
    assert result["X"]["rise"]["delay"] == [[pytest.approx(56.0)]]
    assert result["X_N"]["fall"]["delay"] == [[pytest.approx(63.0)]]


# ngspice runs

def run_one(tmp_path, family, deck, netlist=SCHEMATIC, seconds=ch.DECK_SECONDS):
    return ch.run_deck(ch.Run(family, deck, tmp_path / family.replace(" ", "_")), netlist,
                       ch.kit_spiceinit(CELL, "tt"), CELL, "tt", seconds=seconds)


def simulate_point(tmp_path, netlist=SCHEMATIC):
    cell = one_point()
    by_edge = {}
    for rising in (True, False):
        deck, names = ch.timing_deck(cell, TT, rising)
        family = f"A {'rise' if rising else 'fall'}"
        records = ch.parse_output(run_one(tmp_path, family, deck, netlist), CELL, "tt", family)
        by_edge[rising] = [ch.require(records, "point", [ch.point_label(10.0, 4.0)], names, CELL, "tt", family)]
    return ch.tables(cell, TT, by_edge)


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
        Miller factor (0.35 V + 0.30 V) / 0.35 V = 1.86: 0.337 fF
      so C = 4 fF + 0.708 fF and tau = 20 kOhm x 4.708 fF = 94.2 ps.
    A step from the differential crossing takes X to VDD - 0.15 V in ln(0.40/0.15) tau = 0.981 tau
    rising and ln(0.40/0.25) tau = 0.470 tau falling: 68.3 ps on average.
    The load is far from linear (velocity-saturated at the low level, triode near VDD), so the
    estimate cannot order the two edges; the level check catches a swapped edge instead.
    """
    tables = simulate_point(tmp_path)
    rise, fall = tables["X"]["rise"]["delay"][0][0], tables["X"]["fall"]["delay"][0][0]
    hand = 0.5 * (0.981 + 0.470) * 20e3 * 4.708e-15 * 1e12
    assert hand == pytest.approx(68.3, abs=0.1)
    assert 0.8 < 0.5 * (rise + fall) / hand < 1.25
    assert tables["X_N"]["fall"]["delay"][0][0] == pytest.approx(fall, abs=2.0)


def test_pin_capacitance_against_hand_calculation(tmp_path):
    """Charge into A over 0.30 V at tt, against a hand estimate from XM1's size.

    XM1 is 0.4 um by 0.13 um with Cox = 3.9 x 8.854e-12 / 2.2404 nm = 15.41 fF/um2 and
    lov = 29.42 nm. Its source sits on the tail, about 0.41 V, in both states, so the
    gate goes from near threshold (0.49 V) to about 0.3 V of overdrive:
      channel in saturation, 2/3 x 15.41 x 0.4 x 0.13 = 0.534 fF
      source overlap, 0.4 um x 15.41 x 0.02942 = 0.181 fF
      drain overlap with X_N falling 0.35 V as A rises 0.30 V, 0.181 fF x 0.65 / 0.30 = 0.393 fF
    which is 1.108 fF.
    """
    hand = 2 / 3 * 15.41 * 0.4 * 0.13 + 0.4 * 15.41 * 0.02942 * (1 + 0.65 / 0.30)
    assert hand == pytest.approx(1.108, abs=0.002)
    text = run_one(tmp_path, "static", ch.static_deck(BUFFER, TT))
    leakage, capacitance = ch.statics(BUFFER, TT, ch.parse_output(text, CELL, "tt", "static"))
    for edge in ("rise", "fall"):
        assert 0.7 < capacitance["A"][edge] / hand < 1.3
        assert capacitance["A_N"][edge] == pytest.approx(capacitance["A"][edge], rel=0.01)
    # the tail, 20 uA from the stand-in's mirror, on 1.2 V
    for value in leakage.values():
        assert value == pytest.approx(24000, rel=0.1)


def test_stuck_output_fails_with_cell_and_corner(tmp_path):
    deck, names = ch.timing_deck(one_point(), TT, True)
    records = ch.parse_output(run_one(tmp_path, "A rise", deck, CASES / "vireo_mcml_buf_1_stuck.spice"),
                              CELL, "tt", "A rise")
    with pytest.raises(ch.CharacteriseError, match="vireo_mcml_buf_1 at tt: A rise: point 1e-11 4e-15: "
                                                   "measurement failed: delay_x"):
        ch.require(records, "point", [ch.point_label(10.0, 4.0)], names, CELL, "tt", "A rise")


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


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ch.CharacteriseError, match="vireo_mcml_buf_1 at tt: PDK_ROOT is not set"):
        ch.kit_spiceinit(CELL, "tt")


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


def test_netlist_with_other_port_order_fails():
    with pytest.raises(ch.CharacteriseError, match="vireo_mcml_buf_1 at tt: .* has ports A A_N X_N X"):
        ch.check_ports(BUFFER, CASES / "vireo_mcml_buf_1_swapped_ports.spice", "tt")
    ch.check_ports(BUFFER, SCHEMATIC, "tt")
