#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# stability.py   phase margin of every linear loop of lahqo
# ---------------------------------------------------------------------------
"""Each loop is broken at one device terminal by a probe pair written into a copy of its cell
(Tian's method): a series voltage source from the driving node to the terminal and a shunt current
source into the driving node, both 0 at DC. Two ac runs, one injection each, give the loop gain
with the loading kept:

    Tv = (1 - vb) / vb       vb: terminal voltage, 1 V injected in series
    Ti = (1 - ib) / ib       ib: current into the terminal, 1 A injected into the driving node
    T  = (Tv Ti - 1) / (Tv + Ti + 2)

The whole IP is simulated at the nominal 5 MHz code in three states forced through rdy and rel:
held (nodes on their holds, tails open), closed (tails closed, nodes still held, the 0.5 us
between rdy and rel) and running (nodes released). In the running state the operating point is the oscillator's own DC equilibrium, with the amplitude loop at its
rail because nothing oscillates; the local loops do not depend on it.

Run through 'signoff sim' or 'signoff run': decks include $SIGNOFF_HEADER and a probed copy of
$SIGNOFF_NETLIST, and work in $SIGNOFF_DIR. Exits non-zero when a simulation or a measurement
fails.
"""

import os
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CODE = 70                  # the 5 MHz code at tt (benches/phase.sp)
SWEEP = "dec 100 1e3 1e10"

# ---------------------------------------------------------------------------
# Loops
# ---------------------------------------------------------------------------
# name, state, cell, device, terminal (d g s b), path of the cell's instance in the bench.
# The probe cuts the terminal off its node, so the break sits on the device's side of that net.

Loop = namedtuple("Loop", "name state cell device terminal path")

LOOPS = [
    Loop("vcm_held",     "held", "bias",    "xcl",  "g", "xdut.xbias"),
    Loop("vz_held",      "held", "bias",    "xaza", "g", "xdut.xbias"),
    Loop("vzh_held",     "held", "bias",    "xaha", "g", "xdut.xbias"),
    Loop("vzk_held",     "held", "bias",    "xaka", "g", "xdut.xbias"),
    Loop("vzlevel_held", "held", "bias",    "xh",   "g", "xdut.xbias"),
    Loop("vz_closed",    "closed", "bias",  "xaza", "g", "xdut.xbias"),
    Loop("vzh_closed",   "closed", "bias",  "xaha", "g", "xdut.xbias"),
    Loop("vzk_closed",   "closed", "bias",  "xaka", "g", "xdut.xbias"),
    Loop("vcm",          "run",  "bias",    "xcl",  "g", "xdut.xbias"),
    Loop("vz",           "run",  "bias",    "xaza", "g", "xdut.xbias"),
    Loop("vzh",          "run",  "bias",    "xaha", "g", "xdut.xbias"),
    Loop("vzk",          "run",  "bias",    "xaka", "g", "xdut.xbias"),
    Loop("vzlevel",      "run",  "bias",    "xh",   "g", "xdut.xbias"),
    Loop("cdu1_p",       "run",  "cdu",     "xap",  "g", "xdut.xcore.x1.xcdu"),
    Loop("cdu1_n",       "run",  "cdu",     "xan",  "g", "xdut.xcore.x1.xcdu"),
    Loop("cdu2_p",       "run",  "cdu",     "xap",  "g", "xdut.xcore.x2.xcdu"),
    Loop("cdu2_n",       "run",  "cdu",     "xan",  "g", "xdut.xcore.x2.xcdu"),
    Loop("cdu3_p",       "run",  "cdu",     "xap",  "g", "xdut.xcore.x3.xcdu"),
    Loop("cdu3_n",       "run",  "cdu",     "xan",  "g", "xdut.xcore.x3.xcdu"),
    Loop("rect_p",       "run",  "ampl_hw", "xa1",  "g", "xdut.xampl.xhp"),
    Loop("rect_n",       "run",  "ampl_hw", "xa1",  "g", "xdut.xampl.xhn"),
    Loop("zcd",          "run",  "zcd",     "xa1",  "g", "xdut.xzcd"),
    Loop("servo_node2",  "run",  "servo",   "xa1",  "g", "xdut.xsva"),
    Loop("servo_node1",  "run",  "servo",   "xa2",  "g", "xdut.xsvb"),
]

TERMINALS = {"d": 1, "g": 2, "s": 3, "b": 4}
STATES = {"held": ("0", "0"), "closed": ("{vdd}", "0"), "run": ("{vdd}", "{vdd}")}


# ---------------------------------------------------------------------------
# Loop gain and margin
# ---------------------------------------------------------------------------

def loop_gain(vb, ib):
    """Loop gain from the voltage-injection and current-injection runs (complex arrays)."""
    vb = np.asarray(vb, dtype=complex)
    ib = np.asarray(ib, dtype=complex)
    if vb.shape != ib.shape or vb.size == 0:
        raise ValueError("the two injection runs differ in length or are empty")
    if np.any(vb == 0) or np.any(ib == 0) or not np.all(np.isfinite(vb)) or not np.all(np.isfinite(ib)):
        raise ValueError("an injection run holds a zero or a non-finite point")
    tv = (1 - vb) / vb
    ti = (1 - ib) / ib
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(freq, gain):
    """(margin in degrees, unity-gain frequency in Hz or None).

    The margin is the least over every unity-gain crossing of 180 - |phase|, the phase wrapped to
    (-180, 180]. With no crossing it is the phase at the highest gain, never above 0, so a loop
    whose gain never reaches one in the sweep can never pass. A loop with gain above one and a
    phase beyond 90 degrees at the lowest frequency is positive feedback at DC (it latches): its
    margin is minus that phase.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.size < 2 or freq.shape != gain.shape or np.any(np.diff(freq) <= 0):
        raise ValueError("the sweep is too short or not in rising frequency")
    level = np.log(np.abs(gain))
    phase = np.degrees(np.angle(gain))
    if level[0] > 0 and abs(phase[0]) > 90:
        return -abs(float(phase[0])), None
    margins = []
    for k in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
        share = level[k] / (level[k] - level[k + 1])
        step = (phase[k + 1] - phase[k] + 180) % 360 - 180
        at = (phase[k] + share * step + 180) % 360 - 180
        unity = float(np.exp(np.log(freq[k]) + share * (np.log(freq[k + 1]) - np.log(freq[k]))))
        margins.append((180 - abs(at), unity))
    if not margins:
        return min(float(phase[np.argmax(level)]), 0.0), None
    return min(margins)


def read_complex(path):
    """Frequency and one complex vector from an ngspice wrdata file (frequency, real, imaginary)."""
    try:
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as cause:
        raise ValueError(f"{path}: unreadable ({cause})") from cause
    if rows.shape[0] < 2 or rows.shape[1] != 3 or not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: expected frequency, real and imaginary on every row")
    return rows[:, 0], rows[:, 1] + 1j * rows[:, 2]


def margin_from_files(voltage_file, current_file):
    freq, vb = read_complex(voltage_file)
    freq_i, ib = read_complex(current_file)
    if freq.shape != freq_i.shape or not np.allclose(freq, freq_i):
        raise ValueError(f"{voltage_file}, {current_file}: the two runs have different sweeps")
    return phase_margin(freq, loop_gain(vb, ib))


# ---------------------------------------------------------------------------
# Probed netlist
# ---------------------------------------------------------------------------

def probe_name(loop):
    return f"stb_{loop.device}_{loop.terminal}"


def sizes(words):
    """w and l of a device line, as numbers where they are numbers."""
    found = dict(word.lower().split("=", 1) for word in words if "=" in word)
    try:
        return tuple(round(float(found[key]), 6) for key in ("w", "l"))
    except (KeyError, ValueError):
        return (found.get("w"), found.get("l"))


def gate_signature(words):
    """What identifies a device in an extraction, which renames it: model, gate, the drain and
    source as a pair (either way round), w and l."""
    return (words[5].lower(), words[2].lower(), frozenset((words[1].lower(), words[3].lower())), *sizes(words))


def netlist_lines(text):
    """(cell, head, words, line) for each line: the enclosing .subckt's name (None outside one,
    still set on its .ends line) and the first word in lower case."""
    cell = None
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1:
            cell = words[1].lower()
        yield cell, head, words, line
        if head == ".ends":
            cell = None


def schematic_line(cell, device, schematic):
    """The device's line in its cell's schematic text."""
    for owner, head, words, _ in netlist_lines(schematic):
        if owner == cell and head == device:
            return words
    return None


def insert_probes(text, loops, schematic=None):
    """The netlist with a dormant probe pair at every loop's break, inside its cell's definition.

    A drawn cell's extraction renames its devices, so a gate break that finds no device by name
    takes every device of the cell whose model, gate, drain-source pair, w and l equal those of
    the named device in the schematic (schematic: a function from a cell's name to its text)."""
    wanted = {(loop.cell.lower(), loop.device.lower(), loop.terminal) for loop in loops}
    by_name = {(cell, head) for cell, head, _, _ in netlist_lines(text)
               if any((cell, head) == key[:2] for key in wanted)}

    signatures = {}
    for key in wanted:
        if key[:2] in by_name or schematic is None:
            continue
        if key[2] != "g":
            raise ValueError(f"device {key[1]} of cell {key[0]} is not in the netlist, and only a gate can be found by its nets")
        words = schematic_line(key[0], key[1], schematic(key[0]))
        if words is None or len(words) < 6:
            raise ValueError(f"device {key[1]} is in neither the netlist nor the schematic of cell {key[0]}")
        signatures[key] = gate_signature(words)

    found = set()
    pending = []
    out = []
    for cell, head, words, line in netlist_lines(text):
        if head == ".ends":
            out.extend(pending)
            pending = []
        elif head != ".subckt":
            for key in wanted:
                if key in signatures:
                    if cell != key[0] or len(words) < 6 or gate_signature(words) != signatures[key]:
                        continue
                elif (cell, head) != key[:2]:
                    continue
                elif key in found:
                    raise ValueError(f"device {key[1]} appears twice in cell {key[0]}")
                index = TERMINALS[key[2]]
                if len(words) <= index + 1:
                    raise ValueError(f"device {key[1]} in cell {key[0]} has too few terminals on its line")
                probe = f"stb_{key[1]}_{key[2]}"
                if key not in found:
                    node = words[index]
                    pending += [f"v{probe} {probe} {node} dc 0 ac 0", f"i{probe} 0 {node} dc 0 ac 0"]
                words[index] = probe
                line = " ".join(words)
                found.add(key)
        out.append(line)
    missing = wanted - found
    if missing:
        raise ValueError("no device to probe: " + ", ".join(f"{c}.{d}" for c, d, _ in sorted(missing)))
    return "\n".join(out) + "\n"


def schematic_of(cell):
    return (ROOT / "cells" / f"{cell}.sp").read_text()


def top_levels():
    """cdta, core and lahqo as written, without their .include lines (the leaves come from the netlist)."""
    parts = []
    for name in ("cdta", "core", "lahqo"):
        text = (ROOT / "cells" / f"{name}.sp").read_text()
        parts.append("\n".join(line for line in text.splitlines() if not line.lower().startswith(".include")))
    return "\n".join(parts) + "\n"


def force_rdy(text):
    """rdy, rel and relb held by the bench at the state's levels, by sources in the copy of the top."""
    out, done = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".ends" and len(words) > 1 and words[1].lower() == "lahqo":
            out.append("vstb_rdy rdy vss dc {rdy_level}")
            out.append("vstb_rel rel vss dc {rel_level}")
            out.append("vstb_relb relb vss dc {vdd-rel_level}")
            done = True
        out.append(line)
    if not done:
        raise ValueError("no lahqo cell to force rdy in")
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def env(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"stability.py: ${name} is not set: run it through 'signoff sim' or 'signoff run'")
    return value


def deck(state, loops, netlist):
    lines = [
        f"* lahqo stability, state {state}",
        f".include {env('SIGNOFF_HEADER')}",
        f".include {netlist}",
        f".param rdy_level={STATES[state][0]} rel_level={STATES[state][1]}",
        f".param code={CODE}",
        f".include {ROOT}/benches/lib/code.sp",
        "vdd vdd 0 {vdd}",
        "vref vrefs 0 {vdd}",
        "iref vrefs iref 10u",
        "ven en 0 {vdd}",
        "xdut vdd 0 iref en d0 d1 d2 d3 d4 d5 d6 d7 io1 io2 io3 io4 osc vcm osc_en lahqo",
        "vhalf half 0 {vdd/2}",
    ]
    for k in range(1, 5):
        lines += [f"rl{k} io{k} half 500", f"cl{k} io{k} half 1p"]
    lines += [
        "cosc osc 0 5f",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
    ]
    for loop in loops:
        probe = probe_name(loop)
        source = f"v.{loop.path}.v{probe}"
        shunt = f"i.{loop.path}.i{probe}"
        lines += [
            f"alter @{source}[acmag]=1",
            f"ac {SWEEP}",
            f"wrdata {loop.name}_v.txt v({loop.path}.{probe})",
            f"alter @{source}[acmag]=0",
            f"alter @{shunt}[acmag]=1",
            f"ac {SWEEP}",
            f"wrdata {loop.name}_i.txt i({source})",
            f"alter @{shunt}[acmag]=0",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ngspice(path):
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    text = done.stdout + done.stderr
    path.with_suffix(".log").write_text(text)
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|singular matrix|no such vector"
                        r"|simulation\(s\) aborted|Gmin stepping failed|source stepping failed", line)]
    if done.returncode != 0 or bad:
        sys.exit(f"stability.py: ngspice failed on {path.name} (exit {done.returncode}): {'; '.join(bad[:3])}")


def main():
    folder = Path(env("SIGNOFF_DIR"))
    chosen = os.environ.get("LAHQO_LOOPS")
    if chosen:
        names = chosen.split(",")
        unknown = [name for name in names if name not in {loop.name for loop in LOOPS}]
        if unknown:
            sys.exit(f"stability.py: no loop named {', '.join(unknown)}")
        LOOPS[:] = [loop for loop in LOOPS if loop.name in names]
    text = insert_probes(Path(env("SIGNOFF_NETLIST")).read_text() + top_levels(), LOOPS, schematic_of)
    netlist = folder / "probed.spice"
    netlist.write_text(force_rdy(text))

    margins = {}
    for state in STATES:
        loops = [loop for loop in LOOPS if loop.state == state]
        if not loops:
            continue
        path = folder / f"stability_{state}.sp"
        path.write_text(deck(state, loops, netlist.name))
        ngspice(path)
        for loop in loops:
            try:
                margin, unity = margin_from_files(folder / f"{loop.name}_v.txt", folder / f"{loop.name}_i.txt")
            except ValueError as cause:
                sys.exit(f"stability.py: loop {loop.name}: {cause}")
            margins[loop.name] = margin
            print(f"pm_{loop.name}_deg = {margin:.4g}")
            if unity is not None:
                print(f"ugf_{loop.name}_mhz = {unity / 1e6:.4g}")
    worst = min(margins, key=margins.get)
    print(f"stability.py: least margin in loop {worst}", file=sys.stderr)
    print(f"pm_min_deg = {margins[worst]:.4g}")


if __name__ == "__main__":
    main()
