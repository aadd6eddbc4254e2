import functools
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from figures import Run
from figures import read_figures as read_named

from vireo import mcml_buf

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DECK = ROOT / "benches" / "mcml_buf.sp"
FIGURES = ("swing_v", "tail_ua", "vbp_v", "tail_drain_v", "tail_margin_mv", "delay_x2_ps", "delay_ps", "rate_ghz")

# bench constants
WIRE_F = float(re.search(r"^\.param cwire=([0-9.]+)f$", DECK.read_text(), re.M).group(1)) * 1e-15
KEPT_V = 0.30
SEARCH_LOW_HZ = 0.25e9
SEARCH_HIGH_HZ = 8e9

# Seven halvings of log2(8e9 / 0.25e9) = 5 octaves leave a bracket of 5/128 octave, a factor
# of 1.027, and the deck reports its lower end.
SEARCH_STEP = 2 ** (math.log2(SEARCH_HIGH_HZ / SEARCH_LOW_HZ) / 2**7)

# The deck steps at a fiftieth of the period and the ideal stage turns sharply at each switch,
# so the sampled top and bottom read low. On a 0.40 V swing the kept swing reads 1.25 to 1.33 %
# low near the hand rate, and the rate, which moves 1.76 times as much there, about 2.3 % low.
# We allow 1.5 to 3 %.
SAMPLING = 0.97
SAMPLING_LEAST = 0.985

# The rate search must land within 10 % of the hand rate.
RATE_TOLERANCE = 0.10


def deck_text(model, bias, probe, itail, rx, rxn, cx, cxn, extra=""):
    title, body = DECK.read_text().split("\n", 1)
    header = [
        ".param vdd=1.2",
        ".temp 27",
        f".param ideal_itail={itail:g} ideal_rx={rx:g} ideal_rxn={rxn:g} ideal_cx={cx:g} ideal_cxn={cxn:g}",
        model,
        bias,
        probe,
    ]
    # extra elements go in with the bench's own, before its control section
    if extra:
        assert body.count("\n.control\n") == 1
        body = body.replace("\n.control\n", f"\n{extra}\n\n.control\n")
    return "\n".join([title, *header, body])


@pytest.fixture(scope="session")
def probe_osdi(tmp_path_factory):
    # The ideal tests carry no kit models, so the bench's tail probe is this square-law device.
    openvaf = shutil.which("openvaf")
    if openvaf is None:
        pytest.fail("mcml_buf: openvaf is not on PATH; the ideal probe device is compiled with it")
    out = tmp_path_factory.mktemp("probe") / "ideal_probe_nmos.osdi"
    result = subprocess.run([openvaf, str(CASES / "ideal_probe_nmos.va"), "-o", str(out)],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0 and out.exists(), result.stdout + result.stderr
    return out


def read_figures(stdout):
    return read_named(stdout, FIGURES, "mcml_buf")


@pytest.fixture
def bench(tmp_path, probe_osdi):
    return functools.partial(run_bench, tmp_path, probe_osdi)


def run_bench(tmp_path, probe_osdi, model="ideal_mcml.spice", bias="ideal_rbias.spice",
              probe="ideal_probe_nmos.spice", model_text=None, itail=20e-6, rx=20e3, rxn=None, cx=3.3e-15,
              cxn=None, extra=""):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("mcml_buf: ngspice is not on PATH")
    model_text = model_text or (CASES / model).read_text()
    bias_text = (CASES / bias).read_text() if bias else ""
    probe_text = (CASES / probe).read_text()
    text = deck_text(model_text, bias_text, probe_text, itail, rx, rx if rxn is None else rxn,
                     cx, cx if cxn is None else cxn, extra)
    (tmp_path / "mcml_buf.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text(f"osdi '{probe_osdi}'\n")
    result = subprocess.run([ngspice, "-b", "mcml_buf.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=300)
    return Run(result.returncode, result.stdout, result.stderr, read_figures(result.stdout))


def clean(run):
    assert run.returncode == 0, run.stderr
    assert "Error" not in run.stderr, run.stderr
    assert "failed" not in run.stdout


def time_constant(rload, cload):
    return rload * (cload + WIRE_F)


def hand_rate_ghz(swing, tau):
    return 1 / (4 * tau * math.atanh(KEPT_V / swing)) / 1e9


def assert_rate(found, expected):
    assert expected / SEARCH_STEP * SAMPLING <= found <= expected * 1.001


def measured_ps(stdout, names):
    return [float(re.search(rf"^{name}\s+=\s+(\S+)", stdout, re.M).group(1)) * 1e12 for name in names]


def search_record(stdout):
    """The frequencies that the deck's rate search simulated, each with the kept swing it read.

    The deck prints its measures but not the frequencies, so these follow its bisection."""
    tops = {name: [float(v) for v in re.findall(rf"^{name}\s+=\s+(\S+)", stdout, re.M)]
            for name in ("x3_top", "x3_bottom", "x3n_top", "x3n_bottom")}
    kept = [min(a - b, c - d) for a, b, c, d in zip(*tops.values())]
    low, high, record = SEARCH_LOW_HZ, SEARCH_HIGH_HZ, []
    for swing in kept:
        freq = math.sqrt(low * high)
        record.append((freq, swing))
        if swing >= KEPT_V:
            low = freq
        else:
            high = freq
    return record


def grid_ghz(k):
    # The search's points are 0.25 GHz times 2^(5 k / 128), each bracket one step of k.
    return SEARCH_LOW_HZ * SEARCH_STEP ** k / 1e9


# levels and tail

@pytest.mark.parametrize("itail, rload, swing", [
    # 20 uA on 20 kOhm is 0.40 V
    (20e-6, 20e3, 0.40),
    # 35 uA on 10 kOhm is 0.35 V
    (35e-6, 10e3, 0.35),
])
def test_swing_and_tail(bench, itail, rload, swing):
    run = bench(itail=itail, rx=rload)
    clean(run)
    assert run.figures["swing_v"] == pytest.approx([swing] * 4, rel=1e-6)
    assert run.figures["tail_ua"] == pytest.approx([itail * 1e6], rel=1e-6)


# delay

@pytest.mark.parametrize("itail, rload, delay_ps", [
    # 20 kOhm on 3.3 fF plus the wire's 1.7 fF is 100 ps, and ln 2 of it 69.3 ps
    (20e-6, 20e3, 69.3),
    # 10 kOhm on the same 5 fF is 50 ps, and ln 2 of it 34.7 ps
    (40e-6, 10e3, 34.7),
])
def test_delay_is_rc_ln2(bench, itail, rload, delay_ps):
    assert time_constant(rload, 3.3e-15) * math.log(2) * 1e12 == pytest.approx(delay_ps, abs=0.05)
    run = bench(itail=itail, rx=rload)
    clean(run)

    # fall and rise of the second buffer, then of the third
    for name in ("fall2", "rise2", "fall3", "rise3"):
        assert re.search(rf"^{name}\s+=\s+\S+ targ=", run.stdout, re.M), name

    # second buffer apart from the judged third
    second = measured_ps(run.stdout, ("fall2", "rise2"))
    third = measured_ps(run.stdout, ("fall3", "rise3"))
    assert run.figures["delay_x2_ps"] == pytest.approx(second, rel=1e-6)
    assert run.figures["delay_ps"] == pytest.approx(third, rel=1e-6)

    # The deck's 2 ps step moves each crossing by up to 0.7 ps. A halved or doubled delay, or a
    # crossing taken on the wrong edge, is off by 17 ps or more.
    assert run.figures["delay_x2_ps"] == pytest.approx([delay_ps] * 2, abs=1.0)
    assert run.figures["delay_ps"] == pytest.approx([delay_ps] * 2, abs=1.0)


def test_each_stage_timed_on_its_own_nets(bench):
    # A further 5 fF on each rail of X3 makes the third stage 20 kOhm on 10 fF, 200 ps, and ln 2
    # of it 138.6 ps, against the second stage's 100 ps and 69.3 ps. Each stage switches where its
    # input's rails cross, which is their mid-swing, so each delay is its own stage's RC ln 2.
    second = time_constant(20e3, 3.3e-15) * math.log(2) * 1e12
    third = time_constant(20e3, 3.3e-15 + 5e-15) * math.log(2) * 1e12
    assert (second, third) == pytest.approx((69.3, 138.6), abs=0.05)
    run = bench(extra="CHEAVY3 X3 0 5f\nCHEAVY3N X3_N 0 5f")
    clean(run)
    # X3 has settled to within 0.1 mV when its low level is read, about 9 time constants on
    assert run.figures["swing_v"] == pytest.approx([0.40] * 4, abs=1e-4)

    # X1 to X2 under fall2 and rise2, X2 to X3 under fall3 and rise3, within the 2 ps step
    assert measured_ps(run.stdout, ("fall2", "rise2")) == pytest.approx([second] * 2, abs=1.0)
    assert measured_ps(run.stdout, ("fall3", "rise3")) == pytest.approx([third] * 2, abs=1.0)
    assert run.figures["delay_x2_ps"] == pytest.approx([second] * 2, abs=1.0)
    assert run.figures["delay_ps"] == pytest.approx([third] * 2, abs=1.0)


# the delay gate, on each rail

# The gate asks that both rails of a stage move at least 0.15 V. One rail swings 20 uA on 7.45 or
# 7.55 kOhm, 0.149 or 0.151 V, the other 20 uA on 20 kOhm, 0.40 V. The small rail's capacitor is
# chosen so that both rails settle with the same 100 ps, so each stage switches where its input's
# rails cross, at tau ln((s + S) / s) after the input's switch on the edge where the small rail
# (s) falls and at tau ln((s + S) / S) where it rises (S the large rail). The small rail reaches
# its own mid-swing tau ln 2 after its switch in both stages, so these are the delays.
SMALL_RAIL_TAU = 100e-12


def small_rail_case(swing, which):
    rload = swing / 20e-6
    cload = SMALL_RAIL_TAU / rload - WIRE_F
    large = dict(rload=20e3, cload=3.3e-15)
    if which == "X":
        return dict(rx=rload, cx=cload, rxn=large["rload"], cxn=large["cload"])
    return dict(rx=large["rload"], cx=large["cload"], rxn=rload, cxn=cload)


@pytest.mark.parametrize("which", ["X", "X_N"])
def test_stage_whose_rail_moves_0p149_v_is_not_timed(bench, which):
    run = bench(**small_rail_case(0.149, which))
    clean(run)
    swings = [0.149, 0.40] if which == "X" else [0.40, 0.149]
    assert run.figures["swing_v"] == pytest.approx(swings * 2, rel=1e-4)
    assert "delay_ps" not in run.figures
    assert "delay_x2_ps" not in run.figures
    assert "fall2" not in run.stdout and "fall3" not in run.stdout


@pytest.mark.parametrize("which", ["X", "X_N"])
def test_stage_whose_rail_moves_0p151_v_is_timed(bench, which):
    small, large = 0.151, 0.40
    falls_on_small = SMALL_RAIL_TAU * math.log((small + large) / small) * 1e12
    rises_on_small = SMALL_RAIL_TAU * math.log((small + large) / large) * 1e12
    assert (falls_on_small, rises_on_small) == pytest.approx((129.4, 32.0), abs=0.05)
    # X falls where its input A falls; the small rail is X_N in the second case, which then rises
    fall, rise = (falls_on_small, rises_on_small) if which == "X" else (rises_on_small, falls_on_small)

    run = bench(**small_rail_case(small, which))
    clean(run)
    swings = [small, large] if which == "X" else [large, small]
    assert run.figures["swing_v"] == pytest.approx(swings * 2, rel=1e-4)
    assert run.figures["delay_x2_ps"] == pytest.approx([fall, rise], abs=1.0)
    assert run.figures["delay_ps"] == pytest.approx([fall, rise], abs=1.0)


# rate

@pytest.mark.parametrize("cload, rate_ghz", [
    # 20 kOhm on 5 fF is 100 ps. atanh(0.30 / 0.40) = 0.973, so 1 / (400 ps * 0.973) = 2.57 GHz
    (3.3e-15, 2.57),
    # 20 kOhm on 2.5 fF is 50 ps, so 5.14 GHz
    (0.8e-15, 5.14),
])
def test_rate_follows_swing_law(bench, cload, rate_ghz):
    assert hand_rate_ghz(0.40, time_constant(20e3, cload)) == pytest.approx(rate_ghz, abs=0.005)
    run = bench(cx=cload)
    clean(run)
    assert len(run.figures["rate_ghz"]) == 1
    assert_rate(run.figures["rate_ghz"][0], rate_ghz)


def test_rate_at_smaller_swing(bench):
    # 18 uA on 20 kOhm is 0.36 V, and 20 kOhm on 5 fF is 100 ps. atanh(0.30 / 0.36) = ln(11) / 2
    # = 1.199, so 1 / (400 ps * 1.199) = 2.085 GHz
    hand = hand_rate_ghz(0.36, time_constant(20e3, 3.3e-15))
    assert hand == pytest.approx(2.085, abs=0.0005)
    run = bench(itail=18e-6)
    clean(run)
    assert run.figures["swing_v"] == pytest.approx([0.36] * 4, rel=1e-6)
    assert len(run.figures["rate_ghz"]) == 1
    assert abs(run.figures["rate_ghz"][0] - hand) <= RATE_TOLERANCE * hand


def test_rate_is_the_lower_end_of_its_bracket(bench):
    # 20 kOhm on 3.54 fF plus the wire's 1.7 fF is 104.8 ps, so the hand rate is
    # 1 / (4 * 104.8 ps * 0.973) = 2.452 GHz. Less the deck's sampling, 1.5 to 3 %, the deck's own
    # rate lies between 2.378 and 2.415 GHz, inside the bracket from the 83rd grid point, 2.3656 GHz,
    # to the 84th, 2.4305 GHz, and at least 0.5 % from either end. The deck prints the lower end.
    hand = hand_rate_ghz(0.40, time_constant(20e3, 3.54e-15))
    assert hand == pytest.approx(2.452, abs=0.0005)
    lower, upper = grid_ghz(83), grid_ghz(84)
    assert (lower, upper) == pytest.approx((2.3656, 2.4305), abs=0.00005)
    assert hand * SAMPLING > lower * 1.005
    assert hand * SAMPLING_LEAST < upper / 1.005

    run = bench(cx=3.54e-15)
    clean(run)
    assert run.figures["rate_ghz"] == pytest.approx([lower], rel=1e-4)

    # The search's own record: the printed rate is the highest frequency that kept 0.30 V, and the
    # lowest that did not is the next grid point.
    record = search_record(run.stdout)
    assert len(record) == 7
    kept = [freq for freq, swing in record if swing >= KEPT_V]
    lost = [freq for freq, swing in record if swing < KEPT_V]
    assert max(kept) / 1e9 == pytest.approx(lower, rel=1e-9)
    assert min(lost) / 1e9 == pytest.approx(upper, rel=1e-9)


# limits of the rate search

def test_static_swing_just_under_limit(bench):
    # 20 uA on 14.95 kOhm is 0.299 V
    run = bench(rx=14.95e3)
    clean(run)
    assert run.figures["swing_v"] == pytest.approx([0.299] * 4, rel=1e-6)
    assert run.figures["rate_ghz"] == [0.0]


def test_static_swing_just_over_limit(bench):
    # 20 uA on 15.05 kOhm is 0.301 V, and 15.05 kOhm on 5 fF is 75 ps. atanh(0.30 / 0.301) = 3.20,
    # so 1 / (301 ps * 3.20) = 1.04 GHz
    tau = time_constant(15.05e3, 3.3e-15)
    assert hand_rate_ghz(0.301, tau) == pytest.approx(1.04, abs=0.005)
    run = bench(rx=15.05e3)
    clean(run)
    assert run.figures["swing_v"] == pytest.approx([0.301] * 4, rel=1e-6)
    assert run.figures["rate_ghz"][0] > 0
    assert_rate(run.figures["rate_ghz"][0], hand_rate_ghz(0.301, tau))


@pytest.mark.xfail(strict=True, reason="the search never simulates 8 GHz itself, so a stage above it "
                                       "prints the lower end of its last bracket, 8 / 1.027 = 7.79 GHz, as a stage at 7.8 GHz does")
def test_rate_above_search_top(bench):
    # 40 uA on 10 kOhm is 0.40 V, and 10 kOhm on 2.1 fF is 21 ps, so 12.2 GHz
    tau = time_constant(10e3, 0.4e-15)
    assert hand_rate_ghz(0.40, tau) == pytest.approx(12.2, abs=0.05)
    run = bench(itail=40e-6, rx=10e3, cx=0.4e-15)
    clean(run)
    assert run.figures["rate_ghz"][0] >= SEARCH_HIGH_HZ / 1e9


def test_rate_below_search_bottom(bench):
    # 20 kOhm on 53.5 fF is 1.07 ns, so 0.24 GHz
    tau = time_constant(20e3, 51.8e-15)
    assert hand_rate_ghz(0.40, tau) == pytest.approx(0.24, abs=0.005)
    run = bench(cx=51.8e-15)
    assert run.returncode == 0
    assert run.figures["rate_ghz"] == [0.0]


@pytest.mark.xfail(strict=True, reason="the static levels are read 1.95 ns after the edge, which settles a "
                                       "stage only below about 0.2 ns, so a 0.30 GHz stage reads under 0.30 V "
                                       "and prints rate_ghz = 0")
def test_rate_just_above_search_bottom(bench):
    # 20 kOhm on 42.7 fF is 0.85 ns, so 0.30 GHz
    tau = time_constant(20e3, 41e-15)
    assert hand_rate_ghz(0.40, tau) == pytest.approx(0.30, abs=0.005)
    run = bench(cx=41e-15)
    assert run.returncode == 0
    assert_rate(run.figures["rate_ghz"][0], hand_rate_ghz(0.40, tau))


# least of the rails, both orders

@pytest.mark.parametrize("rx, rxn", [(14e3, 20e3), (20e3, 14e3)])
def test_static_test_takes_least_rail(bench, rx, rxn):
    # 20 uA gives 0.28 V on 14 kOhm and 0.40 V on 20 kOhm
    run = bench(rx=rx, rxn=rxn)
    clean(run)

    # X2, X2_N, X3, X3_N
    expected = [20e-6 * rx, 20e-6 * rxn] * 2
    assert run.figures["swing_v"] == pytest.approx(expected, rel=1e-6)
    assert run.figures["rate_ghz"] == [0.0]


@pytest.mark.parametrize("cx, cxn", [(3.3e-15, 1.3e-15), (1.3e-15, 3.3e-15)])
def test_search_keeps_least_rail(bench, cx, cxn):
    # Both rails swing 0.40 V. The rail on 5 fF is 100 ps and allows 2.57 GHz, the rail on 3 fF
    # is 60 ps and would allow 4.28 GHz.
    slow = hand_rate_ghz(0.40, time_constant(20e3, 3.3e-15))
    fast = hand_rate_ghz(0.40, time_constant(20e3, 1.3e-15))
    assert (slow, fast) == pytest.approx((2.57, 4.28), abs=0.005)
    run = bench(cx=cx, cxn=cxn)
    clean(run)
    assert_rate(run.figures["rate_ghz"][0], slow)


# missing or garbled input

def test_flat_buffer_reads_no_swing(bench):
    run = bench(model="ideal_mcml_flat.spice")
    assert run.figures["swing_v"] == [0.0] * 4
    assert run.figures["rate_ghz"] == [0.0]


def test_flat_buffer_prints_no_delay(bench):
    run = bench(model="ideal_mcml_flat.spice")
    assert "delay_ps" not in run.figures
    assert "delay_x2_ps" not in run.figures
    assert "fall2" not in run.stdout and "rise3" not in run.stdout


def test_failed_rise_prints_no_delay(bench):
    run = bench(model="ideal_mcml_once.spice")

    # ngspice reports both failures
    assert re.search(r"meas tran rise2 .* failed!", run.stdout)
    assert re.search(r"meas tran rise3 .* failed!", run.stdout)
    assert "Error: measure  rise2  trig(TRIG) : out of interval" in run.stderr

    # only the two falls print, each its own measure under its own name
    assert run.figures["delay_x2_ps"] == pytest.approx(measured_ps(run.stdout, ("fall2",)), rel=1e-6)
    assert run.figures["delay_ps"] == pytest.approx(measured_ps(run.stdout, ("fall3",)), rel=1e-6)


@pytest.mark.xfail(strict=True, reason="the search takes 0.25 GHz on the static swing and never simulates it, "
                                       "so a buffer that stops after its first edge prints rate_ghz = 0.25")
def test_buffer_that_stops_has_no_rate(bench):
    run = bench(model="ideal_mcml_once.spice")
    assert run.figures["rate_ghz"] == [0.0]


def test_missing_bias_cell_fails(bench):
    run = bench(bias=None)
    assert run.returncode != 0
    assert "unknown subckt" in run.stderr
    assert "vireo_mcml_rbias" in run.stderr
    assert run.figures == {}


def test_buffer_cut_short_fails(bench):
    text = (CASES / "ideal_mcml.spice").read_text()
    run = bench(model_text=text.replace(".ends vireo_mcml_buf_1", ""))
    assert run.returncode != 0
    assert run.figures == {}


# tail margin

# The ideal tests' probe device has vdss = VGS - 0.3 V, and the ideal bias holds VBN at
# IREF's 20 uA on 25 kOhm, 0.50 V, so the probe's vdss is 0.20 V.
@pytest.mark.parametrize("model, drain_v, margin_mv", [
    # tail node at 0 V: 0 - 0.20 V
    ("ideal_mcml.spice", 0.0, -200.0),
    # tail node at 0.25 V: 0.25 - 0.20 V
    ("ideal_mcml_raised_tail.spice", 0.25, 50.0),
])
def test_tail_margin_is_drain_less_vdsat(bench, model, drain_v, margin_mv):
    run = bench(model=model)
    clean(run)
    assert run.figures["tail_drain_v"] == pytest.approx([drain_v], abs=1e-9)
    assert run.figures["tail_margin_mv"] == pytest.approx([margin_mv], abs=1e-6)
    # the probe draws nothing from the cell
    assert run.figures["tail_ua"] == pytest.approx([20.0], rel=1e-6)


def test_probe_without_vdss_prints_no_margin(bench):
    run = bench(probe="ideal_probe_no_vdss.spice")
    assert "measure  tail_vdsat  find(AT) : out of interval" in run.stderr
    assert "tail_margin_mv" not in run.figures
    assert run.figures["tail_drain_v"] == [0.0]


def test_probe_is_a_copy_of_the_tail():
    sizes = mcml_buf.read_sizes(ROOT / "cells" / "vireo_mcml_buf_1.spice")
    probes = re.findall(r"^(X\w+) (\w+) (\w+) (\w+) (\w+) sg13_lv_nmos w=(\S+)u l=(\S+)u ng=1 m=(\d+)$",
                        DECK.read_text(), re.M)
    assert len(probes) == 1, probes
    name, drain, gate, source, bulk, w, l, m = probes[0]
    assert (gate, source, bulk) == ("VBN", "0", "0")
    assert (float(w), float(l), int(m)) == (sizes.tail_finger.w, sizes.tail_finger.l, 2)
    # its drain is held at the second buffer's tail, and its vdss is the one read
    assert re.search(rf"^E\w+ {drain} 0 X2\.TAIL 0 1$", DECK.read_text(), re.M)
    assert f"@n.{name.lower()}.nsg13_lv_nmos[vdss]" in DECK.read_text()
