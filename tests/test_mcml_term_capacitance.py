import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from vireo import characterise as ch
from vireo import schematic

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "mcml_term.sp"
CELL = "vireo_mcml_term_1"
CELLS = (CELL, "vireo_mcml_buf_1", "vireo_mcml_rbias")
TT = ch.CORNERS["tt"]

EPSILON_0 = 8.854e-12

# sg13g2_lv_nmos_psp in the kit's libs.tech/ngspice/models/sg13g2_moslv_parm.lib, at tt, where its
# toxo and toxovo factors are 1.0 (cornerMOSlv.lib). The PSP 103 source in libs.tech/verilog-a/psp103
# sets COX = epsroxo eps0 WEcv LEcv / toxo with LEcv = L - 2 lap + dlq and WEcv = W - 2 wot + dwq,
# and CGOV = epsroxo eps0 WEcv lov / toxovo on each side. The card gives no cfrw, whose default of 0
# leaves the outer fringe to the extraction, and its cgbovl makes the gate-bulk overlap negligible.
TOXO = 2.2404e-9
EPSROXO = 3.9
LAP = 2.9423e-8
WOT = -1e-8
DWQ = -1e-8


def dlq(pre_layout):
    return -1.3721e-8 - (1 - pre_layout) * 2e-8


def lov(pre_layout):
    return 2.9423e-8 - (1 - pre_layout) * 9e-9


# The bench must fall within this share of the hand figure, which a halved or doubled
# capacitance misses by far.
TOLERANCE = 0.2


def input_device(cell):
    (device,) = [d for d in cell.devices.values() if d.terminal("g") == "A"]
    return device


def extracted_text(cell):
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{cell}: no extracted netlist at build/extracted/{cell}.spice; run make extracted first")
    return path.read_text()


def wiring_on_a(text):
    """The extracted capacitors on A, by the net at their other end."""
    found = {}
    for first, second, value in re.findall(r"^Cw\d+ (\S+) (\S+) (\S+)$", text, re.M):
        if "A" in (first, second):
            other = second if first == "A" else first
            found[other] = found.get(other, 0.0) + float(value)
    return found


def hand_capacitance(width, length, pre_layout, wiring, drain):
    """Charge into A over its swing, per volt of the swing.

    A rises by the swing while the input device's drain, an output rail, falls by as much, so the
    drain overlap and the wiring to that rail see twice the swing. The pair's common source holds
    still, since A_N falls as A rises. The channel is counted whole over the swing, which the device
    crosses from depletion into strong inversion."""
    cox = EPSILON_0 * EPSROXO / TOXO
    width_cv = width - 2 * WOT + DWQ
    length_cv = length - 2 * LAP + dlq(pre_layout)
    channel = cox * width_cv * length_cv
    overlap = cox * width_cv * lov(pre_layout)
    wire = sum(wiring.values()) + wiring.get(drain, 0.0)
    return channel + overlap + 2 * overlap + wire, dict(cox=cox, channel=channel, overlap=overlap, wire=wire)


def run_at_tt(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("mcml_term: ngspice is not on PATH")
    shutil.copy(ch.kit_spiceinit(CELL, TT.name), tmp_path / ".spiceinit")
    (tmp_path / "cells.spice").write_text("\n".join(extracted_text(cell) for cell in CELLS))
    title, body = DECK.read_text().split("\n", 1)
    header = [f".lib cornerMOSlv.lib {TT.models}", ".lib cornerRES.lib res_typ", f".option seed={ch.SEED}",
              f".temp {TT.temp:g}", f".param vdd={TT.vdd:g}", ".include cells.spice"]
    (tmp_path / "mcml_term.sp").write_text("\n".join([title, *header, body]))
    done = subprocess.run([ngspice, "-b", "mcml_term.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1", "PDK": ch.KIT}, timeout=600)
    assert done.returncode == 0, done.stderr
    assert "Error" not in done.stderr, done.stderr
    found = re.search(r"^cap_a_ff = (\S+)$", done.stdout, re.M)
    assert found, done.stdout
    return float(found.group(1))


def test_hand_figures_of_the_kit():
    # the architecture's 15.4 fF/um2 for the NMOS; the schematic's 0.5 um by 0.13 um input device
    device = input_device(schematic.read(ROOT / "cells" / f"{CELL}.spice", CELL))
    assert (device.params["w"], device.params["l"]) == pytest.approx((0.5e-6, 0.13e-6))
    total, parts = hand_capacitance(0.5e-6, 0.13e-6, 0, {}, "Y_N")
    assert parts["cox"] * 1e15 / 1e12 == pytest.approx(15.41, abs=0.005)
    # 15.41 fF/um2 on 0.51 um by 0.0374 um of channel, and on 0.51 um by 0.0204 um of each overlap
    assert parts["channel"] * 1e15 == pytest.approx(0.294, abs=0.001)
    assert parts["overlap"] * 1e15 == pytest.approx(0.161, abs=0.001)
    assert total * 1e15 == pytest.approx(0.294 + 3 * 0.1605, abs=0.002)


def extracted_hand_figure():
    device = input_device(schematic.read(ROOT / "cells" / f"{CELL}.spice", CELL))
    text = extracted_text(CELL)

    # the extracted input device on A, with its layout flag
    line = re.search(r"^X\S+ (\S+) A \S+ \S+ sg13_lv_nmos .*\bpre_layout=(\d)\b", text, re.M)
    assert line, "no extracted device with its gate on A"
    drain, pre_layout = line.group(1), int(line.group(2))
    wiring = wiring_on_a(text)
    assert drain in wiring, f"no extracted capacitance from A to the drain {drain}"
    return hand_capacitance(device.params["w"], device.params["l"], pre_layout, wiring, drain)


@pytest.mark.built
def test_bench_agrees_with_the_hand_figure_at_tt(tmp_path):
    hand, parts = extracted_hand_figure()
    bench = run_at_tt(tmp_path) * 1e-15
    print(f"hand {hand * 1e15:.3f} fF (channel {parts['channel'] * 1e15:.3f}, overlap 3 x "
          f"{parts['overlap'] * 1e15:.3f}, wiring {parts['wire'] * 1e15:.3f}), bench {bench * 1e15:.3f} fF")
    assert abs(bench - hand) <= TOLERANCE * hand


@pytest.mark.built
def test_liberty_agrees_with_the_hand_figure_at_tt():
    path = ROOT / "build" / "lib" / "tt" / f"{ch.LIBRARY}.lib"
    if not path.is_file():
        pytest.fail(f"no Liberty at build/lib/tt/{ch.LIBRARY}.lib; run make lib first")
    cells = [group for group in parse_liberty(path.read_text()).get_groups("cell") if group.args[0] == CELL]
    assert len(cells) == 1, f"{CELL} is not in build/lib/tt/{ch.LIBRARY}.lib once"
    hand, _ = extracted_hand_figure()
    (pin,) = [group for group in cells[0].get_groups("pin") if group.args[0] == "A"]
    for key in ("rise_capacitance", "fall_capacitance"):
        value = pin[key] * 1e-15
        assert abs(value - hand) <= TOLERANCE * hand, f"A {key} {value * 1e15:.3f} fF, hand {hand * 1e15:.3f} fF"
