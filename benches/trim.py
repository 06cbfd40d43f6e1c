#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim.py  trim bench: search, then runs from enable at three codes
# ----------------------------------------------------------------------------

import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ---- Search timing -----------------------------------------------------------
# The RTL takes these with -P, so the bench states them once.
F_CLK    = 40e6
WINDOW   = 400
SETTLE   = 80
TARGET   = 100
MAXCOUNT = 300
TEN      = 1e-6                          # enable edge

# The search starts once the amplitude has settled, never at rdy: a start dip or node DC at the
# comparator then costs the first window its edges and keeps the top bit. The worst t90 of the
# first release was 8.83 us (ss_hot), and the cycle peaks hold within 1 % about 5 us later.
T_START    = TEN + 14e-6
STEP_S     = (SETTLE + 1 + WINDOW) / F_CLK
SEARCH_END = T_START + 8 * STEP_S + 0.2e-6

# ---- Runs from enable --------------------------------------------------------
RUN_END     = 36e-6
# Against 2 ns at tt (code 69), 4 ns moved f by -0.09 %, THD by 0.01 dB, the phase error by
# 0.003 deg and the amplitude by -0.07 %, for 38 % fewer iterations. In the search deck 4 ns costs
# the same iterations as 8 ns, because the comparator edges then cut fewer steps.
TMAX        = "4n"
TMAX_SEARCH = "4n"
JOBS        = int(os.environ.get("LAHQO_JOBS", "3"))

# ---- Stimulus ----------------------------------------------------------------
R_LOGIC = 1.5e3                          # output resistance of the bench's logic drivers
C_PIN   = 10e-15                         # logic input pin of the search

# Drain currents of the tail switches carry the whole tails (design review R2, R3).
TAILS = {f"it{n}_ua": f"@m.xdut.xt{n}.msky130_fd_pr__nfet_01v8[id]" for n in (1, 2, 3)}

# Node DC against vz, and the outputs' DC, over the settled window
NODES = {"v1dc": "v(xdut.node1)-v(xdut.vz)", "v2dc": "v(xdut.node2)-v(xdut.vz)"}
MEANS = ["idd_ma=i(vdd)*-1e3", "v1dc_mv=v1dc*1e3", "v2dc_mv=v2dc*1e3",
         *[f"io{n}dc_ua=i(vio{n})*1e6" for n in (1, 2, 3, 4)],
         *[f"{key}={vector}*1e6" for key, vector in TAILS.items()]]

FIGURES = ("t90_us", "overshoot_pct", "thd_dbc", "phase_err_deg", "amp_ua", "amp_ratio_db", "idd_ma", "t_rdy_us",
           "delta_pct", "it1_ua", "it2_ua", "it3_ua", "v1dc_mv", "v2dc_mv",
           "io1dc_ua", "io2dc_ua", "io3dc_ua", "io4dc_ua")


class TrimError(Exception):
    """A run or a measurement that cannot give its figures; the message names the cause."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise TrimError(f"${name} is not set: run it through 'signoff sim' or 'signoff run'")
    return value


# ---- Pure steps --------------------------------------------------------------

def nearest(frequencies, target_mhz=5.0):
    """The code whose frequency lies nearest the target; the lower code on a tie."""
    if not frequencies:
        raise TrimError("no code gave a frequency")
    return min(sorted(frequencies), key=lambda code: abs(frequencies[code] - target_mhz))


def neighbours(code):
    """The search's choice and its two neighbours inside 0..255."""
    return sorted({min(255, max(0, code + step)) for step in (-1, 0, 1)})


def code_of(levels, vdd):
    """The code on the pins d0..d7 from their levels (d0 first)."""
    if len(levels) != 8:
        raise TrimError(f"{len(levels)} code pins, 8 expected")
    return sum(1 << bit for bit, level in enumerate(levels) if level > vdd / 2)


def value(text, name):
    """The last 'name = number' line of a log."""
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
    if not found:
        raise TrimError(f"ngspice printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise TrimError(f"{name} = {found[-1]} is not a number (a failed measure)") from None


def figures_of(text):
    """The figures of tools/wave.py's output."""
    figures = {}
    for line in text.splitlines():
        key, sign, number = line.partition(" = ")
        if not sign:
            raise TrimError(f"wave.py printed a line that is not a figure: {line!r}")
        try:
            figures[key] = float(number)
        except ValueError:
            raise TrimError(f"wave.py printed {line!r}") from None
    if "f_mhz" not in figures:
        raise TrimError("wave.py printed no f_mhz")
    return figures


# ---- Simulation --------------------------------------------------------------

def ngspice(deck_path):
    """Run a deck in its folder; the log text."""
    log = deck_path.with_suffix(".log")
    done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)

    # d_cosim cannot take Icarus back when ngspice rejects a time step, so the logic sees that
    # input late by at most one rejected step. Under half the 25 ns clock period an osc edge
    # (half-periods of 37 ns and more at 12 MHz) can only move across a window's end, which is the count's
    # own quantisation. A larger reversal fails the run.
    reversals = [float(a) - float(b) for a, b in re.findall(r"time reversal \((\S+)->(\S+)\) in Icarus Shim VPI", text)]
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|no such vector", line)
           and "in Icarus Shim VPI" not in line]
    if reversals and max(reversals) > 0.5 / F_CLK:
        bad.append(f"a cosim time reversal of {max(reversals) * 1e9:.3g} ns, over half the clock period")
    if done.returncode != 0 or bad:
        raise TrimError(f"ngspice failed on {deck_path.name} (exit {done.returncode}): {'; '.join(bad[:3])}")
    if reversals:
        print(f"cosim_reversals = {len(reversals)}")
        print(f"cosim_reversal_max_ns = {max(reversals) * 1e9:.4g}")
    return text


def head(title):
    return "\n".join([
        f"* {title}",
        f".include {env('SIGNOFF_HEADER')}",
        f".include {env('SIGNOFF_NETLIST')}",
        f".include {ROOT}/cells/lahqo.sp",
        f".param ten={TEN} toff=1 ton2=2",
        f".include {ROOT}/benches/lib/harness.sp",
    ])


def search(folder):
    """The search closed round the transistors: (code, failed, enable to done in us)."""
    vvp = folder / "trim.vvp"   # lower case: ngspice lowers the case of sim_args paths
    params = [f"-Ptrim_search.{name}={number}" for name, number in
              (("WINDOW", WINDOW), ("SETTLE", SETTLE), ("TARGET", TARGET), ("MAXCOUNT", MAXCOUNT))]
    done = subprocess.run(["iverilog", "-g2012", *params, "-o", str(vvp), str(ROOT / "rtl/trim_search.sv")],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise TrimError(f"iverilog failed: {done.stderr.strip()[:300]}")

    vdd = float(env("SIGNOFF_VDD"))
    at = SEARCH_END - 10e-9
    bits = " ".join(f"c{n}" for n in range(7, -1, -1))
    drives = " ".join(f"d{n}s" for n in range(7, -1, -1))
    deck = folder / "search.sp"
    deck.write_text("\n".join([
        head("trim search closed round the transistors"),
        "",
        "* bench logic: reset and one start pulse through a driver's resistance",
        f"vrst rsts 0 pwl(0 0 0.5u 0 0.501u {vdd})",
        f"rrst rsts rstn {R_LOGIC:g}",
        f"crst rstn 0 {C_PIN:g}",
        f"vstart starts 0 pwl(0 0 {T_START:g} 0 {T_START + 1e-9:g} {vdd} {T_START + 100e-9:g} {vdd} {T_START + 101e-9:g} 0)",
        f"rstart starts startv {R_LOGIC:g}",
        f"cstart startv 0 {C_PIN:g}",
        "",
        "* search logic",
        "* The clock meets only the logic model, so it stays digital. An analog clock through a",
        "* driver's resistance doubled the run time for its time points at every edge.",
        "aclk 0 clk_d clk40",
        f".model clk40 d_osc cntl_array=[-1 1] freq_array=[{F_CLK:g} {F_CLK:g}] duty_cycle=0.5 init_phase=0 "
        "rise_delay=1e-11 fall_delay=1e-11",
        "ain [rstn startv osc] [rstn_d start_d osc_d] bin",
        f".model bin adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-11 fall_delay=1e-11",
        f"alogic [clk_d rstn_d start_d osc_d] [{bits} busy_d done_d fail_d] search",
        '.model search d_cosim simulation="ivlng" sim_args=["trim.vvp"]',
        f"aout [{bits} busy_d done_d fail_d] [{drives} busy done fail] bout",
        f".model bout dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=1n t_fall=1n",
        *[f"rd{n} d{n}s d{n} {R_LOGIC:g}" for n in range(8)],
        "* the comparator runs while the search is busy",
        f"rosce busy osc_en {R_LOGIC:g}",
        "",
        ".save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(done) v(fail) v(busy) i(vio1)",
        f".tran 1n {SEARCH_END:g} 0 {TMAX_SEARCH}",
        ".control",
        "run",
        *[f"meas tran b{n} find v(d{n}) at={at:g}" for n in range(8)],
        f"meas tran done_v find v(done) at={at:g}",
        f"meas tran fail_v find v(fail) at={at:g}",
        f"meas tran t_done when v(done)={vdd / 2} rise=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata search.txt i(vio1) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(done)",
        ".endc",
        ".end",
    ]) + "\n")
    text = ngspice(deck)
    code = code_of([value(text, f"b{n}") for n in range(8)], vdd)
    if value(text, "done_v") < vdd / 2:
        return code, True, None
    failed = value(text, "fail_v") > vdd / 2
    return code, failed, (value(text, "t_done") - TEN) * 1e6


def from_enable(folder, code):
    """A run from enable at a fixed code: its figures."""
    vdd = float(env("SIGNOFF_VDD"))
    name = f"code{code}"
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([
        head(f"from enable at code {code}"),
        f".param code={code}",
        f".include {ROOT}/benches/lib/code.sp",
        ".save i(vio1) i(vio2) i(vio3) i(vio4) i(vdd) v(xdut.rdy) v(xdut.node1) v(xdut.node2) v(xdut.vz) "
        + " ".join(TAILS.values()),
        f".tran 1n {RUN_END:g} 0 {TMAX}",
        ".control",
        "run",
        f"meas tran t_rdy when v(xdut.rdy)={vdd / 2} rise=1",
        *[f"let {key} = {expression}" for key, expression in NODES.items()],
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt i(vio1) i(vio2) i(vio3) i(vio4) i(vdd) {' '.join(NODES)} " + " ".join(TAILS.values()),
        ".endc",
        ".end",
    ]) + "\n")
    text = ngspice(deck)
    t_rdy = (value(text, "t_rdy") - TEN) * 1e6
    done = subprocess.run([sys.executable, str(ROOT / "tools/wave.py"), str(folder / f"{name}.txt"),
                           "--a", "i(vio1)", "--b", "i(vio2)", "--from", f"{TEN:g}", "--end", f"{RUN_END:g}",
                           *[option for mean in MEANS for option in ("--mean", mean)]],
                          capture_output=True, text=True)
    (folder / f"{name}.wave.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise TrimError(f"code {code}: {done.stderr.strip()}")
    figures = figures_of(done.stdout)
    figures["t_rdy_us"] = t_rdy
    figures["delta_pct"] = (figures["it1_ua"] / figures["it2_ua"] - 1) * 100   # R3: CDTA1's tail against I_T
    return figures


def attempt(folder, code):
    try:
        return code, from_enable(folder, code), ""
    except TrimError as error:
        return code, None, str(error)


def main():
    try:
        folder = Path(env("SIGNOFF_DIR"))
        code, failed, t_trim = search(folder)
        print(f"search_code = {code}")
        print(f"search_fail = {int(failed)}")
        if t_trim is not None:
            print(f"t_trim_us = {t_trim:.6g}")
        if failed:
            raise TrimError("the trim search did not end" if t_trim is None else
                            "the trim search ended with fail set (a window with no osc edge, or a chattering osc)")

        codes = neighbours(code)
        with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
            results = list(pool.map(lambda one: attempt(folder, one), codes))
        measured = {}
        for one, figures, cause in results:
            if figures:
                measured[one] = figures
            else:
                print(f"trim.py: {cause}", file=sys.stderr)
                if one == code:
                    raise TrimError(f"the search's own code {one} gave no figures")

        best = nearest({one: figures["f_mhz"] for one, figures in measured.items()})
    except TrimError as error:
        sys.exit(f"trim.py: {error}")

    for one in codes:
        if one in measured:
            side = "lower" if one < code else "upper" if one > code else "chosen"
            print(f"f_{side}_mhz = {measured[one]['f_mhz']:.6g}")
    figures = measured[best]
    print(f"f_mhz = {figures['f_mhz']:.6g}")
    print(f"code = {best}")
    for key in FIGURES:
        if key in figures:
            print(f"{key} = {figures[key]:.6g}")


if __name__ == "__main__":
    main()
