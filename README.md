# lahqo

lahqo is a four-phase current-mode quadrature oscillator IP on SKY130 for an impedance-sensing
chip. It supplies io1..io4 at 0, 90, 180 and 270 degrees, 20 uA peak at 5 MHz trimmed to +-1.5 %,
into the excitation driver and lock-in demodulator of a capacitive and bio-impedance sensor
channel; it is judged on THD, quadrature error and amplitude balance. It carries the resistor-less
three-CDTA, two-grounded-capacitor oscillator of "Current-mode current-tunable four-phase
quadrature oscillator" (Chen and Wang, Optik 2014) to one 1.8 V supply, with a code DAC, an
amplitude loop and a trim search. This is the second release, not yet closed: the whole
oscillator on transistors with the OTA, the CDU and the capacitor array drawn and extracted, run
at every corner and over the mismatch samples, with every row that misses on the pending list.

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

## Pins

The top cell `lahqo` (cells/lahqo.sp) has these pins.

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V analog supply and ground |
| iref | input | 10 uA reference current into the pin |
| en | input | enable, high active; low powers the IP down |
| d0..d7 | input | tail code, d0 the LSB, from the trim search or an override |
| io1..io4 | output | 0, 90, 180 and 270 degree currents, 20 uA peak, positive leaving the pin, io1 lagging io2 |
| osc | output | comparator clock for the trim search, high while io1's sense current flows in |
| osc_en | input | comparator on, high while the trim search counts; low holds osc low and stops its switching |
| vcm | output | mid-rail level, brought out for the load |

The blocks meet on these ports. Currents named i* sink into the block that names them.

| cell | ports | function |
|---|---|---|
| bias | iref en rdy vcm vz vzh vzk vbn vbnc vbp vbpc iamp idac | reference mirrors, bias bus, vcm, vz and its holds, self-timed rdy |
| dac | d0..d7 it2 it3 ita idac | I_T = I_u (56 + code), three cascoded copies sinking I_T |
| ampl | ipk_p ipk_n ita itail1 iref_amp en rdy | amplitude loop: itail1 = I_T (1 + delta) from the rectified io1 copy |
| zcd | iin out en on | current comparator, out high while current flows into iin; on low stops the comparing branch and holds out low |
| cdu | p n z | current differencing unit, current into p leaves z, current into n enters it |
| ota | in ref tail xa xb xc xe xf | doublet transconductor, xa and xb +1x, xc -1x, xe +2x, xf -2x of Gm (v(in) - v(ref)) |
| cdta | p n z xa..xf tail vz | cdu and ota, one cell for all three CDTAs |
| caps | c1 c2 | loop capacitors, ten 14.6 x 14.6 um MIM units each |
| core | node1 node2 tail1..tail3 io1..io4 zin pk_p pk_n sv1 sv3 | the three CDTAs and the capacitors |
| servo | sp sn out rel relb acq vz vbn | slow DC servo of a loop node, pulling current out of out while sp sits above sn |

Every analog cell also takes the bias bus below and vdd, vss.

| bus | level | use |
|---|---|---|
| vbn | gate of the NMOS unit (W = 2, L = 2 um at 2.5 uA) | every NMOS current source |
| vbnc | its wide-swing cascode gate (W = 2, L = 0.5 um), unit V_DS near 0.18 V | sinks keep their current down to about 0.25 V |
| vbp | gate of the PMOS unit (W = 4, L = 2 um at 2.5 uA) | every PMOS current source |
| vbpc | its wide-swing cascode gate (W = 4, L = 0.5 um) | compliance to about vdd - 0.3 V |
| vcm | vdd / 2, buffered | current inputs, outputs, detector and comparator inputs |
| vz | z-node and OTA reference, 1.149 V at tt (1.095 to 1.208 V over the corners) | OTA ref inputs, servos |
| vzh, vzk | vz buffered, and vz + 20 to 30 mV | node 2 and node 1 hold levels (the start kick) |

## Results

The second release's figures come from the clean-clone run named **C9** here: `.ci/run` on a
clone of commit a935cd3 with an empty HOME, 2026-12-25, 37.5 minutes. It ended SIGNOFF FAIL on two
project rows that were not yet on the pending list: reenable_t90 (8.02 us at ss_hot and -0.84 us
at ss_cold, limit +-0.5 us) and recover_time (no settled record at ss_cold). Both were met in run
C8 (commit 0910de0), which had 15 um capacitor units and failed the locked idd row alone (1.20006
mA at tt, limit 1.2 mA). Two further trials met neither row at every corner (doc/failures.md), so
the 14.6 um units stay and both rows are on the pending list. The commits after a935cd3 change
documents, the pending list and the layout pictures only. Every oscillator bench simulates the
extracted OTA, CDU and capacitor array (capacitance only) and the schematics of the bias cell,
DAC, amplitude loop, comparator and servos, with wire-load estimates between the blocks. A value
outside its limit is marked **miss**; every row that misses or gives no value is on the pending
list.

The trim bench gives these figures at each corner in run C9, from a search closed round the
transistors.

| row (limit) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| f_trim, MHz (4.925 to 5.075) | 4.997 (code 63) | 5.010 (code 62) | 4.989 (code 99) | 5.014 (code 35) |
| thd, dBc (at most -34) | -46.7 | -43.2 | -51.1 | -42.5 |
| phase, deg (+-3) | 1.31 | 1.26 | 1.32 | 1.33 |
| start_time, us (at most 20) | 6.60 | 5.52 | 1.08 | 5.48 |
| start_overshoot, % (at most 10) | 0.02 | 0.16 | 0.28 | 2.97 |
| amplitude, uA (19 to 21) | 20.21 | 20.07 | 20.62 | 19.66 |
| io2/io1, dB (+-1) | -0.27 | -0.27 | -0.25 | -0.30 |
| idd, mA (at most 1.2, tt only) | 1.164 | 1.118 | 1.356 | 1.009 |
| t_rdy, us (at most 1.5) | 0.66 | 0.70 | 0.90 | 0.63 |

Other figures of run C9:

- Tuning range (bench range): code 0 gives 3.24 MHz or less and code 255 8.18 MHz or more (met).
- Mismatch (40 samples at tt, code 70): rdy rises in every sample (0.94 to 0.98 us); 28 of 40
  phase runs give a figure, 0.90 to 1.71 deg, with io1 from 17.03 to 21.91 uA (14 inside 19 to
  21 uA). Eleven are not settled before 36 us and sample 30 does not oscillate.
- Offsets (bench offset, 40 samples): node 1 -8.07 to 11.48 uA, node 2 -3.75 to 4.35 uA (met).
- Loop stability (bench stability): the rectifier inputs have 30.4 deg at ff_cold and up to 42.1
  deg elsewhere (**miss**, at least 45); every other loop has 48 deg or more.
- Second start (bench reenable): -0.05, -0.84, 8.02 and -0.02 us against the first at tt, ss_cold,
  ss_hot and ff_cold (**miss** at ss_cold and ss_hot, limit +-0.5 us), overshoot within +-0.2
  points (met). Recovery from the large state (bench recover): 8.2 to 12.5 us, **no settled record
  at ss_cold**.
- Start from a supply ramp (bench ramp): 7.81 us at most (met). Amplitude loop step (bench
  refstep): 16.3 % at tt, 23.4 % at ss_cold, 21.4 % at ff_cold (met), no settled record at ss_hot.
- CDTA block bench on the extracted cells: unshared phase 1.20 to 1.27 deg, HD3 -51.2 dBc or
  better, input impedance 820 Ohm or less, tail margins 118 mV at ss_cold and 63.7 mV at ss_hot's
  code-255 tail (met); gz 0.27 to 0.42 uS and **3.92 uS at ss_hot** (limit 0.5 uS).
- Amplitude loop block bench: rectifier error 0.77 to 2.12 %, delta from -87 % (the clamp) to
  +11.9 % at least (met); the detector's error for +-7 uA of DC is **32.8 to 40.3 %** (limit 1 %).
- Drawn cells (signoff/caps.toml, cdu.toml, ota.toml): drc, lvs and pex pass and each cell's row
  is met. Both planted faults of the oscillator's configuration and the capacitor array's layout
  fault are caught. Logic (bench logic): 0 failures and 0 unknown outputs after reset.

The phase bench at tt and code 70 gives f = 5.160 MHz, phase error 1.79 deg and 19.42 uA with
the OTA and capacitor array extracted and the CDU on its schematic, and 5.115 MHz, 2.31 deg and
19.45 uA with all three extracted (`signoff sim signoff/lahqo.toml phase --corner tt --samples 0`
on commits 6c6cfd3 and b7b6437). The trim bench took 19.9 minutes at ss_hot with other runs on the
machine (`make trim CORNER=ss_hot` on commit c051504). The simulation of `make sim` took 1.2
minutes on commit b7b6437; its plot step was then run with the CI's Python environment, which
holds matplotlib.

The trim over the first eight mismatch samples at tt (`make trim-mismatch JOBS=8` on commit
f565e0b, outside CI) trimmed only sample 1; the nominal run is listed for comparison. Sample 4's
search had not finished when the run was stopped, so it has no result.

| sample | search code | code | f (MHz) | io1 (uA) | result |
|---|---|---|---|---|---|
| nominal | 66 | 66 | 5.005 | 19.50 | met |
| 1 | 82 | 82 | 5.005 | 20.88 | met |
| 2 | 255 | | | | failed: the search's code 255 gave no settled figures |
| 3 | 72 | | | | failed: the search's code 72 gave no settled figures |
| 4 | | | | | not finished |
| 5, 6 | 128 | | | | failed: the search set fail (a window with no osc edge, or a chattering osc) |
| 7, 8 | 224 | | | | failed: the search set fail (a window with no osc edge, or a chattering osc) |

The failures are those of the phase bench's mismatch samples: the oscillation dies or has not
settled when the search counts.

Plots: `doc/plots/start_tt.png` and `doc/plots/spectrum_tt.png` (the start-up from enable and the
io1 spectrum of that `make sim` run), `doc/layout_ota.png`, `doc/layout_cdu.png` and
`doc/layout_caps.png` (KLayout renderings of the drawn cells, made by `make layout-png` with
tools/layout_png.py from the GDS of this commit's scripts).

## Model

The model bench (`model`: benches/model.py and model/oscillator.py) solves the loop's
characteristic equation (the architecture's section 1, with this design's node assignment) at
every code. Its parameters come from block runs that it makes at the corner: the OTA's DC
transfer and ac response of every output at 16 tails, alpha of the CDU's p and n paths and its z
admittance, the capacitor array, the DAC's base and each bit's current into an OTA tail, and the
top's holds and servo inputs on the loop nodes. Gm is the describing function at the regulated
amplitude (CDTA3's detector copy at 10 uA peak), gm1 is whatever puts a root on the j-omega axis,
and the node losses and excess phase enter through the complex admittances and responses. The
bench compares the model's frequency at code 70 with a 32 us transistor run of the whole
oscillator that it makes at the same corner. It takes 45 to 58 s a corner on three threads.

The figures below come from `make fcode` on commit 1250d83 (runs build/fcode/CORNER). f_tran is
from the transistors, every other figure is from the model.

| figure (limit) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| f at code 70 (model), MHz | 5.247 | 5.299 | 4.245 | 6.617 |
| f at code 70 (transistors), MHz | 5.203 | 5.247 | 4.213 | 6.541 |
| f_err_pct (-3 to 3) | 0.85 | 0.98 | 0.75 | 1.16 |
| step_max_pct (at most 2) | 1.68 | 1.71 | 1.69 | 1.69 |
| imbalance_db (at most 0.5, stretch) | 0.26 | 0.26 | 0.25 | 0.28 |

The largest step is always the first, from code 0 to 1 (one unit on the base of 56).
model/fcode.csv holds the model's frequency at every code and corner. With the planted fault
dac_bit6_half the step from code 63 to 64 is 22 % at tt.

`make spectrum` (commit 3d3bd95) runs the same equations in the time domain over 4096 cycles at
tt and code 70, each OTA output as its measured DC transfer and the amplitude loop as a slow
proportional-integral loop: THD -58.2 dBc and a largest line of -58.4 dBc (the third harmonic),
at 19.97 uA and 5.18 MHz (`doc/plots/model_spectrum_tt.png`). The transistors give -46.7 dBc
(run C9), because the model leaves out the CDUs' and mirrors' own distortion. `make noise`
(commit 3d3bd95) gives an estimate of io1's close-in amplitude noise from `.noise` of the blocks
at tt (the kit's MOS thermal and flicker noise; no poly resistor is in the path). Inside the
amplitude loop's band it is the reference's relative noise: -110.7, -118.9 and -126.5 dBc/Hz at
1, 10 and 100 kHz from the carrier. The noise of CDTA3's xf copy sets a floor of -121.3 dBc/Hz
outside the loop. The detector's own noise is left out.

## Mismatch runs

The kit draws each device's mismatch with a sigma divided by sqrt(l w mult), where mult is a
parameter of the kit's device, not the instance multiplier m. An instance written with m = N and
no mult therefore draws one error with the sigma of a single finger and applies it to all N: its
sum came out sqrt(N) times too wide (a W = 4 L = 2 nfet at m = 16: 1.82 % against 0.33 % with
mult = 16 and 1.54 % for one finger, 40 seeds of a mirror deck). Every m = N in the undrawn cells
(bias, DAC, amplitude loop, comparator, servos, top) now carries mult = N, so a group of equal
fingers draws the sigma of their sum. Before that change the DAC's copies (it2, it3 and ita, 32
units each), its copy diode and the amplitude loop's mirrors drew single-unit sigmas; the first
release's mismatch runs and run C4 used that netlist. In the phase bench at tt the settled
amplitude over 10 of 12 samples spreads from 17.6 to 22.2 uA with mult and from 17.1 to 23.1 uA
without (runs m_mm and f_mm, `signoff sim ... phase --corner tt --samples 12`). The drawn OTA, CDU and capacitor array are extracted finger by finger and draw
each finger separately. Draws follow the netlist's device order, so a sample number is not the
same chip across two netlists: changes are compared by counts over the samples, never sample by
sample.

## Set up and run

On a fresh machine with the tools this project needs (ngspice 45, Icarus Verilog, GNU make,
Python 3 with venv, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool):

    bash .ci/run          # installs the Python packages, then runs the tests: make test
    make sim              # the oscillator from enable at code 70, tt, and its start-up plot
    make trim             # the trim bench (search closed round the transistors) at one corner
    make trim-mismatch    # the trim over eight mismatch samples at tt (outside CI)
    make layout           # the drawn cells' GDS into build/layout (never committed)
    make crossings        # each block's shortest bench at the corner crossings (outside CI)
    make layout-png       # doc/layout_*.png from the drawn cells
    make fcode            # the model bench at every corner, into model/fcode.csv (outside CI)
    make spectrum         # the model's long io1 spectrum at tt (outside CI)
    make noise            # close-in amplitude noise of io1 at tt, an estimate (outside CI)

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

## Budgets of the plan that this release misses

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
| whole oscillator at the 5 MHz code | 1050 uA | 1164 uA (trim bench, tt, run C9) | **over by 114 uA**, under the 1200 uA limit |

The block figures (run R3) add up to 1063 uA; the whole oscillator draws 101 uA more at tt (run C9). Part of it is
the OTA tails, 33.6 to 34.7 uA in the oscillator against the cdta bench's 31 uA; the rest is not
yet accounted for. Other budgets missed:

- Headroom (design review R1): the OTA tail's margin above the DAC sink's knee is 118 mV at
  ss_cold's 5 MHz tail and 63.7 mV at ss_hot's code-255 tail, against 50 mV (run m_cdta,
  extracted cells, after the OTA's splitters went to W = 5). The CDU's z output conductance is
  0.27 to 0.42 uS at tt, ss_cold and ff_cold and 3.92 uS at ss_hot, against 0.5 uS (row cdta_gz).
  VZ does not track temperature (1.13 V at ss_cold, 1.21 V at ss_hot), and at ss_hot the 0.50 V
  above it cannot hold the CDU's PMOS source, its common gate and the swing.
- Amplitude loop range: the top of the delta range is +11.9 % at least (plan: +10 %, run C9),
  and its floor near -40 %, deeper than the plan's -20 %, for the mismatch samples.
- Start: overshoot 2.97 % at most (plan 5 %, run C9); enable to rdy is within the plan's 1.5 us
  at every corner (0.90 us at ss_hot).
- Area: vz carries 41 pF of nfet gate capacitance (sixteen W=30 L=10 devices, 4800 um2 of gate)
  to keep its 2f ripple out of the OTAs (doc/failures.md); the plan had no decoupling there.
- Simulation: CI took 37.5 minutes in run C9 and 35.5 minutes in run C8 (the 45-minute bound is
  met; the specification aims at 30). The trim bench, the longest, ran four corners side by side
  within those runs (its search deck most of it). The KLU solver took 19 to 31 % off an oscillator
  run and the equal fingers written with m a further 23 % at tt.

## Documents

- `doc/design_review.rst`: the design review's faults, each with its test or run and its result.
- `doc/failures.md`: each design failure met, its cause and its fix.
- `doc/crossings.md`: each block's shortest bench at the corner crossings (made by `make
  crossings`).
- `signoff/pending`: every row not yet met at every corner, and every part of the specification
  not built yet.
