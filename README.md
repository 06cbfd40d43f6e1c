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

The second release runs from the clean-clone run named **C2** here: `.ci/run` on a clone of
commit baf2756 (the same cells and benches as this commit, whose later changes are the
pending list, the Makefile's list of configurations and documents), 2026-12-24, which took 52.6
minutes. The oscillator's benches simulate the extracted OTA and capacitor array and the
schematic of every other cell, with wire-load estimates between the blocks. A value outside its
limit is marked **miss**; each row that misses or gives no value is on the pending list.

| row (limit) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| f_trim, MHz (4.925 to 5.075) | 4.988 (code 64) | no value | no value | 4.998 (code 34) |
| thd, dBc (at most -34) | -47.7 | no value | no value | -48.7 |
| phase, deg (+-3) | 1.73 | no value | no value | 1.74 |
| start_time, us (at most 20) | 5.66 | no value | no value | 3.44 |
| start_overshoot, % (at most 10) | 3.7 | no value | no value | 9.5 |
| amplitude, uA (19 to 21) | 19.47 | no value | no value | **18.85 miss** |
| idd, mA (at most 1.2, tt only) | 1.154 | | | |
| t_rdy, us (at most 1.5) | 0.74 | no value | no value | 0.62 |

"No value": at 1.7 V (ss_cold and ss_hot) the initial operating point of the whole oscillator
fails in ngspice in every oscillator bench of run C2, while the bias bench alone passes there. The
cause has not been found; it is the first item of the next work.

Other figures of run C2:

- Mismatch (40 samples at tt, code 70): rdy rises in every sample (bias bench, row t_rdy_mismatch,
  0.89 to 0.98 us), but 23 of 40 phase runs give no figure. The amplitude detector still reads the
  node DC as amplitude (its DC-rejecting rectifier is not finished).
- Offset budget (bench offset, 40 samples at tt, both loop nodes held at VZ): the DC error current
  into node 1 has a sigma of 4.8 uA (largest 11.1 uA) and into node 2 of 2.5 uA (largest -7.06 uA,
  a miss of the project's +-7 uA row). Without correction these put 34 mV and 18 mV (sigma) on the
  nodes against the OTA's +-70 mV flat range, and up to 7 uA on the detector against the 6.4 uA
  target. The node DC servos reach +-12.5 uA (node 1) and +-7.5 uA (node 2).
- Loop stability (bench stability, run C2): least margin 37.8 deg at tt, at a rectifier input,
  and -121.8 deg at ff_cold, at the vz follower with the tails closed (not yet studied); no value
  at 1.7 V. The node DC servos gave 91 deg with crossings near w0/240 and w0/1470 in a run of
  those loops alone at tt (`signoff sim ... stability --corner tt` on the tree of commit 1ea74fb).
- Drawn cells (signoff/caps.toml, cdu.toml, ota.toml): drc, lvs and pex pass, each cell's row is
  met at every corner and the caps layout fault (a C2 unit joined to c1) is caught by lvs. caps
  4.95 pF and 4.95 pF, ratio error +0.04 %, c1 to c2 coupling 26 fF, 9347 um2; OTA 7034 um2, its Gm
  158.6 uS at tt after extraction against 136.8 uS on the schematic and its 1x output lag 1.15 deg
  against 0.38 deg; CDU 11489 um2.
- Logic (bench logic): 0 failures and 0 unknown outputs after reset.

The trim bench took 17.7 minutes alone at tt (`signoff sim signoff/lahqo.toml trim --corner tt
-j 3` on commit 1590485, before the servos and the new bias cell; search started 14 us after
enable, trim time from enable to done 110.3 us). `make sim` took 1.5 minutes on commit f61cdb2.

Plots: `doc/layout_ota.png` and `doc/layout_cdu.png` (KLayout renderings of the drawn cells). The
start-up and spectrum plots in `doc/plots/` are still those of the first release (run R3).

## Set up and run

On a fresh machine with the tools this project needs (ngspice 45, Icarus Verilog, GNU make,
Python 3 with venv, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool):

    bash .ci/run          # installs the Python packages, then runs the tests: make test
    make sim              # the oscillator from enable at code 70, tt, and its start-up plot
    make trim             # the trim bench (search closed round the transistors) at one corner
    make trim-mismatch    # the trim over eight mismatch samples at tt (outside CI)
    make layout           # the drawn cells' GDS into build/layout (never committed)

`make test` runs the pytest tests of `tools/wave.py`, the trim search's own Icarus bench and
`signoff run` on every configuration in `signoff/` (the oscillator's, every bench at all four
corners with its mismatch runs, and one for each drawn cell).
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

- `doc/design_review.rst`: the design review's faults, each with its test or run and its result.
- `doc/failures.md`: each design failure met, its cause and its fix.
- `signoff/pending`: every row not yet met at every corner, and every part of the specification
  not built yet.
