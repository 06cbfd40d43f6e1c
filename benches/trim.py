#!/usr/bin/env python3
"""lahqo trim bench: the product's power-up at one corner, run by the sign-off as a command bench.

1. Search run: enable at TEN; the oscillator starts and settles; at T_START the SystemVerilog trim
   search (rtl/trim_search.sv, compiled with Icarus, in ngspice's d_cosim with simulation="ivlng")
   starts, counting the comparator's osc edges and driving the code pins d0..d7, closed round the
   transistor circuit. The run ends when the search has had time for its eight steps.
2. Runs from enable at the chosen code and its two neighbours, each read by tools/wave.py.

Prints f_mhz (the neighbour nearest 5 MHz) and, at that code: code, t90_us, overshoot_pct,
thd_dbc, phase_err_deg, amp_ua, amp_ratio_db, idd_ma (positive, analog supply only), t_rdy_us
(enable to rdy, design review R5), the three tail currents it1_ua, it2_ua, it3_ua (R2) and the
settled delta_pct = it1/it2 - 1 (R3); and the search's own search_code and search_fail.

Decks include $SIGNOFF_HEADER (models, temperature, vdd) and $SIGNOFF_NETLIST (the leaf cells), then
the levels above them (cells/lahqo.sp, whose copies of the leaves ngspice ignores as redefinitions).
Works in $SIGNOFF_DIR. Exits non-zero when a simulation or a measurement fails.
"""

import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
F_CLK = 40e6
WINDOW, SETTLE, TARGET, MAXCOUNT = 800, 80, 100, 300   # passed to the RTL with -P, so the bench states them once
TEN = 1e-6                  # enable edge
T_START = 12e-6             # search start: after start-up (t90 about 6 us at tt)
STEP_S = (SETTLE + WINDOW) / F_CLK
SEARCH_END = T_START + 8 * STEP_S + 2e-6
RUN_END = 36e-6             # runs from enable: start, 5 us of settling and the measured cycles
# Tail currents: drain currents of the top's tail switches, which carry the whole tails (R2, R3).
TAILS = {f"it{n}_ua": f"@m.xdut.xt{n}.msky130_fd_pr__nfet_01v8[id]" for n in (1, 2, 3)}
TMAX = "2n"                 # about 100 points a cycle at 5 MHz: the runs at the code (THD)
TMAX_SEARCH = "8n"          # the search counts edges only; 8 ns moved f by 0.3 % against 2 ns at tt
JOBS = int(os.environ.get("LAHQO_JOBS", "3"))   # the three neighbour runs, one ngspice thread each


def env(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"trim.py: ${name} is not set: run it through 'signoff sim' or 'signoff run'")
    return value


def ngspice(deck_path):
    """Run a deck in its folder; return the log text, or exit with the cause."""
    log = deck_path.with_suffix(".log")
    done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    # d_cosim cannot take Icarus back when ngspice rejects a time step: ngspice reports each case as
    # "Error: time reversal (t1->t2) in Icarus Shim VPI!" and the logic sees that input t1 - t2 late
    # (at most one rejected step, under TMAX_SEARCH). Moved by less than half the 25 ns clock period,
    # an osc edge (half-periods of 55 ns and more) can neither merge with nor pass another; only an
    # edge at a window's end can change windows: +-1 count, the count's own quantisation. Beyond
    # that the run fails. The count and the largest are printed.
    reversals = [float(a) - float(b) for a, b in re.findall(r"time reversal \((\S+)->(\S+)\) in Icarus Shim VPI", text)]
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|no such vector", line)
           and "in Icarus Shim VPI" not in line]
    if reversals and max(reversals) > 0.5 / F_CLK:
        bad.append(f"a cosim time reversal of {max(reversals) * 1e9:.3g} ns, over half the clock period")
    if done.returncode != 0 or bad:
        sys.exit(f"trim.py: ngspice failed on {deck_path.name} (exit {done.returncode}): {'; '.join(bad[:3])}")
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


def value(text, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
    if not found:
        sys.exit(f"trim.py: ngspice printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        sys.exit(f"trim.py: {name} = {found[-1]} is not a number (a failed measure)")


def search(folder):
    """The search closed round the transistors; returns (code, fail)."""
    vvp = folder / "trim.vvp"   # a lower-case name in the run folder: ngspice lowers sim_args paths
    params = [f"-Ptrim_search.{name}={number}" for name, number in
              (("WINDOW", WINDOW), ("SETTLE", SETTLE), ("TARGET", TARGET), ("MAXCOUNT", MAXCOUNT))]
    done = subprocess.run(["iverilog", "-g2012", *params, "-o", str(vvp), str(ROOT / "rtl/trim_search.sv")],
                          capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"trim.py: iverilog failed: {done.stderr.strip()[:300]}")
    vdd = float(env("SIGNOFF_VDD"))
    bits = " ".join(f"c{n}" for n in range(7, -1, -1))
    pins = " ".join(f"d{n}" for n in range(7, -1, -1))
    deck = folder / "search.sp"
    deck.write_text("\n".join([
        head("trim search closed round the transistors"),
        "* Logic: 40 MHz bench clock; reset released at 0.5 us; one start pulse after start-up.",
        "aclk 0 clk_d clk40",
        f".model clk40 d_osc cntl_array=[-1 1] freq_array=[{F_CLK:g} {F_CLK:g}] duty_cycle=0.5 init_phase=0 rise_delay=1e-11 fall_delay=1e-11",
        f"vrst rstn 0 pwl(0 0 0.5u 0 0.501u {vdd})",
        f"vstart startv 0 pwl(0 0 {T_START:g} 0 {T_START + 1e-9:g} {vdd} {T_START + 100e-9:g} {vdd} {T_START + 101e-9:g} 0)",
        "ain [rstn startv osc] [rstn_d start_d osc_d] bin",
        f".model bin adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-11 fall_delay=1e-11",
        f"alogic [clk_d rstn_d start_d osc_d] [{bits} busy_d done_d fail_d] search",
        '.model search d_cosim simulation="ivlng" sim_args=["trim.vvp"]',
        f"aout [{bits} busy_d done_d fail_d] [{pins} busy done fail] bout",
        f".model bout dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=1n t_fall=1n",
        ".save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(done) v(fail) v(busy) i(vio1)",
        f".tran 1n {SEARCH_END:g} 0 {TMAX_SEARCH}",
        ".control",
        "run",
        *[f"meas tran b{n} find v(d{n}) at={SEARCH_END:g}" for n in range(8)],
        f"meas tran done_v find v(done) at={SEARCH_END:g}",
        f"meas tran fail_v find v(fail) at={SEARCH_END:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata search.txt i(vio1) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)",
        ".endc",
        ".end",
    ]) + "\n")
    text = ngspice(deck)
    levels = [value(text, f"b{n}") for n in range(8)]
    code = sum(1 << n for n, level in enumerate(levels) if level > vdd / 2)
    done_v, fail_v = value(text, "done_v"), value(text, "fail_v")
    return code, done_v < vdd / 2 or fail_v > vdd / 2


def from_enable(folder, code):
    """A run from enable at a fixed code; returns the figures that tools/wave.py prints."""
    vdd = float(env("SIGNOFF_VDD"))
    name = f"code{code}"
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([
        head(f"from enable at code {code}"),
        f".param code={code}",
        f".include {ROOT}/benches/lib/code.sp",
        ".save i(vio1) i(vio2) i(vdd) v(xdut.rdy) " + " ".join(TAILS.values()),
        f".tran 1n {RUN_END:g} 0 {TMAX}",
        ".control",
        "run",
        f"meas tran t_rdy when v(xdut.rdy)={vdd / 2} rise=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt i(vio1) i(vio2) i(vdd) " + " ".join(TAILS.values()),
        ".endc",
        ".end",
    ]) + "\n")
    text = ngspice(deck)
    figures = {"t_rdy_us": (value(text, "t_rdy") - TEN) * 1e6}
    done = subprocess.run([sys.executable, str(ROOT / "tools/wave.py"), str(folder / f"{name}.txt"), "--a", "i(vio1)", "--b", "i(vio2)",
                           "--from", f"{TEN:g}", "--end", f"{RUN_END:g}", "--mean", "idd_ma=i(vdd)*-1e3",
                           *[option for key, vector in TAILS.items() for option in ("--mean", f"{key}={vector}*1e6")]],
                          capture_output=True, text=True)
    (folder / f"{name}.wave.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        return code, None, done.stderr.strip()
    for line in done.stdout.splitlines():
        key, _, number = line.partition(" = ")
        figures[key] = float(number)
    # Settled delta (R3): CDTA1's tail against CDTA2's, which is the DAC's I_T.
    figures["delta_pct"] = (figures["it1_ua"] / figures["it2_ua"] - 1) * 100
    return code, figures, ""


def main():
    folder = Path(env("SIGNOFF_DIR"))
    code, failed = search(folder)
    print(f"search_code = {code}")
    print(f"search_fail = {int(failed)}")
    if failed:
        sys.exit("trim.py: the trim search ended with fail set, or did not end")
    codes = sorted({min(255, max(0, code + step)) for step in (-1, 0, 1)})
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(lambda one: from_enable(folder, one), codes))
    measured = {one: figures for one, figures, _ in results if figures}
    for one, figures, cause in results:
        if not figures:
            print(f"trim.py: code {one}: {cause}", file=sys.stderr)
            if one == code:
                sys.exit(f"trim.py: the search's own code {one} gave no figures: {cause}")
    best = min(measured, key=lambda one: abs(measured[one]["f_mhz"] - 5.0))
    figures = measured[best]
    for one in codes:
        if one in measured:
            print(f"f_{'lower' if one < code else 'upper' if one > code else 'chosen'}_mhz = {measured[one]['f_mhz']:.6g}")
    print(f"f_mhz = {figures['f_mhz']:.6g}")
    print(f"code = {best}")
    for key in ("t90_us", "overshoot_pct", "thd_dbc", "phase_err_deg", "amp_ua", "amp_ratio_db", "idd_ma", "t_rdy_us",
                "delta_pct", "it1_ua", "it2_ua", "it3_ua"):
        if key in figures:
            print(f"{key} = {figures[key]:.6g}")


if __name__ == "__main__":
    main()
