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

RESULTS_TABLE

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

BUDGET_MISSES

## Documents

- `docs/review.md`: the design review's faults R1..R7 and the second review's case, each with the
  test or run that covers it and its result.
- `docs/failures.md`: each design failure met, its cause and its fix.
- `signoff/pending`: every row not yet met at every corner, and every part of the specification
  not built yet.
