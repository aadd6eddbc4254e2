import functools
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest
from figures import Run
from figures import read_figures as read_named

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DECK = ROOT / "benches" / "mcml_term.sp"
FIGURES = ("cap_a_ff", "cap_a_n_ff", "buf_a_ff", "buf_a_n_ff", "cap_ratio", "cap_mismatch_pct")

# the locked rows
ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "vireo.limits.toml").read_text())["spec"]}
RATIO_MIN = ROWS["term_cap"]["min"]
RATIO_MAX = ROWS["term_cap"]["max"]
MISMATCH_MAX = ROWS["term_match"]["max"]

# about one buffer input of the extracted cell
BUFFER_F = 1.2e-15


def read_figures(stdout):
    return read_named(stdout, FIGURES, "mcml_term")


def deck_text(model, bias, buffer, a, a_n, header=None):
    title, body = DECK.read_text().split("\n", 1)
    if header is None:
        header = [".param vdd=1.2", ".temp 27"]
    header = header + [f".param ideal_buffer={buffer:g} ideal_a={a:g} ideal_a_n={a_n:g}", model, bias]
    return "\n".join([title, *header, body])


def run_bench(tmp_path, model="term_ideal_cells.spice", bias="term_ideal_rbias.spice", model_text=None,
              buffer=BUFFER_F, a=BUFFER_F, a_n=None, header=None):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("mcml_term: ngspice is not on PATH")
    model_text = model_text if model_text is not None else (CASES / model).read_text()
    bias_text = (CASES / bias).read_text() if bias else ""
    text = deck_text(model_text, bias_text, buffer, a, a if a_n is None else a_n, header)
    (tmp_path / "mcml_term.sp").write_text(text)
    result = subprocess.run([ngspice, "-b", "mcml_term.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=300)
    return Run(result.returncode, result.stdout, result.stderr, read_figures(result.stdout))


@pytest.fixture
def bench(tmp_path):
    return functools.partial(run_bench, tmp_path)


def clean(run):
    assert run.returncode == 0, run.stderr
    assert "Error" not in run.stderr, run.stderr
    assert "failed" not in run.stdout


def unmeasured(run):
    """ngspice stopped or complained, and no judged figure was printed."""
    assert run.returncode != 0 or "Error" in run.stderr, run.stdout
    assert "cap_ratio" not in run.figures
    assert "cap_mismatch_pct" not in run.figures


# charge over swing

def test_equal_capacitors_read_one(bench):
    run = bench()
    clean(run)
    # an ideal capacitor takes C times the swing on each edge, so each pin reads its own value
    for name in ("cap_a_ff", "cap_a_n_ff", "buf_a_ff", "buf_a_n_ff"):
        assert run.figures[name] == pytest.approx([1.2], rel=1e-4), name
    assert run.figures["cap_ratio"] == pytest.approx([1.0, 1.0], rel=1e-4)
    assert run.figures["cap_mismatch_pct"] == pytest.approx([0.0], abs=1e-3)


@pytest.mark.parametrize("vdd, buffer, a", [
    # The swing is VDD/3, 0.36 V at ss and 0.44 V at ff, and the capacitances differ from the
    # first test's, so a bench that took a fixed swing or a fixed charge would miss them.
    (1.08, 0.8e-15, 0.9e-15),
    (1.32, 2.0e-15, 1.8e-15),
])
def test_capacitance_follows_the_corner_swing(bench, vdd, buffer, a):
    run = bench(buffer=buffer, a=a, header=[f".param vdd={vdd:g}", ".temp 27"])
    clean(run)
    assert run.figures["cap_a_ff"] == pytest.approx([a * 1e15], rel=1e-4)
    assert run.figures["buf_a_ff"] == pytest.approx([buffer * 1e15], rel=1e-4)
    assert run.figures["cap_ratio"] == pytest.approx([a / buffer] * 2, rel=1e-4)


# ratio, each limit on each pin

@pytest.mark.parametrize("share, inside", [(0.89, False), (0.91, True), (1.09, True), (1.11, False)])
@pytest.mark.parametrize("pin", ["A", "A_N"])
def test_ratio_near_each_limit(bench, share, inside, pin):
    assert RATIO_MIN == 0.9 and RATIO_MAX == 1.1
    a, a_n = (BUFFER_F * share, BUFFER_F) if pin == "A" else (BUFFER_F, BUFFER_F * share)
    run = bench(a=a, a_n=a_n)
    clean(run)

    # A first, then A_N, each judged
    expected = [share, 1.0] if pin == "A" else [1.0, share]
    assert run.figures["cap_ratio"] == pytest.approx(expected, rel=1e-4)
    judged = run.figures["cap_ratio"][0 if pin == "A" else 1]
    assert (RATIO_MIN <= judged <= RATIO_MAX) == inside


# mismatch, both orders

# 2.03 % of the mean is a 2.05 % step from the smaller pin, and 1.93 % a 1.95 % step
@pytest.mark.parametrize("step, inside", [(1.0195, True), (1.0205, False)])
@pytest.mark.parametrize("larger", ["A", "A_N"])
def test_mismatch_near_limit_in_both_orders(bench, step, inside, larger):
    a, a_n = (BUFFER_F * step, BUFFER_F) if larger == "A" else (BUFFER_F, BUFFER_F * step)
    expected = 100 * (step - 1) / ((step + 1) / 2)
    assert expected == pytest.approx(1.93 if inside else 2.03, abs=0.005)
    run = bench(a=a, a_n=a_n)
    clean(run)
    assert run.figures["cap_mismatch_pct"] == pytest.approx([expected], rel=1e-3)
    assert (run.figures["cap_mismatch_pct"][0] <= MISMATCH_MAX) == inside


# missing or garbled input

def test_buffer_with_open_inputs_prints_no_ratio(bench):
    run = bench(model="term_ideal_buffer_open.spice")
    clean(run)
    assert run.figures["buf_a_ff"] == pytest.approx([0.0], abs=1e-3)
    assert "cap_ratio" not in run.figures
    # the termination alone still gives its mismatch
    assert run.figures["cap_mismatch_pct"] == pytest.approx([0.0], abs=1e-3)


def test_termination_with_open_inputs_reads_no_capacitance(bench):
    run = bench(model="term_ideal_open.spice")
    clean(run)
    # the ratio is measured and fails the row; the mismatch has nothing to divide by
    assert run.figures["cap_ratio"] == pytest.approx([0.0, 0.0], abs=1e-3)
    assert not any(RATIO_MIN <= value for value in run.figures["cap_ratio"])
    assert "cap_mismatch_pct" not in run.figures


def test_missing_termination_fails(bench):
    text = (CASES / "term_ideal_cells.spice").read_text()
    cut = text[:text.index(".subckt vireo_mcml_term_1")]
    run = bench(model_text=cut)
    unmeasured(run)
    assert "vireo_mcml_term_1" in run.stderr


def test_termination_cut_short_fails(bench):
    text = (CASES / "term_ideal_cells.spice").read_text()
    run = bench(model_text=text.replace(".ends vireo_mcml_term_1", ""))
    unmeasured(run)
    assert run.figures == {}


def test_missing_bias_fails(bench):
    run = bench(bias=None)
    unmeasured(run)
    assert "vireo_mcml_rbias" in run.stderr
    assert run.figures == {}


def test_missing_vdd_fails(bench):
    run = bench(header=[".temp 27"])
    unmeasured(run)
    assert run.figures == {}
