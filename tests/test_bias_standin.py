import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from vireo import mcml_buf
from vireo.characterise import CORNERS
from vireo.tech import KIT

ROOT = Path(__file__).resolve().parents[1]
STANDIN = ROOT / "benches" / "bias_standin.spice"
BUFFER = ROOT / "cells" / "vireo_mcml_buf_1.spice"
SUPPLY = {name: corner.vdd for name, corner in CORNERS.items()}


def operating_point(tmp_path, process, iref, temp=27, models=True):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("vireo_bias_standin: ngspice is not on PATH")
    if "PDK_ROOT" not in os.environ:
        pytest.fail("vireo_bias_standin: PDK_ROOT is not set")
    shutil.copy(Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice" / ".spiceinit", tmp_path)

    lines = [
        "vireo_bias_standin operating point",
        f".lib cornerMOSlv.lib mos_{process}" if models else "",
        f".include {STANDIN}",
        f".temp {temp}",
        f"VDDB VDDB 0 {SUPPLY[process]}",
        f"XBIAS VBN VBP VDDB 0 vireo_bias_standin iref={iref}",
        ".control",
        "op",
        "print v(xbias.rep) v(vbp)",
        ".endc",
        ".end",
    ]
    (tmp_path / "standin.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run([ngspice, "-b", "standin.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "PDK": KIT, "OMP_NUM_THREADS": "1"}, timeout=300)
    values = dict(re.findall(r"^v\((xbias\.rep|vbp)\) = (\S+)$", result.stdout, re.M))
    return result, {name: float(value) for name, value in values.items()}


def assert_regulates(tmp_path, process, iref, temp=27):
    result, values = operating_point(tmp_path, process, iref, temp)
    assert result.returncode == 0, result.stderr
    assert set(values) == {"xbias.rep", "vbp"}, result.stdout

    # REP at two thirds of the supply, with the amplifier off both rails
    vdd = SUPPLY[process]
    assert values["xbias.rep"] == pytest.approx(2 * vdd / 3, abs=2e-3)
    assert 0.01 < values["vbp"] < vdd - 0.01


@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
@pytest.mark.parametrize("temp", [-40, 27, 125])
def test_replica_holds_at_nominal_iref(tmp_path, process, temp):
    assert_regulates(tmp_path, process, "20u", temp)


def test_replica_holds_at_tt_bottom_of_band(tmp_path):
    assert_regulates(tmp_path, "tt", "10u")


@pytest.mark.xfail(strict=True, reason="at tt, 27 C and 40 uA the 0.3/0.15 load cannot carry the tail even with "
                                       "VBP at 0 V, so the amplifier clamps and REP sits near 0.786 V instead of 0.800 V")
def test_replica_holds_at_tt_top_of_band(tmp_path):
    assert_regulates(tmp_path, "tt", "40u")


@pytest.mark.xfail(strict=True, reason="at ss and 40 uA the 0.3/0.15 load cannot carry the tail even with VBP "
                                       "at 0 V, so the amplifier clamps and REP sits near 0.24 V instead of 0.72 V")
def test_replica_holds_at_ss_top_of_band(tmp_path):
    assert_regulates(tmp_path, "ss", "40u")


def test_missing_models_fail(tmp_path):
    result, values = operating_point(tmp_path, "tt", "20u", models=False)
    assert result.returncode != 0
    assert "sg13_lv_nmos" in result.stderr
    assert values == {}


# replica against the buffer

# The stand-in carries its own copy of the buffer's sizes, so a resized buffer must take the
# stand-in's mirror and replica with it.
ROLES = {"XD": "tail", "XRT": "tail", "XDS": "pair", "XRON": "pair", "XROFF": "pair", "XRL": "load"}

# The stand-in's other elements: the reference current, the divider and the ideal amplifier. Any
# element beyond these and ROLES, such as a device in parallel with one of the replica's, would
# change what the replica sees without changing a size that the check reads.
OTHERS = {"IREF", "RTOP", "RMID", "RBOT", "BAMP", "RPOLE", "CPOLE"}


def elements(text):
    """The name of every element line, in order; comments, dot lines and continuations are not."""
    return [line.split()[0] for line in text.splitlines()
            if line.strip() and line.lstrip()[0] not in "*.+"]


def replica_misfits(text, sizes):
    wanted = {"tail": (sizes.tail_finger.w, sizes.tail_finger.l, 2), "pair": (sizes.pair.w, sizes.pair.l, 1),
              "load": (sizes.load.w, sizes.load.l, 1)}
    found = {}
    for name, w, l, m in re.findall(r"^(X\w+) .* sg13_lv_[np]mos w=(\S+)u l=(\S+)u ng=1 m=(\d+)$", text, re.M):
        found[name] = (float(w), float(l), int(m))
    misfits = [f"{name}: {found.get(name)} where the buffer's {role} is {wanted[role]}"
               for name, role in ROLES.items() if found.get(name) != wanted[role]]
    names = elements(text)
    misfits += [f"{name}: an element the stand-in does not expect" for name in names
                if name.upper() not in ROLES and name.upper() not in OTHERS]
    # SPICE names are the same in either case
    upper = [name.upper() for name in names]
    misfits += [f"{name}: {upper.count(name)} elements of this name" for name in sorted(set(upper))
                if upper.count(name) > 1]
    return misfits


def test_replica_has_the_buffers_sizes():
    assert replica_misfits(STANDIN.read_text(), mcml_buf.read_sizes(BUFFER)) == []


@pytest.mark.parametrize("old, new", [
    ("XRON REP VDDB RT VSS sg13_lv_nmos w=0.5u", "XRON REP VDDB RT VSS sg13_lv_nmos w=0.4u"),
    ("XRL REP VBP VDDB VDDB sg13_lv_pmos w=0.3u l=0.15u", "XRL REP VBP VDDB VDDB sg13_lv_pmos w=0.3u l=0.13u"),
])
def test_replica_off_the_buffers_sizes_is_found(old, new):
    text = STANDIN.read_text()
    assert old in text
    assert len(replica_misfits(text.replace(old, new), mcml_buf.read_sizes(BUFFER))) == 1


def test_renamed_device_is_found_missing_and_unexpected():
    text = STANDIN.read_text()
    assert "\nXD DD VBN VSS VSS" in text
    misfits = replica_misfits(text.replace("\nXD DD VBN VSS VSS", "\nXDIODE DD VBN VSS VSS"),
                              mcml_buf.read_sizes(BUFFER))
    assert len(misfits) == 2
    assert misfits[0].startswith("XD: None where the buffer's tail is")
    assert misfits[1] == "XDIODE: an element the stand-in does not expect"


ON_SIDE = "XRON REP VDDB RT VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1\n"


@pytest.mark.parametrize("extra, misfit", [
    # a second on-side device of the buffer's own size, which the sizes alone would pass
    ("XRON2 REP VDDB RT VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1", "XRON2: an element the stand-in does not expect"),
    # the same written in another form
    ("xron2 REP VDDB RT VSS sg13_lv_nmos w=0.5e-6 l=0.13e-6", "xron2: an element the stand-in does not expect"),
    # a resistor across it
    ("RLEAK REP RT 1meg", "RLEAK: an element the stand-in does not expect"),
    # a second device under the same name
    (ON_SIDE.strip().lower(), "XRON: 2 elements of this name"),
])
def test_device_in_parallel_with_the_on_side_device_is_found(extra, misfit):
    text = STANDIN.read_text()
    assert text.count(ON_SIDE) == 1
    misfits = replica_misfits(text.replace(ON_SIDE, ON_SIDE + extra + "\n"), mcml_buf.read_sizes(BUFFER))
    assert misfits == [misfit]


def test_stand_in_holds_only_the_expected_elements():
    assert sorted(elements(STANDIN.read_text())) == sorted({*ROLES, *OTHERS})
