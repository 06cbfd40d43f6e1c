#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise.py  close-in amplitude noise of io1, estimated from .noise
# ----------------------------------------------------------------------------
"""An estimate, not a simulation of the oscillator's noise: ngspice has no periodic noise analysis.

Inside the amplitude loop's band the loop holds CDTA3's rectified sense copy equal to its
reference, so the relative noise of the reference current (iamp of the bias cell) becomes the
relative amplitude noise of io1: S_m = S_iamp / I_amp^2, and the single-sideband AM noise is
S_m / 2. Outside the loop, CDTA3's xf copy adds its own noise to io1; near f0 half of it is
amplitude noise, S_xf / I_pk^2 relative to a carrier of I_pk. The loop nodes' noise currents
at f0 (CDU z outputs and OTA outputs into the CDUs) are listed for reference.
"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model")]

import oscillator                             # noqa: E402

CODE     = 70
OFFSETS  = (1e3, 1e4, 1e5)                    # Hz from the carrier
F0       = 5e6
SWEEP    = "dec 10 100 1e7"
IO1_PK   = 2 * oscillator.AMPLITUDE


class NoiseError(Exception):
    """A run or a reading that cannot give the estimate."""


def head(run, title, vdd):
    # KLU breaks .noise, and the kit header selects it, so the sparse solver is set again after it
    return [
        f"* {title}",
        f".include {run / 'header.spice'}",
        f".include {run / 'cells.spice'}",
        ".options sparse",
        f"vs vdd 0 dc {vdd} ac 1",
        f"vrefb vrefb 0 {vdd}",
        f"irefb vrefb irefb {{10u - ({vdd} - 0.7) / 10Meg}}",
        "rrefb vrefb irefb 10Meg",
        "xb irefb vdd rdyb vcm vz vzh vzk vbn vbnc vbp vbpc iamp idac vdd 0 bias",
        "evcm3 vcm3 0 vcm 0 1",
    ]


def noise_run(folder, name, lines, sense, source):
    """Output noise density (A/sqrt(Hz)) of the current through `sense`, read through a 1 Ohm CCVS."""
    deck = folder / f"{name}_noise.sp"
    deck.write_text("\n".join(lines + [
        f"hsense sense 0 {sense} 1",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        f"let dc_current = i({sense})",
        "print dc_current",
        f"noise v(sense) {source} {SWEEP}",
        "setplot noise1",
        f"wrdata {name}_noise.txt onoise_spectrum",
        ".endc",
        ".end",
    ]) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(text)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|no such vector", text):
        raise NoiseError(f"ngspice failed on {deck.name}")
    if "Using KLU" in text:
        raise NoiseError(f"{deck.name} ran on KLU, which breaks .noise")
    found = re.findall(r"(?m)^dc_current\s*=\s*(\S+)", text)
    if not found:
        raise NoiseError(f"{deck.name}: no DC current printed")
    rows = np.loadtxt(folder / f"{name}_noise.txt", skiprows=1, ndmin=2)
    if rows.shape[1] != 2 or not np.all(np.isfinite(rows)) or np.any(rows[:, 1] <= 0):
        raise NoiseError(f"{name}_noise.txt: not a positive noise spectrum")
    return float(found[-1]), rows[:, 0], rows[:, 1]


def at(frequency, grid, density):
    return float(np.exp(np.interp(np.log(frequency), np.log(grid), np.log(density))))


def main():
    parser = argparse.ArgumentParser(description="close-in amplitude noise of io1, an estimate")
    parser.add_argument("run", type=Path, help="a model bench run folder at tt (header.spice, cells.spice, parameters.json)")
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args()
    run = args.run.resolve()
    folder = run / "noise"
    folder.mkdir(exist_ok=True)
    try:
        blocks = oscillator.load(run / "parameters.json")
        solution = oscillator.solve(blocks, CODE)
        three = solution.tails[2]

        # Reference of the amplitude loop
        reference, grid, s_ref = noise_run(folder, "iamp", head(run, "iamp noise", args.vdd) + [
            f"viamp iamp 0 {args.vdd - 1.1:g}", f"vidac idac 0 {args.vdd - 1.1:g}"], "viamp", "vs")

        # CDTA3's xf copy at the code's tail, pair at balance
        ota_lines = head(run, "OTA output noise", args.vdd) + [
            f"viamp iamp 0 {args.vdd - 1.1:g}", f"vidac idac 0 {args.vdd - 1.1:g}",
            "vin in vz dc 0 ac 1",
            f"itail tail 0 dc {three:.6g}",
            *[f"v{name} {name} vcm3 0" for name in oscillator.OUTPUTS],
            "xota in vz tail xa xb xc xe xf vcm vbn vbnc vbp vbpc vdd 0 ota"]
        _, grid_x, s_xf = noise_run(folder, "xf", ota_lines, "vxf", "vin")
        _, grid_a, s_xa = noise_run(folder, "xa", ota_lines, "vxa", "vin")

        # CDU z output, inputs fed from current sources as the OTAs feed them
        cdu_lines = head(run, "CDU output noise", args.vdd) + [
            f"viamp iamp 0 {args.vdd - 1.1:g}", f"vidac idac 0 {args.vdd - 1.1:g}",
            "ezq zq 0 vz 0 1", "vzs z zq 0", "ip 0 p dc 0", "in 0 n dc 0",
            "xcdu p n z vcm vbn vbnc vbp vbpc vdd 0 cdu"]
        _, grid_z, s_z = noise_run(folder, "cdu", cdu_lines, "vzs", "vs")
    except (NoiseError, oscillator.ModelError, OSError, ValueError) as error:
        sys.exit(f"noise.py: {error}")

    reference = abs(reference)
    print("# an estimate from .noise of the blocks at tt: the kit's MOS thermal and flicker noise and the bench")
    print("# reference's 10 MOhm; no poly resistor is in the path, and the detector's own noise is left out")
    print(f"iamp_ua = {reference * 1e6:.4g}")
    for offset in OFFSETS:
        relative = at(offset, grid, s_ref) ** 2 / reference ** 2
        print(f"am_loop_{offset / 1e3:g}k_dbc_hz = {10 * math.log10(relative / 2):.4g}")
    floor = at(F0, grid_x, s_xf) ** 2 / IO1_PK ** 2
    print(f"am_floor_dbc_hz = {10 * math.log10(floor):.4g}")
    print(f"xf_noise_pa_rthz = {at(F0, grid_x, s_xf) * 1e12:.4g}")
    print(f"xa_noise_pa_rthz = {at(F0, grid_a, s_xa) * 1e12:.4g}")
    print(f"cdu_z_noise_pa_rthz = {at(F0, grid_z, s_z) * 1e12:.4g}")
    # Node 1 takes two CDU z outputs and three OTA outputs, node 2 one of each (xc counted as xa)
    node1 = 2 * at(F0, grid_z, s_z) ** 2 + 3 * at(F0, grid_a, s_xa) ** 2
    node2 = at(F0, grid_z, s_z) ** 2 + at(F0, grid_a, s_xa) ** 2
    print(f"node1_noise_pa_rthz = {math.sqrt(node1) * 1e12:.4g}")
    print(f"node2_noise_pa_rthz = {math.sqrt(node2) * 1e12:.4g}")
    print(f"ota_tail_ua = {three * 1e6:.4g}")


if __name__ == "__main__":
    main()
