#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py  model bench: block runs, loop model, transistor check
# ----------------------------------------------------------------------------

import concurrent.futures
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]

import oscillator                             # noqa: E402
import trim                                   # noqa: E402  deck head and ngspice runner

# ---- Block runs --------------------------------------------------------------
TAILS_UA  = np.geomspace(9, 130, 16)          # CDTA1 from delta -40 % at code 0 to +60 % at code 255
SWEEP_V   = 0.3                               # DC transfer, v(in) - v(ref)
RAMP_S    = 60e-6                             # ramp time of the DC transfer
RAMP_STEP = 0.25e-6                           # 2.5 mV a point
BETA_UA   = 32                                # steered-pair tail of the beta runs
AC        = "dec 20 1e5 3e7"
CAPS_DC_V = 1.1                               # near VZ

# ---- Transistor run ----------------------------------------------------------
CODE    = 70                                  # the nominal 5 MHz code (benches/phase.sp)
RUN_END = 32e-6
TMAX    = "8n"
JOBS    = int(os.environ.get("LAHQO_JOBS", "3"))

# ngspice resolves a relative .include in the run folder first, so a deck named after a cell
# (ota.sp, caps.sp) there replaced that cell's file when cells/cdta.sp and cells/core.sp included
# it in the transistor run. Every deck here ends in _run.sp.
DECK = "{}_run.sp"


class BenchError(Exception):
    """A run or an extraction that cannot give its figures; the message names the cause."""


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def block_head(title):
    """Kit, netlist and the real bias cell, fed as the harness feeds the top (10 uA behind 10 MOhm)."""
    return [
        f"* {title}",
        f".include {trim.env('SIGNOFF_HEADER')}",
        f".include {trim.env('SIGNOFF_NETLIST')}",
        "vs vdd 0 {vdd}",
        "vrefb vrefb 0 {vdd}",
        "irefb vrefb irefb {10u - (vdd - 0.7) / 10Meg}",
        "rrefb vrefb irefb 10Meg",
        "xb irefb vdd rdyb vcm vz vzh vzk vbn vbnc vbp vbpc iamp idac vdd 0 bias",
        "viamp iamp 0 {vdd-1.1}",
        "evcm3 vcm3 0 vcm 0 1",
    ]


def control(*lines):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *lines, ".endc", ".end"]


def ota_deck():
    """DC transfer and ac response of every output at each tail, outputs into a vcm copy.

    The DC transfer is a slow transient ramp: a DC sweep with the bias cell needs gmin stepping
    at every point and took 85 s a tail against 2 s. The ramp moves 10 kV/s, so the lead
    capacitor adds 3 nA to the outputs."""
    outputs = " ".join(f"i(v{name})" for name in oscillator.OUTPUTS)
    lines = block_head("OTA transfer, response and input admittance") + [
        "vidac idac 0 {vdd-1.1}",
        "einq inq 0 vz 0 1",
        f"vin in inq dc 0 ac 1 pwl(0 {-SWEEP_V} {RAMP_S:g} {SWEEP_V})",
        "itail tail 0 dc 30u",
        *[f"v{name} {name} vcm3 0" for name in oscillator.OUTPUTS],
        "xota in vz tail xa xb xc xe xf vcm vbn vbnc vbp vbpc vdd 0 ota",
    ]
    steps = []
    for k, tail in enumerate(TAILS_UA):
        steps += [f"alter itail dc = {tail * 1e-6:.6g}",
                  f"tran {RAMP_STEP:g} {RAMP_S:g} 0 {RAMP_STEP:g}",
                  f"wrdata ota_dc{k}.txt {outputs}",
                  f"ac {AC}",
                  f"wrdata ota_ac{k}.txt {outputs} i(vin)"]

    # Pair steered to one side at half the beta tail, so the conducting drain runs as at balance
    half = BETA_UA / 2
    for side, level in (("pos", 0.5), ("neg", -0.5)):
        steps += [f"alter vin dc = {level}",
                  f"dc itail {half * 1e-6:g} {half * 1.02e-6:g} {half * 0.02e-6:g}",
                  f"wrdata ota_steer_{side}.txt {outputs}"]
    return "\n".join(lines + control(*steps)) + "\n"


def cdu_deck():
    """alpha of p and n and the z output admittance, z held at VZ."""
    lines = block_head("CDU alpha and z admittance") + [
        "vidac idac 0 {vdd-1.1}",
        "ezq zq 0 vz 0 1",
        "vzs z zq dc 0 ac 0",
        "ip 0 p dc 0 ac 1",
        "in 0 n dc 0 ac 0",
        "xcdu p n z vcm vbn vbnc vbp vbpc vdd 0 cdu",
    ]
    steps = ["op",
             f"ac {AC}", "wrdata cdu_p.txt i(vzs)",
             "alter ip acmag = 0", "alter in acmag = 1",
             f"ac {AC}", "wrdata cdu_n.txt i(vzs)",
             "alter in acmag = 0", "alter vzs acmag = 1",
             f"ac {AC}", "wrdata cdu_z.txt i(vzs)"]
    return "\n".join(lines + control(*steps)) + "\n"


def caps_deck():
    """Admittance matrix of the capacitor array, one node driven at a time."""
    lines = [
        "* capacitor array admittance",
        f".include {trim.env('SIGNOFF_HEADER')}",
        f".include {trim.env('SIGNOFF_NETLIST')}",
        f"v1 c1 0 dc {CAPS_DC_V} ac 1",
        f"v2 c2 0 dc {CAPS_DC_V} ac 0",
        "xc c1 c2 0 caps",
    ]
    steps = [f"ac {AC}", "wrdata caps_1.txt i(v1) i(v2)",
             "alter v1 acmag = 0", "alter v2 acmag = 1",
             f"ac {AC}", "wrdata caps_2.txt i(v1) i(v2)"]
    return "\n".join(lines + control(*steps)) + "\n"


def node_loads(path=ROOT / "cells/lahqo.sp"):
    """The top's own instances on the loop nodes (holds and servo inputs), taken from its netlist."""
    found = [line for line in path.read_text().splitlines()
             if line[:1].lower() == "x" and {"node1", "node2"} & set(line.split()) and "core" not in line.split()]
    if not found:
        raise BenchError("cells/lahqo.sp: no hold or servo found on node1 or node2")
    return found


def loads_deck(vdd):
    """Admittances of the holds and servo inputs on the loop nodes, and the servos' outputs, in operation."""
    lines = block_head("holds and servos on the loop nodes") + [
        "vidac idac 0 {vdd-1.1}",
        "vvss vss 0 0",
        "vrel rel 0 {vdd}",
        "vrelb relb 0 0",
        "vacq acq 0 0",
        "ezq zq 0 vz 0 1",
        "vn1 node1 zq dc 0 ac 1",
        "vn2 node2 zq dc 0 ac 0",
        "vsv1 sv1 vcm3 0",
        "vsv3 sv3 vcm3 0",
        *node_loads(),
    ]
    currents = "i(vn1) i(vn2) i(vsv1) i(vsv3)"
    steps = ["op",
             f"ac {AC}", f"wrdata loads_1.txt {currents}",
             "alter vn1 acmag = 0", "alter vn2 acmag = 1",
             f"ac {AC}", f"wrdata loads_2.txt {currents}"]
    return "\n".join(lines + control(*steps)) + "\n"


def dac_deck(vdd):
    """it2 and it3 at code 0 and with each bit alone, each copy into an OTA tail at balance."""
    lines = block_head("DAC base and bit currents") + [
        *[f"vd{bit} d{bit} 0 dc 0" for bit in range(8)],
        "xd d0 d1 d2 d3 d4 d5 d6 d7 it2 it3 ita idac vbn vbnc vbp vbpc vdd 0 dac",
        "vta ita 0 dc {vdd-1.1}",
    ]
    for copy in ("it2", "it3"):
        lines += [f"vt{copy} t{copy} {copy} 0",
                  f"xo{copy} vz vz t{copy} vcm3 vcm3 vcm3 vcm3 vcm3 vcm vbn vbnc vbp vbpc vdd 0 ota"]
    steps = ["op", "let it2_base = i(vtit2)", "let it3_base = i(vtit3)", "print it2_base", "print it3_base"]
    for bit in range(8):
        steps += [f"alter vd{bit} dc = {vdd}", "op",
                  f"let it2_bit{bit} = i(vtit2)", f"let it3_bit{bit} = i(vtit3)",
                  f"print it2_bit{bit}", f"print it3_bit{bit}",
                  f"alter vd{bit} dc = 0"]
    return "\n".join(lines + control(*steps)) + "\n"


def transistor_deck():
    """The whole oscillator from enable at the nominal code, as the phase bench runs it."""
    return "\n".join([
        trim.head(f"from enable at code {CODE}"),
        f".param code={CODE}",
        f".include {ROOT}/benches/lib/code.sp",
        ".save i(vio1) i(vio2)",
        f".tran 1n {RUN_END:g} 0 {TMAX}",
        *control("run", "wrdata tran.txt i(vio1) i(vio2)"),
    ]) + "\n"


def run(folder, name, text):
    deck = folder / DECK.format(name)
    deck.write_text(text)
    return trim.ngspice(deck)


# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

def table(path, columns):
    """Rows of a wrdata file as an array, with its column count checked."""
    try:
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path.name}: unreadable ({error})") from None
    if rows.shape[0] < 2 or rows.shape[1] != columns or not np.all(np.isfinite(rows)):
        raise BenchError(f"{path.name}: {rows.shape[1]} columns of {columns}, or a value that is not finite")
    return rows


def complex_columns(rows):
    """Frequency and the complex columns of an ac wrdata file (real, imaginary pairs)."""
    return rows[:, 0], rows[:, 1::2] + 1j * rows[:, 2::2]


def pairs(values):
    """Complex values as nested [real, imaginary] lists for JSON."""
    array = np.asarray(values)
    return np.stack([array.real, array.imag], axis=-1).tolist()


def ota_parameters(folder):
    count = len(oscillator.OUTPUTS)
    grid = np.arange(-SWEEP_V, SWEEP_V + 1e-9, 2 * SWEEP_V * RAMP_STEP / RAMP_S)
    transfer, responses, admittance, frequency = [], [], [], None
    expected = np.array([oscillator.SIGNS[name] for name in oscillator.OUTPUTS])
    for k in range(len(TAILS_UA)):
        rows = table(folder / f"ota_dc{k}.txt", 1 + count)
        vd = -SWEEP_V + 2 * SWEEP_V * rows[:, 0] / RAMP_S
        if rows[-1, 0] < RAMP_S * (1 - 1e-6):
            raise BenchError(f"ota_dc{k}.txt ends at {rows[-1, 0]:.4g} s, short of the ramp")
        transfer.append([np.interp(grid, vd, rows[:, 1 + j]) for j in range(count)])

        frequency, values = complex_columns(table(folder / f"ota_ac{k}.txt", 1 + 2 * (count + 1)))
        low = values[0, :count]
        if np.any(np.sign(low.real) != expected):
            raise BenchError(f"ota_ac{k}.txt: an output has the wrong sign at low frequency")
        responses.append(values[:, :count] / low)
        admittance.append(-values[:, count])

    gains = {}
    for side in ("pos", "neg"):
        rows = table(folder / f"ota_steer_{side}.txt", 1 + count)
        gains[side] = (rows[1, 1:] - rows[0, 1:]) / (rows[1, 0] - rows[0, 0])

    # Steered one way the output carries its PMOS copy, the other way its NMOS copy; beta is their
    # mean over the output's nominal weight
    beta = {name: float((gains["pos"][k] - gains["neg"][k]) / 2 / oscillator.SIGNS[name] / oscillator.WEIGHTS[name])
            for k, name in enumerate(oscillator.OUTPUTS)}

    responses = np.array(responses)
    transfer = np.array(transfer)
    return {
        "tail_a": (TAILS_UA * 1e-6).tolist(),
        "vd_v": grid.tolist(),
        "transfer_a": {name: transfer[:, j, :].tolist() for j, name in enumerate(oscillator.OUTPUTS)},
        "beta": beta,
        "frequency_hz": frequency.tolist(),
        "response": {name: pairs(responses[:, :, k]) for k, name in enumerate(oscillator.OUTPUTS)},
        "input_admittance_s": pairs(np.array(admittance)),
    }


def cdu_parameters(folder):
    frequency, p = complex_columns(table(folder / "cdu_p.txt", 3))
    _, n = complex_columns(table(folder / "cdu_n.txt", 3))
    _, z = complex_columns(table(folder / "cdu_z.txt", 3))
    return frequency, {"alpha_p": pairs(p[:, 0]), "alpha_n": pairs(-n[:, 0]), "z_admittance_s": pairs(-z[:, 0])}


def caps_parameters(folder):
    _, one = complex_columns(table(folder / "caps_1.txt", 5))
    _, two = complex_columns(table(folder / "caps_2.txt", 5))
    matrix = np.array([[-one[:, 0], -two[:, 0]], [-one[:, 1], -two[:, 1]]])
    return {"admittance_s": pairs(matrix)}


def loads_parameters(folder):
    """Admittance matrix of the node loads, and each servo's output current per volt on the node it senses."""
    _, one = complex_columns(table(folder / "loads_1.txt", 9))
    _, two = complex_columns(table(folder / "loads_2.txt", 9))
    matrix = np.array([[-one[:, 0], -two[:, 0]], [-one[:, 1], -two[:, 1]]])
    return {"admittance_s": pairs(matrix), "servo_node2_to_sv1_s": pairs(two[:, 2]),
            "servo_node1_to_sv3_s": pairs(one[:, 3])}


def dac_parameters(text):
    out = {"base_a": {}, "bit_a": {}}
    for copy in ("it2", "it3"):
        base = trim.value(text, f"{copy}_base")
        out["base_a"][copy] = base
        out["bit_a"][copy] = [trim.value(text, f"{copy}_bit{bit}") - base for bit in range(8)]
        if base <= 0 or min(out["bit_a"][copy]) <= 0:
            raise BenchError(f"{copy}: a base or bit current is not positive")
    return out


def wire_loads(path=ROOT / "cells/core.sp"):
    """Wire capacitance from each loop node to vss, as core.sp estimates it."""
    scale = {"f": 1e-15, "p": 1e-12}
    loads = {"node1": 0.0, "node2": 0.0}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].lower().startswith("c") and words[2] == "vss" and words[1] in loads:
            number = re.fullmatch(r"([\d.]+)([fp])", words[3].lower())
            if not number:
                raise BenchError(f"core.sp: cannot read the capacitance {words[3]!r} of {words[0]}")
            loads[words[1]] += float(number[1]) * scale[number[2]]
    if not all(loads.values()):
        raise BenchError("core.sp: no wire load found on node1 or node2")
    return loads


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def ota_and_dac(folder, vdd):
    run(folder, "ota", ota_deck())
    ota = ota_parameters(folder)
    return ota, dac_parameters(run(folder, "dac", dac_deck(vdd)))


def passives(folder, vdd):
    run(folder, "cdu", cdu_deck())
    run(folder, "caps", caps_deck())
    run(folder, "loads", loads_deck(vdd))
    frequency, cdu = cdu_parameters(folder)
    return frequency, cdu, caps_parameters(folder), loads_parameters(folder)


def transistors(folder):
    run(folder, "tran", transistor_deck())
    done = subprocess.run([sys.executable, str(ROOT / "tools/wave.py"), str(folder / "tran.txt"),
                           "--a", "i(vio1)", "--b", "i(vio2)", "--from", f"{trim.TEN:g}", "--end", f"{RUN_END:g}"],
                          capture_output=True, text=True)
    (folder / "tran.wave.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"transistor run at code {CODE}: {done.stderr.strip()}")
    return trim.figures_of(done.stdout)


def write_fcode(path, solutions):
    lines = ["code,f_mhz"] + [f"{one.code},{one.f_hz / 1e6:.6f}" for one in solutions]
    path.write_text("\n".join(lines) + "\n")


def main():
    try:
        folder = Path(trim.env("SIGNOFF_DIR"))
        vdd = float(trim.env("SIGNOFF_VDD"))
        with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
            tran = pool.submit(transistors, folder)
            ota = pool.submit(ota_and_dac, folder, vdd)
            rest = pool.submit(passives, folder, vdd)
            (ota_data, dac_data), (frequency, cdu_data, caps_data, loads_data) = ota.result(), rest.result()
            parameters = {"corner": trim.env("SIGNOFF_CORNER"), "frequency_hz": frequency.tolist(), "ota": ota_data,
                          "cdu": cdu_data, "caps": caps_data, "loads": loads_data, "wires_f": wire_loads(),
                          "dac": dac_data}
            path = folder / "parameters.json"
            path.write_text(json.dumps(parameters))
            model = oscillator.load(path)
            solutions = oscillator.sweep(model)
            write_fcode(folder / "fcode.csv", solutions)
            figures = oscillator.figures(solutions, CODE)
            measured = tran.result()
    except (BenchError, trim.TrimError, oscillator.ModelError) as error:
        sys.exit(f"model.py: {error}")

    # ---- Figures of the model and the transistor run ----
    print(f"f_model_mhz = {figures['f_model_mhz']:.6g}")
    print(f"f_tran_mhz = {measured['f_mhz']:.6g}")
    print(f"f_err_pct = {(figures['f_model_mhz'] / measured['f_mhz'] - 1) * 100:.4g}")
    print(f"step_max_pct = {figures['step_max_pct']:.4g}")
    print(f"step_max_code = {figures['step_max_code']}")
    print(f"imbalance_db = {figures['imbalance_db']:.4g}")
    print(f"range_codes = {figures['range_codes']}")
    print(f"f_code0_mhz = {figures['f_code0_mhz']:.6g}")
    print(f"f_code255_mhz = {figures['f_code255_mhz']:.6g}")
    print(f"delta_pct = {figures['delta_pct']:.4g}")
    print(f"phase_err_deg = {figures['phase_err_deg']:.4g}")
    print(f"ratio_db = {figures['ratio_db']:.4g}")
    print(f"io1_ua = {figures['io1_ua']:.5g}")
    print(f"io2_ua = {figures['io2_ua']:.5g}")
    print(f"tran_phase_err_deg = {measured['phase_err_deg']:.4g}")
    print(f"tran_ratio_db = {-measured['amp_ratio_db']:.4g}")
    print(f"tran_amp_ua = {measured['amp_ua']:.5g}")

    # ---- Block parameters at the nominal code and its frequency ----
    for key, number in oscillator.parameters_at(model, solutions[CODE]).items():
        print(f"{key} = {number:.5g}")


if __name__ == "__main__":
    main()
