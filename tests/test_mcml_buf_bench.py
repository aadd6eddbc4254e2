import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DECK = ROOT / "benches" / "mcml_buf.sp"
FIGURES = ("swing_v", "tail_ua", "vbp_v", "tail_drain_v", "delay_x2_ps", "delay_ps", "rate_ghz")

# bench constants
WIRE_F = float(re.search(r"^\.param cwire=([0-9.]+)f$", DECK.read_text(), re.M).group(1)) * 1e-15
KEPT_V = 0.30
SEARCH_LOW_HZ = 0.25e9
SEARCH_HIGH_HZ = 8e9

# Seven halvings of log2(8e9 / 0.25e9) = 5 octaves leave a bracket of 5/128 octave, a factor
# of 1.027, and the deck reports its lower end.
SEARCH_STEP = 2 ** (math.log2(SEARCH_HIGH_HZ / SEARCH_LOW_HZ) / 2**7)

# The deck steps at a fiftieth of the period and the ideal stage turns sharply at each switch,
# so the sampled top and bottom read low. Here the kept swing reads up to 1.7 % low and the rate
# up to 2 % low, and we allow 3 %.
SAMPLING = 0.97

# The rate search must land within 10 % of the hand rate.
RATE_TOLERANCE = 0.10


@dataclass
class Run:
    returncode: int
    stdout: str
    stderr: str
    figures: dict


def deck_text(model, bias, itail, rx, rxn, cx, cxn):
    title, body = DECK.read_text().split("\n", 1)
    header = [
        ".param vdd=1.2",
        ".temp 27",
        f".param ideal_itail={itail:g} ideal_rx={rx:g} ideal_rxn={rxn:g} ideal_cx={cx:g} ideal_cxn={cxn:g}",
        model,
        bias,
    ]
    return "\n".join([title, *header, body])


def read_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name not in FIGURES:
            continue
        try:
            figures.setdefault(name, []).append(float(value))
        except ValueError:
            pytest.fail(f"mcml_buf: cannot read '{line}'")
    return figures


def bench(tmp_path, model="ideal_mcml.spice", bias="ideal_bias_standin.spice", model_text=None,
          itail=20e-6, rx=20e3, rxn=None, cx=3.3e-15, cxn=None):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("mcml_buf: ngspice is not on PATH")
    model_text = model_text or (CASES / model).read_text()
    bias_text = (CASES / bias).read_text() if bias else ""
    text = deck_text(model_text, bias_text, itail, rx, rx if rxn is None else rxn,
                     cx, cx if cxn is None else cxn)
    (tmp_path / "mcml_buf.sp").write_text(text)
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


# levels and tail

@pytest.mark.parametrize("itail, rload, swing", [
    # 20 uA on 20 kOhm is 0.40 V
    (20e-6, 20e3, 0.40),
    # 35 uA on 10 kOhm is 0.35 V
    (35e-6, 10e3, 0.35),
])
def test_swing_and_tail(tmp_path, itail, rload, swing):
    run = bench(tmp_path, itail=itail, rx=rload)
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
def test_delay_is_rc_ln2(tmp_path, itail, rload, delay_ps):
    assert time_constant(rload, 3.3e-15) * math.log(2) * 1e12 == pytest.approx(delay_ps, abs=0.05)
    run = bench(tmp_path, itail=itail, rx=rload)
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


# rate

@pytest.mark.parametrize("cload, rate_ghz", [
    # 20 kOhm on 5 fF is 100 ps. atanh(0.30 / 0.40) = 0.973, so 1 / (400 ps * 0.973) = 2.57 GHz
    (3.3e-15, 2.57),
    # 20 kOhm on 2.5 fF is 50 ps, so 5.14 GHz
    (0.8e-15, 5.14),
])
def test_rate_follows_swing_law(tmp_path, cload, rate_ghz):
    assert hand_rate_ghz(0.40, time_constant(20e3, cload)) == pytest.approx(rate_ghz, abs=0.005)
    run = bench(tmp_path, cx=cload)
    clean(run)
    assert len(run.figures["rate_ghz"]) == 1
    assert_rate(run.figures["rate_ghz"][0], rate_ghz)


def test_rate_at_smaller_swing(tmp_path):
    # 18 uA on 20 kOhm is 0.36 V, and 20 kOhm on 5 fF is 100 ps. atanh(0.30 / 0.36) = ln(11) / 2
    # = 1.199, so 1 / (400 ps * 1.199) = 2.085 GHz
    hand = hand_rate_ghz(0.36, time_constant(20e3, 3.3e-15))
    assert hand == pytest.approx(2.085, abs=0.0005)
    run = bench(tmp_path, itail=18e-6)
    clean(run)
    assert run.figures["swing_v"] == pytest.approx([0.36] * 4, rel=1e-6)
    assert len(run.figures["rate_ghz"]) == 1
    assert abs(run.figures["rate_ghz"][0] - hand) <= RATE_TOLERANCE * hand


# limits of the rate search

def test_static_swing_just_under_limit(tmp_path):
    # 20 uA on 14.95 kOhm is 0.299 V
    run = bench(tmp_path, rx=14.95e3)
    clean(run)
    assert run.figures["swing_v"] == pytest.approx([0.299] * 4, rel=1e-6)
    assert run.figures["rate_ghz"] == [0.0]


def test_static_swing_just_over_limit(tmp_path):
    # 20 uA on 15.05 kOhm is 0.301 V, and 15.05 kOhm on 5 fF is 75 ps. atanh(0.30 / 0.301) = 3.20,
    # so 1 / (301 ps * 3.20) = 1.04 GHz
    tau = time_constant(15.05e3, 3.3e-15)
    assert hand_rate_ghz(0.301, tau) == pytest.approx(1.04, abs=0.005)
    run = bench(tmp_path, rx=15.05e3)
    clean(run)
    assert run.figures["swing_v"] == pytest.approx([0.301] * 4, rel=1e-6)
    assert run.figures["rate_ghz"][0] > 0
    assert_rate(run.figures["rate_ghz"][0], hand_rate_ghz(0.301, tau))


@pytest.mark.xfail(strict=True, reason="the search never simulates 8 GHz itself, so a stage above it "
                                       "prints the lower end of its last bracket, 8 / 1.027 = 7.79 GHz, as a stage at 7.8 GHz does")
def test_rate_above_search_top(tmp_path):
    # 40 uA on 10 kOhm is 0.40 V, and 10 kOhm on 2.1 fF is 21 ps, so 12.2 GHz
    tau = time_constant(10e3, 0.4e-15)
    assert hand_rate_ghz(0.40, tau) == pytest.approx(12.2, abs=0.05)
    run = bench(tmp_path, itail=40e-6, rx=10e3, cx=0.4e-15)
    clean(run)
    assert run.figures["rate_ghz"][0] >= SEARCH_HIGH_HZ / 1e9


def test_rate_below_search_bottom(tmp_path):
    # 20 kOhm on 53.5 fF is 1.07 ns, so 0.24 GHz
    tau = time_constant(20e3, 51.8e-15)
    assert hand_rate_ghz(0.40, tau) == pytest.approx(0.24, abs=0.005)
    run = bench(tmp_path, cx=51.8e-15)
    assert run.returncode == 0
    assert run.figures["rate_ghz"] == [0.0]


@pytest.mark.xfail(strict=True, reason="the static levels are read 1.95 ns after the edge, which settles a "
                                       "stage only below about 0.2 ns, so a 0.30 GHz stage reads under 0.30 V "
                                       "and prints rate_ghz = 0")
def test_rate_just_above_search_bottom(tmp_path):
    # 20 kOhm on 42.7 fF is 0.85 ns, so 0.30 GHz
    tau = time_constant(20e3, 41e-15)
    assert hand_rate_ghz(0.40, tau) == pytest.approx(0.30, abs=0.005)
    run = bench(tmp_path, cx=41e-15)
    assert run.returncode == 0
    assert_rate(run.figures["rate_ghz"][0], hand_rate_ghz(0.40, tau))


# least of the rails, both orders

@pytest.mark.parametrize("rx, rxn", [(14e3, 20e3), (20e3, 14e3)])
def test_static_test_takes_least_rail(tmp_path, rx, rxn):
    # 20 uA gives 0.28 V on 14 kOhm and 0.40 V on 20 kOhm
    run = bench(tmp_path, rx=rx, rxn=rxn)
    clean(run)

    # X2, X2_N, X3, X3_N
    expected = [20e-6 * rx, 20e-6 * rxn] * 2
    assert run.figures["swing_v"] == pytest.approx(expected, rel=1e-6)
    assert run.figures["rate_ghz"] == [0.0]


@pytest.mark.parametrize("cx, cxn", [(3.3e-15, 1.3e-15), (1.3e-15, 3.3e-15)])
def test_search_keeps_least_rail(tmp_path, cx, cxn):
    # Both rails swing 0.40 V. The rail on 5 fF is 100 ps and allows 2.57 GHz, the rail on 3 fF
    # is 60 ps and would allow 4.28 GHz.
    slow = hand_rate_ghz(0.40, time_constant(20e3, 3.3e-15))
    fast = hand_rate_ghz(0.40, time_constant(20e3, 1.3e-15))
    assert (slow, fast) == pytest.approx((2.57, 4.28), abs=0.005)
    run = bench(tmp_path, cx=cx, cxn=cxn)
    clean(run)
    assert_rate(run.figures["rate_ghz"][0], slow)


# missing or garbled input

def test_flat_buffer_reads_no_swing(tmp_path):
    run = bench(tmp_path, model="ideal_mcml_flat.spice")
    assert run.figures["swing_v"] == [0.0] * 4
    assert run.figures["rate_ghz"] == [0.0]


def test_flat_buffer_prints_no_delay(tmp_path):
    run = bench(tmp_path, model="ideal_mcml_flat.spice")
    assert "delay_ps" not in run.figures
    assert "delay_x2_ps" not in run.figures
    assert "fall2" not in run.stdout and "rise3" not in run.stdout


def test_failed_rise_prints_no_delay(tmp_path):
    run = bench(tmp_path, model="ideal_mcml_once.spice")

    # ngspice reports both failures
    assert re.search(r"meas tran rise2 .* failed!", run.stdout)
    assert re.search(r"meas tran rise3 .* failed!", run.stdout)
    assert "Error: measure  rise2  trig(TRIG) : out of interval" in run.stderr

    # only the two falls print, each its own measure under its own name
    assert run.figures["delay_x2_ps"] == pytest.approx(measured_ps(run.stdout, ("fall2",)), rel=1e-6)
    assert run.figures["delay_ps"] == pytest.approx(measured_ps(run.stdout, ("fall3",)), rel=1e-6)


@pytest.mark.xfail(strict=True, reason="the search takes 0.25 GHz on the static swing and never simulates it, "
                                       "so a buffer that stops after its first edge prints rate_ghz = 0.25")
def test_buffer_that_stops_has_no_rate(tmp_path):
    run = bench(tmp_path, model="ideal_mcml_once.spice")
    assert run.figures["rate_ghz"] == [0.0]


def test_missing_bias_standin_fails(tmp_path):
    run = bench(tmp_path, bias=None)
    assert run.returncode != 0
    assert "unknown subckt" in run.stderr
    assert "vireo_bias_standin" in run.stderr
    assert run.figures == {}


def test_buffer_cut_short_fails(tmp_path):
    text = (CASES / "ideal_mcml.spice").read_text()
    run = bench(tmp_path, model_text=text.replace(".ends vireo_mcml_buf_1", ""))
    assert run.returncode != 0
    assert run.figures == {}
