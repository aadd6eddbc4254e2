import cmath
import functools
import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from figures import Run
from figures import read_figures as read_named

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DECK = ROOT / "benches" / "mcml_rbias.sp"
SCRIPT = ROOT / "benches" / "mcml_rbias_loop.py"
FIGURES = ("swing_error_pct", "open_tail_na", "settle_ns", "loop_gain_db", "unity_mhz", "phase_margin_deg",
           "overshoot_pct")

spec = importlib.util.spec_from_file_location("mcml_rbias_loop", SCRIPT)
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

# bench constants
VDD = 1.2
THIRD = VDD / 3
RAMP = 100e-9
END = 1e-6
STRIPE_OHM = float(re.search(r"^\.param rcell=([0-9.]+)$", DECK.read_text(), re.M).group(1))
CELLS_ON_STRIPE = 32

# The ideal bias makes VBN from IREF's 20 uA on 25 kOhm, behind 1 kOhm.
VBN = 20e-6 * 25e3
VBN_OHM = 1e3
GM = 20e-6 / VBN


def read_figures(stdout):
    return read_named(stdout, FIGURES, "mcml_rbias")


def header(gm=GM, leak=0.0, rx=THIRD / 20e-6, tau_n=10e-9, tau_p=10e-9):
    return [f".param vdd={VDD:g}", ".temp 27",
            f".param ideal_gm={gm:g} ideal_leak={leak:g} ideal_rx={rx:.9g} ideal_tau_n={tau_n:.9g} "
            f"ideal_tau_p={tau_p:.9g}"]


def deck_text(lines, cells, extra=""):
    title, body = DECK.read_text().split("\n", 1)
    if extra:
        assert body.count("\n.control\n") == 1
        body = body.replace("\n.control\n", f"\n{extra}\n\n.control\n")
    return "\n".join([title, *lines, *cells, body])


def run_deck(tmp_path, bias="rbias_bench_levels.spice", extra="", **values):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("mcml_rbias: ngspice is not on PATH")
    cells = [(CASES / "rbias_bench_cells.spice").read_text()] + ([(CASES / bias).read_text()] if bias else [])
    (tmp_path / "mcml_rbias.sp").write_text(deck_text(header(**values), cells, extra))
    result = subprocess.run([ngspice, "-b", "mcml_rbias.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=300)
    return Run(result.returncode, result.stdout, result.stderr, read_figures(result.stdout))


@pytest.fixture
def bench(tmp_path):
    return functools.partial(run_deck, tmp_path)


def clean(run):
    assert run.returncode == 0, run.stderr
    assert "Error" not in run.stderr, run.stderr
    assert "failed" not in run.stdout


# swing against VDD/3

def stripe_vbn(cell, pull_ohm):
    """VBN at a cell of the stripe with pull_ohm from the far end to ground."""
    current = VBN / (VBN_OHM + CELLS_ON_STRIPE * STRIPE_OHM + pull_ohm)
    return VBN - current * (VBN_OHM + cell * STRIPE_OHM)


def pull_for(near_pct, far_pct):
    """The pull at the far end that leaves the far cell's swing at far_pct where the near cell's is at near_pct."""
    ratio = (1 + far_pct / 100) / (1 + near_pct / 100)
    span = (CELLS_ON_STRIPE - 1) * STRIPE_OHM
    return span * ratio / (1 - ratio)


@pytest.mark.parametrize("error_pct", [-7.0, 7.0])
def test_swing_error_is_a_magnitude(bench, error_pct):
    run = bench(rx=THIRD * (1 + error_pct / 100) / 20e-6)
    clean(run)
    assert run.figures["swing_error_pct"] == pytest.approx([abs(error_pct)] * 2, abs=1e-3)


@pytest.mark.parametrize("near_pct, far_pct", [
    # the near cell 10.1 % long and the far one 5 % long
    (10.1, 5.0),
    # the near cell 5 % long and the far one 10.1 % short
    (5.0, -10.1),
])
def test_near_and_far_cells_each_read_on_their_own(bench, near_pct, far_pct):
    pull = pull_for(near_pct, far_pct)
    rx = THIRD * (1 + near_pct / 100) / (GM * stripe_vbn(1, pull))
    assert GM * stripe_vbn(CELLS_ON_STRIPE, pull) * rx / THIRD - 1 == pytest.approx(far_pct / 100)
    run = bench(rx=rx, extra=f"RPULL VBN32 0 {pull:.9g}")
    clean(run)
    assert run.figures["swing_error_pct"] == pytest.approx([abs(near_pct), abs(far_pct)], abs=1e-3)


# IREF open

@pytest.mark.parametrize("leak_na", [99.5, 100.5])
def test_open_tail_is_one_cell_s_current(bench, leak_na):
    # With IREF open the ideal VBN is 0 V and each of the 32 tails carries only its leakage. The
    # bias cell's own 12 uA is on VDDB and must not be counted.
    run = bench(leak=leak_na * 1e-9)
    clean(run)
    assert run.figures["open_tail_na"] == pytest.approx([leak_na], abs=0.01)


# start from VDD at 0

def band_left(tau, t):
    """The share of the final level still to come at t, after a ramp over RAMP into an RC of tau."""
    return tau / RAMP * math.expm1(RAMP / tau) * math.exp(-t / tau)


def settle_time(tau):
    return tau * math.log(tau / RAMP * math.expm1(RAMP / tau) / 0.01)


def tau_for(settle):
    low, high = 10e-9, 1e-6
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if settle_time(middle) < settle else (low, middle)
    return low


FAST_TAU = 10e-9


@pytest.mark.parametrize("node", ["VBN", "VBP"])
@pytest.mark.parametrize("settle, inside", [(990e-9, True), (1010e-9, False)])
def test_node_outside_the_band_at_the_end_prints_no_settle_time(bench, node, settle, inside):
    slow = tau_for(settle)
    assert (band_left(slow, END) < 0.01) == inside
    assert settle_time(FAST_TAU) == pytest.approx(123.0e-9, abs=0.1e-9)
    run = bench(**{"tau_n" if node == "VBN" else "tau_p": slow})
    clean(run)

    # VBN is printed first
    fast = settle_time(FAST_TAU) * 1e9
    if inside:
        expected = [settle * 1e9, fast] if node == "VBN" else [fast, settle * 1e9]
        assert "not within" not in run.stdout
    else:
        expected = [fast]
        assert f"{node} is not within 1 % at 1 us" in run.stdout
    assert run.figures["settle_ns"] == pytest.approx(expected, abs=1.0)


def test_missing_bias_cell_fails(bench):
    run = bench(bias=None)
    assert run.returncode != 0
    assert "vireo_mcml_rbias" in run.stderr
    assert run.figures == {}


# the loop script on an ideal loop

# Two poles, 1 mS into 100 kOhm with its pole at 30 kHz, a gain of 10 with its pole at 40 MHz,
# and 1 mS into REP. REP's 2 kOhm and the gate's 2 kOhm load each other, so the loop gain is
# 1000 at DC, where a voltage injection alone reads 2001.
LOOP = dict(gm1=1e-3, r1=100e3, c1=1 / (2 * math.pi * 100e3 * 30e3), a2=10.0, c2=1 / (2 * math.pi * 1e3 * 40e6),
            g3=1e-3, rsource=2e3, rload=2e3)


def stage_gain(s, values):
    first = values["gm1"] * values["r1"] / (1 + s * values["r1"] * values["c1"])
    second = values["a2"] / (1 + s * 1e3 * values["c2"])
    return first * second * values["g3"]


def exact_loop_gain(frequency, values=LOOP):
    s = 2j * math.pi * frequency
    return stage_gain(s, values) * values["rsource"] * values["rload"] / (values["rsource"] + values["rload"])


def voltage_injection_gain(frequency, values=LOOP):
    s = 2j * math.pi * frequency
    return stage_gain(s, values) * values["rsource"] + values["rsource"] / values["rload"]


def unity(gain, low=1e3, high=1e10):
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    return low


def run_folder(folder, cells, lines=None):
    """A run folder as signoff leaves it: run.sp with its header, and cells.spice."""
    folder.mkdir(exist_ok=True)
    lines = lines or [f".param vdd={VDD:g}", ".temp 27", ".param iref=20u"]
    title, body = DECK.read_text().split("\n", 1)
    parameters = [line for line in lines if line.startswith(".param")]
    body = body.replace("\n.end\n", "\n" + "\n".join(parameters) + "\n.end\n")
    (folder / "run.sp").write_text("\n".join([title, *lines, ".include cells.spice", body]))
    (folder / "cells.spice").write_text("\n".join(cells))
    return folder


def ideal_cells(values=LOOP, loop_text=None):
    parameters = " ".join(f"ideal_{name}={value:.9g}" for name, value in values.items())
    return [f".param ideal_gm={GM:g} ideal_leak=0 ideal_rx={THIRD / 20e-6:g} {parameters}",
            (CASES / "rbias_bench_cells.spice").read_text(),
            loop_text if loop_text is not None else (CASES / "rbias_bench_loop.spice").read_text()]


def run_script(folder):
    if "PDK_ROOT" not in os.environ:
        pytest.fail("mcml_rbias loop: PDK_ROOT is not set")
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(folder), "OMP_NUM_THREADS": "1"}, timeout=600)
    return Run(result.returncode, result.stdout, result.stderr, read_figures(result.stdout))


def step_response(times, values=LOOP):
    """REP after a 2 mV step in series with the gate of XA2, by the residues of its transfer.

    The step answers at REP through the voltage-injection gain Tv, as -Tv / (1 + Tv).
    """
    w1 = 1 / (values["r1"] * values["c1"])
    w2 = 1 / (1e3 * values["c2"])
    direct = values["gm1"] * values["r1"] * values["a2"] * values["g3"] * values["rsource"]
    share = values["rsource"] / values["rload"]
    poles = np.poly1d([1 / (w1 * w2), 1 / w1 + 1 / w2, 1])
    top = direct + share * poles
    bottom = direct + (share + 1) * poles
    change = -top(0) / bottom(0)
    for root in bottom.roots:
        change = change - top(root) / (bottom.deriv()(root) * root) * np.exp(root * times)
    return loop.STEP_V * change.real


def test_double_injection_reads_the_exact_loop_gain(tmp_path):
    assert abs(exact_loop_gain(1e3)) == pytest.approx(1000, rel=1e-3)
    assert 20 * math.log10(abs(voltage_injection_gain(1e3)) / abs(exact_loop_gain(1e3))) > 6
    run = run_script(run_folder(tmp_path / "run", ideal_cells()))
    assert run.returncode == 0, run.stderr

    frequency = unity(exact_loop_gain)
    margin = 180 + math.degrees(cmath.phase(exact_loop_gain(frequency)))
    assert (frequency, margin) == pytest.approx((25.3e6, 57.7), rel=0.01)
    assert run.figures["loop_gain_db"] == pytest.approx([20 * math.log10(abs(exact_loop_gain(1e3)))], abs=0.01)
    assert run.figures["unity_mhz"] == pytest.approx([frequency / 1e6], rel=0.002)
    assert run.figures["phase_margin_deg"] == pytest.approx([margin], abs=0.1)

    # the step, read at REP on the script's own time points
    times = np.arange(0, loop.STEP_END, 0.2e-9)
    rows = [(t, 0.0 if t < loop.STEP_AT else step_response(t - loop.STEP_AT)) for t in times]
    assert run.figures["overshoot_pct"] == pytest.approx([loop.overshoot(rows)], abs=0.1)
    assert loop.overshoot(rows) > 5


# The script's pure parts on loop gains of our own, given to loop_gain as the two injections
# would give them. With equal impedances on both sides of the break both ratios are 2T + 1.

def injections(frequencies, gains):
    voltage, current = [], []
    for frequency, gain in zip(frequencies, gains):
        ratio = 2 * gain + 1
        through = ratio / (1 + ratio)
        voltage.append([frequency, -ratio.real, -ratio.imag, 1.0, 0.0, 0.0, 0.0])
        current.append([frequency, 0.0, 0.0, 0.0, 0.0, through.real, through.imag])
    return voltage, current


def frequencies(per_decade=40):
    decades = math.log10(loop.AC_STOP / loop.AC_START)
    return np.logspace(math.log10(loop.AC_START), math.log10(loop.AC_STOP), round(per_decade * decades) + 1)


def sweep(gain, per_decade=40):
    points = frequencies(per_decade)
    return loop.loop_gain(*injections(points, [gain(2j * math.pi * f) for f in points]))


def printed(lines):
    return read_figures("\n".join(lines))


def crossing_margins(gain, low=loop.AC_START, high=loop.AC_STOP, points=200000):
    """Every 0 dB crossing of gain with its margin, from a fine sweep with the phase unwrapped."""
    frequencies = np.logspace(math.log10(low), math.log10(high), points)
    values = np.array([gain(2j * math.pi * f) for f in frequencies])
    phase = np.degrees(np.unwrap(np.angle(values)))
    above = np.abs(values) > 1
    return [(frequencies[k], 180 + phase[k]) for k in np.nonzero(above[1:] != above[:-1])[0]]


def test_two_crossings_print_both_margins():
    # A notch at 1 MHz takes a 20 dB loop gain down to -14 dB, and it comes back to 20 dB.
    notch = 2 * math.pi * 1e6

    def gain(s):
        return 10 * (1 + 0.04 * s / notch + (s / notch) ** 2) / (1 + s / notch) ** 2

    expected = crossing_margins(gain)
    assert len(expected) == 2
    figures = printed(loop.figures(sweep(gain, per_decade=400)))
    assert figures["unity_mhz"] == pytest.approx([f / 1e6 for f, _ in expected], rel=0.002)
    assert figures["phase_margin_deg"] == pytest.approx([m for _, m in expected], abs=0.2)
    assert abs(figures["phase_margin_deg"][0] - figures["phase_margin_deg"][1]) > 10


def test_phase_is_unwrapped_past_minus_180():
    # Three poles at 1 MHz under a gain of 100 cross 0 dB at 4.53 MHz, 232.7 degrees behind.
    def gain(s):
        return 100 / (1 + s / (2 * math.pi * 1e6)) ** 3

    ((frequency, margin),) = crossing_margins(gain)
    assert frequency == pytest.approx(4.532e6, rel=1e-3) and margin == pytest.approx(-52.7, abs=0.1)
    figures = printed(loop.figures(sweep(gain)))
    assert figures["unity_mhz"] == pytest.approx([frequency / 1e6], rel=0.002)
    assert figures["phase_margin_deg"] == pytest.approx([margin], abs=0.2)


@pytest.mark.parametrize("sign", [1, -1])
def test_overshoot_of_a_step_up_and_a_step_down(sign):
    # 2 mV from 0.6 V, 0.3 mV past its final level at the peak, so 15 %
    rows = [(0.0, 0.6), (40e-9, 0.6), (60e-9, 0.6 + sign * 2.3e-3), (80e-9, 0.6 + sign * 1.9e-3),
            (400e-9, 0.6 + sign * 2e-3)]
    assert loop.overshoot(rows) == pytest.approx(15.0)
    settled = [(time, value) if time < 60e-9 else (time, 0.6 + sign * 2e-3) for time, value in rows]
    assert loop.overshoot(settled) == 0


# exit 1 with a message

def wrdata(rows):
    """Rows as ngspice's wrdata writes them, the scale ahead of every column."""
    return "".join(" ".join(f"{row[0]:.9e} {value:.9e}" for value in row[1:]) + "\n" for row in rows)


def data_for(gain):
    points = frequencies()
    voltage, current = injections(points, [gain(2j * math.pi * f) for f in points])
    times = np.arange(0, loop.STEP_END, 0.2e-9)
    step = [(t, 0.88 if t < loop.STEP_AT else 0.878) for t in times]
    return {"voltage": wrdata(voltage), "current": wrdata(current), "step": wrdata(step)}


def one_pole(low):
    return lambda s: low / (1 + s / (2 * math.pi * 1e6))


@pytest.fixture
def script(tmp_path, monkeypatch, capsys):
    """main() on a run folder of the ideal loop, with ngspice's data files given by the test."""
    folder = run_folder(tmp_path / "run", ideal_cells())
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))

    def run(data=None):
        data = data or data_for(one_pole(1000))

        def simulate(work, name, deck):
            work.mkdir(exist_ok=True)
            (work / f"{name}.data").write_text(data[name])
            return work / f"{name}.data"

        monkeypatch.setattr(loop, "simulate", simulate)
        status = loop.main()
        out, err = capsys.readouterr()
        return Run(status, out, err, read_figures(out))

    run.folder = folder
    return run


def failed(run, message):
    assert run.returncode == 1
    assert run.stderr.startswith("error: mcml_rbias loop: ") and message in run.stderr, run.stderr
    assert "overshoot_pct" not in run.figures


def test_ideal_data_passes(script):
    run = script()
    assert run.returncode == 0, run.stderr
    assert run.figures["loop_gain_db"] == pytest.approx([60.0], abs=0.01)
    assert run.figures["overshoot_pct"] == [0.0]


@pytest.mark.parametrize("low", [0.99, 1.01])
def test_loop_gain_under_0_db_at_the_lowest_frequency(script, low):
    run = script(data_for(one_pole(low)))
    if low < 1:
        failed(run, "the loop gain at 1000 Hz is -0.1 dB")
    else:
        assert run.returncode == 0, run.stderr
        assert run.figures["loop_gain_db"] == pytest.approx([0.086], abs=0.001)


@pytest.mark.parametrize("phase, fails", [(89, False), (91, True), (-91, True)])
def test_loop_that_feeds_back_positively_fails(script, phase, fails):
    turn = complex(math.cos(math.radians(phase)), math.sin(math.radians(phase)))
    run = script(data_for(lambda s: turn * one_pole(1000)(s)))
    if fails:
        failed(run, "so the loop feeds back positively there")
    else:
        assert run.returncode == 0, run.stderr


def test_loop_gain_that_never_falls_through_0_db(script):
    # 60 dB falling to 20 dB between a pole at 1 MHz and a zero at 100 MHz
    run = script(data_for(lambda s: 1000 * (1 + s / (2 * math.pi * 1e8)) / (1 + s / (2 * math.pi * 1e6))))
    failed(run, "the loop gain never falls through 0 dB")


@pytest.mark.parametrize("name, change, message", [
    ("voltage", lambda text: text.replace("e+03", "e+O3", 1), "could not convert string to float"),
    ("current", lambda text: "".join(text.splitlines(keepends=True)[:9]), "current.data: 9 points"),
    ("current", lambda text: "".join(text.splitlines(keepends=True)[:-1]), "the injections gave 281 and 280 points"),
    ("voltage", lambda text: text.replace("\n", " 1\n", 1), "voltage.data: a line of 13 numbers, not 12"),
    ("step", lambda text: "", "step.data: 0 points"),
    ("step", lambda text: text.replace("8.780000000e-01", "8.800000000e-01"), "REP moved 0.0000 mV on the step"),
])
def test_garbled_short_or_flat_data(script, name, change, message):
    data = data_for(one_pole(1000))
    data[name] = change(data[name])
    failed(script(data), message)


INPUT_DEVICE = "XA2 V1 REP VSS VSS rbias_bench_nmos"


@pytest.mark.parametrize("change, found", [
    ((INPUT_DEVICE, INPUT_DEVICE.replace(" REP ", " V1 ")), 0),
    ((INPUT_DEVICE, INPUT_DEVICE.replace("XA2 V1 ", "XA2 N1 ")), 0),
    ((INPUT_DEVICE, f"{INPUT_DEVICE}\n{INPUT_DEVICE.replace('XA2', 'XA3')}"), 2),
])
def test_input_device_must_be_found_once(script, change, found):
    text = (CASES / "rbias_bench_loop.spice").read_text()
    assert text.count(change[0]) == 1
    (script.folder / "cells.spice").write_text("\n".join(ideal_cells(loop_text=text.replace(*change))))
    failed(script(), f"vireo_mcml_rbias: expected one device with gate rep and v1 on its drain or source, found {found}")


def test_missing_cells_fail(script):
    (script.folder / "cells.spice").unlink()
    failed(script(), "cells.spice")


@pytest.mark.parametrize("source", ["VDD", "VDDB", "IIREF", "VHIGH", "VLOW"])
def test_supply_without_its_ramp_fails(script, source):
    text = (script.folder / "run.sp").read_text()
    ramped = re.search(rf"^{source} .* (PWL\(.*\))$", text, re.M)
    (script.folder / "run.sp").write_text(text.replace(ramped.group(0), ramped.group(0).replace(ramped.group(1), "")))
    failed(script(), f"the deck has no source {source} with a DC value and a ramp")


# a second opinion on the phase margin, from the step

# The two-pole relation holds only roughly for this loop: it has a third pole at REP and the
# compensation's zero, and a step in series with the input answers through the voltage-injection
# gain rather than the loop gain. On the schematics at ff, -40 C and 10 uA, an earlier sizing of
# the bias cell gave 64.8 degrees from the AC run and 62.0 from its 7.0 % overshoot, and we allow
# 5 degrees, which half or twice the margin, or 180 degrees less it, would miss by more than 20.
# With the mirror at 3 um the AC run gives 78.3 degrees there while the 7.4 % overshoot implies
# 61.6, as the compensation's zero lifts the overshoot above that of a two-pole loop.
MARGIN_TOLERANCE = 5.0


def two_pole_margin(overshoot_pct):
    log = math.log(overshoot_pct / 100)
    damping = -log / math.sqrt(math.pi ** 2 + log ** 2)
    return math.degrees(math.atan(2 * damping / math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)))


@pytest.mark.xfail(strict=True, reason="78.3 degrees from the AC run against 61.6 from the overshoot; listed in "
                                       "signoff/pending as plan:test:rbias_margin_from_step")
def test_step_overshoot_agrees_with_the_ac_margin(tmp_path):
    # a damping of 0.707 overshoots by 4.32 % and leaves 65.5 degrees
    assert two_pole_margin(4.32) == pytest.approx(65.5, abs=0.1)

    # ff at -40 C and 10 uA, on the schematics
    lines = [".lib cornerMOSlv.lib mos_ff", ".lib cornerRES.lib res_typ", ".option seed=1", ".temp -40",
             ".param vdd=1.32", ".param iref=10u"]
    cells = [(ROOT / "cells" / f"{name}.spice").read_text() for name in ("vireo_mcml_buf_1", "vireo_mcml_rbias")]
    run = run_script(run_folder(tmp_path / "run", cells, lines))
    assert run.returncode == 0, run.stderr
    (margin,) = run.figures["phase_margin_deg"]
    (overshoot,) = run.figures["overshoot_pct"]
    assert overshoot > 5, "the point has no clear overshoot; choose another"

    implied = two_pole_margin(overshoot)
    assert implied == pytest.approx(margin, abs=MARGIN_TOLERANCE), (margin, overshoot, implied)
    for wrong in (margin / 2, 2 * margin, 180 - margin):
        assert abs(wrong - implied) > MARGIN_TOLERANCE
