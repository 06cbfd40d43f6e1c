# lahqo

lahqo is a four-phase current-mode quadrature oscillator IP on SKY130 for an impedance-sensing
chip. It supplies io1..io4 at 0, 90, 180 and 270 degrees, 20 uA peak at 5 MHz trimmed to +-1.5 %,
into the excitation driver and lock-in demodulator of a capacitive and bio-impedance sensor
channel; it is judged on THD, quadrature error and amplitude balance. It carries the resistor-less
three-CDTA, two-grounded-capacitor oscillator of "Current-mode current-tunable four-phase
quadrature oscillator" (Chen and Wang, Optik 2014) to one 1.8 V supply, with a code DAC, an
amplitude loop and a trim search. This is the first release: the whole oscillator on first-cut
transistors, met at the typical corner, with every other corner and the mismatch run simulated and
listed where they miss.

## Block diagram

    bench: iref 10 uA, clk 40 MHz, en; driver input model on io1..io4 (500 Ohm to vdd/2 || 1 pF)

    iref -> [bias] -> vcm, vz, vzk, vbn/vbnc/vbp/vbpc, iamp, idac, rdy (self-timed)
    d0..d7 -> [dac] -> it2, it3, ita = I_u (56 + code), cascoded copies
                        it2 -> tail of CDTA2, it3 -> tail of CDTA3   (closed by rdy)
                        ita -> [ampl] -> tail of CDTA1 = I_T (1 + delta)
                                  ^ |io1| of CDTA3 (xb, xc), against (2/pi) 10 uA, soft start
       +------------------------- CDTA3 xa ----------------------------+
       v                                                                |
      p1 [CDTA1] z1 -+               +- z2 [CDTA2] n2 <- CDTA2 xa        |
          xa --------+-------> p2 ---+       xc -> p3 [CDTA3] z3 --- node 2 -- C2
                  node 1 -- C1              xe, xf -> io2, io4   xe, xf -> io3, io1
      CDTA1 xb -> [zcd] -> osc -> [trim_search] -> d0..d7
      until rdy: node 1 held at vzk (= vz + 30 mV, the kick), node 2 at vz, tails open

Cells (cells/, one block a file, hand-written SPICE; only nfet_01v8, pfet_01v8 and cap_mim_m3_1):
`cdu.sp`, `ota.sp` (cdta.sp = cdu + ota), `caps.sp`, `dac.sp`, `ampl.sp`, `zcd.sp`, `bias.sp`;
`core.sp` (three CDTAs and the capacitors, the block the next release draws) and `lahqo.sp` (the
top). Logic: `rtl/trim_search.sv`. Benches: `benches/`. Measurements: `tools/wave.py`.

## Results

All figures below come from one run, called **R3** here: `signoff run signoff/lahqo.toml` on
commit 7d9fdbc (2026-12-24; the spec check took 2888 s on 8 cores), read from its
`build/signoff/lahqo/spec/values.csv` and the trim bench's `command.log`. Netlists are the
schematic (no layout yet). A value outside its limit is marked **miss**; each miss is on the
pending list with its reason. At tt every row is met.

| row (limit) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| f_trim, MHz (4.925 to 5.075) | 4.990 (code 69) | 4.993 (code 84) | 4.996 (code 113) | 5.009 (code 38) |
| range_low, f at code 0, MHz (at most 4) | 2.59 | 2.41 | 2.05 | 3.26 |
| range_high, f at code 255, MHz (at least 6.5) | 9.44 | 8.52 | 7.41 | 12.2 |
| thd of io1, dBc (at most -34; stretch -40) | -47.2 | -45.6 | -46.4 | -43.0 |
| phase, io1-io2 quadrature error, deg (+-3) | 1.23 | 0.87 | 1.23 | 0.78 |
| start_time, t90 from enable, us (at most 20) | 5.99 | 7.57 | 8.83 | 4.45 |
| start_overshoot, % (at most 10) | 2.04 | **12.5 miss** | 0.38 | 6.42 |
| idd, mA (at most 1.2, tt only) | 1.158 | (1.192) | (1.385) | (0.993) |
| trim_amp, io1 peak, uA (19 to 21) | 19.51 | 19.88 | 20.08 | **18.91 miss** |
| t_rdy, enable to rdy, us (at most 1.5) | 1.02 | **1.74 miss** | 1.25 | 1.17 |
| reenable_t90, us (+-0.5) | -0.12 | **-1.52 miss** | -0.46 | -0.31 |
| reenable_overshoot, points (+-1) | -0.18 | **-1.50 miss** | 0.10 | 0.04 |
| delta_margin, settled delta, % (-15 to +5) | -3.18 | -2.15 | -3.61 | -1.49 |
| cdta_unshared_phase, deg (at most 1.6) | 0.97 | 0.32 | 1.04 | 0.87 |
| cdta_hd3, dBc (at most -40) | -49.9 | -44.8 | -51.9 | -46.1 |
| cdta_gz, uS (at most 0.5) | 0.37 | **0.79 miss** | **4.36 miss** | **0.60 miss** |
| cdta_zin, Ohm (at most 1000) | 207 | **1148 miss** | 600 | 115 |
| cdta_tail_margin, mV (at least 50; judged at ss_cold) | | **14.5 miss** | | |
| cdta_tail_margin_255, mV (at least 50; judged at ss_hot) | | | **-67.6 miss** | |
| dac_copy, % (at most 1) | 0.47 | 0.28 | 0.59 | 0.72 |
| ampl_rect, % (+-3) | 2.92 | -0.49 | 2.84 | 2.47 |
| ampl_delta_low, % (at most -20) | -22.2 | -25.3 | -21.5 | -24.0 |
| ampl_delta_high, % (at least 10) | 10.8 | **7.88 miss** | **9.97 miss** | 11.5 |
| zcd_hysteresis, uA (0.3 to 1.5) | 0.86 | 0.87 | 0.72 | 1.06 |
| zcd_delay, ns (at most 20) | 13.8 | 14.5 | 14.7 | 12.9 |
| zcd_duty, % (45 to 55) | 52.0 | 51.8 | 52.5 | 51.3 |
| bias_off, uA (at most 1) | 0.006 | 0.003 | 0.013 | 0.003 |

Supply currents in brackets are printed by the trim bench but not judged (the specification sets
supply current at tt only). The trim bench's three tail currents at the chosen code (design
review R2), tt: 33.6, 34.7, 34.7 uA.

**Mismatch (phase_mismatch, phase_amp; 40 samples at tt at code 70, the tt search's code in R3): not met.**
34 of the 40 samples give no figure: 22 do not oscillate, 11 do not settle, 1 has too few samples
a cycle. Of the 6 figures, four are 0.95 to 1.27 deg at 18.8 to 20.6 uA and two are 60 to 70 uA
relaxation cycles. The cause found so far (`doc/failures.md`, mismatch): the integrator nodes'
DC offsets put DC into the amplitude detector, which reads it as amplitude and turns the loop down
until the oscillation dies. This is the next release's work.

Rows of the specification that need the model (code_step, model_agree, imbalance_stretch) have no
bench yet; they are on the pending list.

Plots (generated by `tools/plots.py` from run R3's trim bench folder at tt; the generator is
committed with them): `doc/plots/start_tt.png` (io1 and io2 from enable), `doc/plots/spectrum_tt.png`
(io1's harmonics over the settled window).

## Set up and run

On a fresh machine with the tools this project needs (ngspice 45, Icarus Verilog, GNU make,
Python 3 with venv, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool):

    bash .ci/run          # installs the Python packages, then runs the tests: make test
    make sim              # runs the oscillator at tt: start-up, trim search, runs at the code

`make test` runs the pytest tests of `tools/wave.py`, the trim search's own Icarus bench and
`signoff run signoff/lahqo.toml` (every bench at all four corners and the 40-sample mismatch run).
`make bench BENCH=cdta CORNER=ss_cold` runs one bench at one corner.

`signoff` is a tool the project needs: it judges the rows of the specification and the
project's own rows from the benches. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list,
`signoff/pending`, which CI prints.

## Changes from the published design

- One 1.8 V supply (1.7 to 1.9 V, -40 to 85 C) with VCM = vdd/2 for p, n and the outputs, and a
  z-node and OTA reference level VZ above it, in place of the +-1.2 V split supply.
- One bias voltage is replaced by an 8-bit binary current DAC on a fixed base (I_T = I_u (56 +
  code)) that scales gm1, gm2 and gm3 together through cascoded copies. Tuning gm3 alone would
  make the io1/io2 ratio drift with frequency.
- gm1 is set by an amplitude loop (rectifier, OTA-C integrator with a zero, soft start) and not
  by matching gm1 = gm2.
- C1 = C2 (the paper: 8 pF and 19 pF), so that io1 and io2 balance. In this node assignment
  |io1/io2| = sqrt(gm3 C1 / (gm2 C2)); the paper's sqrt(gm2 C1 / (gm3 C2)) is the same ratio with
  gm2 and gm3 exchanged. Here gm2 = gm3 and C1 = C2, so the ratio is one by construction.
- 20 uA outputs through x2 output copies; internal loop currents are 10 uA peak.
- A held, self-timed start: until rdy, node 1 is held at VZ + 30 mV and node 2 at VZ, and the
  three OTA tails are open; rdy releases them with the amplitude loop's integrator.
- Node 2 is fed through CDTA3's p input by CDTA2's inverting output (the paper and the plan feed
  n3 from a non-inverting output): the p -> z path has no mirror and so less lag in the unshared
  io1 path.
- The OTA is a multi-tanh doublet (two pairs, 7:1, opposite offsets) so that Gm grows nearly in
  proportion to the tail current and the 8-bit code spans the tuning range.

## Budgets of the plan that this first cut misses

Against the plan's section 4 (targets, not limits). Block supply currents at tt from the block
benches of run R3 (`idd_ua` of benches cdta, dac, ampl, zcd and bias, each block alone with the
real bias cell):

| block | plan | this cut | |
|---|---|---|---|
| bias, VCM, VZ | 80 uA | 78.3 uA | met |
| dac and copies | 110 uA | 108.0 uA | met |
| one CDTA (OTA 165 + CDU 90) | 255 uA | 258.2 uA | **over by 3 uA** |
| ampl | 65 uA | 75.1 uA | **over by 10 uA** |
| zcd | 30 uA | 26.5 uA | met |
| whole oscillator at the 5 MHz code | 1050 uA | 1158 uA (trim bench, tt) | **over by 108 uA**, under the 1200 uA limit |

The block figures add up to 1063 uA; the whole oscillator draws 95 uA more at tt. Part of it is
the OTA tails, 33.6 to 34.7 uA in the oscillator against the cdta bench's 31 uA; the rest is not
yet accounted for. Other budgets missed:

- Headroom (design review R1): the OTA tail's margin above the DAC sink's knee is 14.5 mV at
  ss_cold and -67.6 mV at ss_hot's code-255 tail, against 50 mV; the CDU's z output keeps its
  2 MOhm over VZ +- 0.15 V only at tt (rows cdta_tail_margin, cdta_tail_margin_255, cdta_gz).
  VZ does not track temperature (1.13 V at ss_cold, 1.21 V at ss_hot).
- Amplitude loop range: the top of the delta range is +7.9 % at ss_cold and +10.0 % at ss_hot
  (plan: +10 %), row ampl_delta_high.
- Start: overshoot 12.5 % at ss_cold (plan 5 %; the specification's limit is 10 %); enable to
  rdy 1.74 us at ss_cold (plan 1.5 us).
- Area: vz carries 41 pF of nfet gate capacitance (sixteen W=30 L=10 devices, 4800 um2 of gate)
  to keep its 2f ripple out of the OTAs (doc/failures.md); the plan had no decoupling there.
- Simulation: the plan's 60-minute CI budget is met (run R3's spec check 2888 s); the trim bench
  took 36 to 48 minutes a corner in that run, with the other benches sharing the 8 cores.

## Documents

- `doc/review.md`: the design review's faults R1..R7 and the second review's case, each with the
  test or run that covers it and its result.
- `doc/failures.md`: each design failure met, its cause and its fix.
- `signoff/pending`: every row not yet met at every corner, and every part of the specification
  not built yet.
