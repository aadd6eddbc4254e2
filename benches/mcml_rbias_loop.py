import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

CELL = "vireo_mcml_rbias"
INSTANCE = "xbias"
SUPPLIES = ("VDD", "VDDB", "IIREF", "VHIGH", "VLOW")

# the amplifier's input device, found by its nets, and where the loop opens
INPUT_GATE = "rep"
INPUT_DRAIN = "v1"
BREAK = "rep_input"

AC_START = 1e3
AC_STOP = 1e10
STEP_V = 2e-3
STEP_AT = 50e-9
STEP_END = 450e-9


class LoopError(Exception):
    pass


def cell_lines(text):
    lines = text.splitlines()
    start = [i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{CELL}\b", line, re.I)]
    if len(start) != 1:
        raise LoopError(f"the netlist holds {len(start)} subcircuits {CELL}")
    end = next((i for i in range(start[0], len(lines)) if re.match(r"\.ends\b", lines[i], re.I)), None)
    if end is None:
        raise LoopError(f"{CELL} has no .ends")
    return lines, start[0], end


def open_loop(text, extra):
    """The netlist with the input device's gate moved to BREAK and the extra lines inside the cell."""
    lines, start, end = cell_lines(text)
    found = []
    for i in range(start + 1, end):
        words = lines[i].split()
        if len(words) > 5 and words[0][0] in "xXmM" and re.search(r"nmos|pmos", words[5], re.I):
            # Magic may list either end of a one-finger device as its drain.
            if words[2].lower() == INPUT_GATE and INPUT_DRAIN in (words[1].lower(), words[3].lower()):
                found.append(i)
    if len(found) != 1:
        raise LoopError(f"{CELL}: expected one device with gate {INPUT_GATE} and {INPUT_DRAIN} on its drain or "
                        f"source, found {len(found)}")
    words = lines[found[0]].split()
    words[2] = BREAK
    lines[found[0]] = " ".join(words)
    return "\n".join(lines[:end] + extra + lines[end:]) + "\n"


def circuit(deck):
    """The deck's circuit with DC supplies and no control section."""
    body = re.sub(r"^\.control\b.*?^\.endc\b", "", deck, flags=re.S | re.M | re.I)
    body = re.sub(r"^\.end\s*$", "", body, flags=re.M | re.I)
    for name in SUPPLIES:
        body, count = re.subn(rf"^({name}\s+\S+\s+\S+\s+DC\s+\S+)\s+PWL\(.*?\)\s*$", r"\1", body,
                              flags=re.M | re.I)
        if count != 1:
            raise LoopError(f"the deck has no source {name} with a DC value and a ramp")
    if not re.search(r"^\.include\s+cells\.spice\s*$", body, re.M | re.I):
        raise LoopError("the deck does not include cells.spice")
    if not re.search(rf"^{INSTANCE}\s", body, re.M | re.I):
        raise LoopError(f"the deck has no instance {INSTANCE.upper()} of {CELL}")
    return body


def simulate(folder, name, deck):
    folder.mkdir(exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(spiceinit, folder / ".spiceinit")
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted", result.stdout, re.M):
        raise LoopError(f"ngspice failed on {name}.sp, see {name}.log")
    return folder / f"{name}.data"


def read_columns(path, count):
    if not path.is_file():
        raise LoopError(f"ngspice wrote no {path.name}")
    rows = []
    for line in path.read_text().splitlines():
        values = [float(v) for v in line.split()]
        if len(values) != 2 * count:
            raise LoopError(f"{path.name}: a line of {len(values)} numbers, not {2 * count}")
        rows.append(values[::2][:1] + values[1::2])
    if len(rows) < 10:
        raise LoopError(f"{path.name}: {len(rows)} points")
    return rows


def loop_gain(voltage, current):
    """[frequency, magnitude, phase in degrees] from the two injections."""
    if len(voltage) != len(current):
        raise LoopError(f"the injections gave {len(voltage)} and {len(current)} points")
    rows = []
    unwrap = 0.0
    last = None
    for v_row, i_row in zip(voltage, current):
        if v_row[0] != i_row[0]:
            raise LoopError("the two injections ran on different frequencies")
        near, far = complex(v_row[1], v_row[2]), complex(v_row[3], v_row[4])
        through = complex(i_row[5], i_row[6])
        by_voltage = -near / far
        by_current = through / (1 - through)
        gain = (by_voltage * by_current - 1) / (by_voltage + by_current + 2)
        phase = math.degrees(math.atan2(gain.imag, gain.real))
        if last is not None:
            while phase + unwrap - last > 180:
                unwrap -= 360
            while phase + unwrap - last < -180:
                unwrap += 360
        last = phase + unwrap
        rows.append([v_row[0], abs(gain), last])
    return rows


def crossings(rows):
    """Phase margin at each frequency where the loop gain passes 0 dB."""
    found = []
    for (f0, m0, p0), (f1, m1, p1) in zip(rows, rows[1:]):
        if (m0 - 1) * (m1 - 1) < 0:
            share = math.log(m0) / (math.log(m0) - math.log(m1))
            frequency = math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))
            phase = p0 + share * (p1 - p0)
            found.append((frequency, 180 + phase))
    return found


def figures(rows):
    """The loop gain at the lowest frequency, and the frequency and phase margin at each 0 dB crossing."""
    low = rows[0][1]
    if low <= 1:
        raise LoopError(f"the loop gain at {rows[0][0]:g} Hz is {20 * math.log10(low):.1f} dB")
    if abs(rows[0][2]) > 90:
        raise LoopError(f"the loop gain's phase at {rows[0][0]:g} Hz is {rows[0][2]:.1f} degrees, so the loop "
                        "feeds back positively there")
    found = crossings(rows)
    if not found:
        raise LoopError("the loop gain never falls through 0 dB")
    lines = [f"loop_gain_db = {20 * math.log10(low):.3f}"]
    for frequency, margin in found:
        lines += [f"unity_mhz = {frequency / 1e6:.4f}", f"phase_margin_deg = {margin:.3f}"]
    return lines


def overshoot(rows):
    before = [v for t, v in rows if t < STEP_AT]
    after = [v for t, v in rows if t > STEP_AT]
    if not before or not after:
        raise LoopError("the step run has no points before or after the step")
    start, final = before[-1], after[-1]
    change = final - start
    if abs(change) < 1e-5:
        raise LoopError(f"REP moved {change * 1e3:.4f} mV on the step")
    peak = max(after) if change > 0 else min(after)
    return max(0.0, (peak - final) / change * 100)


def run():
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = (folder / "run.sp").read_text()
    cells = (folder / "cells.spice").read_text()
    body = circuit(deck)
    work = folder / "loop"

    # loop gain by voltage and current injection at the amplifier's input
    # The gate of the input device loads REP through its Miller capacitance, so a
    # voltage injection alone reads the loop without that load; the two injections
    # together give the loop gain with it (Middlebrook's double injection).
    work.mkdir(exist_ok=True)
    columns = {}
    for kind, (voltage, current) in (("voltage", (1, 0)), ("current", (0, 1))):
        cells_text = open_loop(cells, [f"VZ {BREAK} {INPUT_GATE} dc 0 ac {voltage}", f"IZ 0 {BREAK} dc 0 ac {current}"])
        (work / f"{kind}_cells.spice").write_text(cells_text)
        deck_text = body.replace("cells.spice", f"{kind}_cells.spice") + "\n".join([
            ".control", "set num_threads=1", "op", f"ac dec 40 {AC_START:g} {AC_STOP:g}",
            f"let near = v({INSTANCE}.{INPUT_GATE})", f"let far = v({INSTANCE}.{BREAK})",
            f"let through = i(v.{INSTANCE}.vz)",
            f"wrdata {kind}.data real(near) imag(near) real(far) imag(far) real(through) imag(through)",
            ".endc", ".end", ""])
        columns[kind] = read_columns(simulate(work, kind, deck_text), 6)
    print("\n".join(figures(loop_gain(columns["voltage"], columns["current"]))))

    # small step at the same point, loop closed
    # REP is read, not VBP. A step in series with the input reaches REP through the closed loop
    # alone, while VBP adds the replica stage's own response and can overshoot twice as far.
    step_cells = open_loop(cells, [f"VSTEP {BREAK} {INPUT_GATE} dc 0 pwl(0 0 {STEP_AT:g} 0 {STEP_AT + 1e-12:g} {STEP_V:g})"])
    (work / "step_cells.spice").write_text(step_cells)
    step = body.replace("cells.spice", "step_cells.spice") + "\n".join([
        ".control", "set num_threads=1", f"tran 0.2n {STEP_END:g} 0 0.2n",
        f"wrdata step.data v({INSTANCE}.{INPUT_GATE})", ".endc", ".end", ""])
    print(f"overshoot_pct = {overshoot(read_columns(simulate(work, 'step', step), 1)):.3f}")


def main():
    try:
        run()
    except (LoopError, OSError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"error: mcml_rbias loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
