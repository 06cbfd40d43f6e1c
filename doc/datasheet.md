# lahqo datasheet

Four-phase current-mode quadrature oscillator, 5 MHz, 20 uA peak, SKY130 (1.8 V)

## 1. Description

lahqo supplies four output currents at 0, 90, 180 and 270 degrees, 20 uA peak at 5 MHz, to the
excitation driver and lock-in demodulator of a capacitive and bio-impedance sensor channel. The
frequency is trimmed to 5 MHz +-1.5 % at the temperature and supply of the last enable, by an 8-bit
tail code that an on-chip search sets at every enable. The core is the resistor-less oscillator of
three current differencing transconductance amplifiers (CDTAs) and two grounded capacitors of
"Current-mode current-tunable four-phase quadrature oscillator" (Chen and Wang, Optik 2014),
carried to one 1.8 V supply. Its characteristic equation is s^2 C1 C2 + s (gm2 - gm1) C2 + gm2 gm3
= 0, so the frequency is sqrt(gm2 gm3 / (C1 C2)) and gm1 = gm2 holds the oscillation. An amplitude
loop sets gm1 against a reference, and one current DAC scales gm1, gm2 and gm3 together, so io1 and
io2 stay balanced as the code moves.

The IP contains these blocks.

    bench: iref 10 uA, clk 40 MHz, enable; driver input model on io1..io4 (500 Ohm to vdd/2 || 1 pF)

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
      CDTA1 xb -> [zcd] -> osc -> [lahqo_ctrl: trim_search] -> d0..d7, osc_en, en
      until rdy: node 1 held at vzk (above vz, the kick), node 2 at vz, tails open

The analog cells are hand-written SPICE on the kit's nfet_01v8, pfet_01v8 and cap_mim_m3_1
(cells/): `cdu.sp`, `ota.sp` (`cdta.sp` joins them), `caps.sp`, `dac.sp`, `ampl.sp`, `zcd.sp`,
`bias.sp`, `servo.sp`, `core.sp` (the three CDTAs and the capacitors) and the top, `lahqo.sp`. The
OTA, the CDU and the capacitor array are drawn (layout/, Magic Tcl) and simulated extracted. The
control logic is SystemVerilog (rtl/): `lahqo_ctrl.sv` around `trim_search.sv`.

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
| vz | z-node and OTA reference, 1.149 V at tt (1.095 to 1.208 V over the corners, bias bench, run C15) | OTA ref inputs, servos |
| vzh, vzk | vz buffered, and vz + 4.9 to 11.6 mV (bias bench, run C15) | node 2 and node 1 hold levels (the start kick) |

## 2. Pins

The analog top cell `lahqo` (cells/lahqo.sp) has these pins.

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V analog supply and ground |
| iref | input | 10 uA reference current into the pin |
| en | input | enable, high active; low powers the IP down |
| d0..d7 | input | tail code, d0 the LSB, from lahqo_ctrl |
| osc_en | input | comparator on, high while the trim search counts; low holds osc low and stops its switching |
| io1..io4 | output | 0, 90, 180 and 270 degree currents, 20 uA peak, positive leaving the pin, io1 lagging io2 by 90 degrees |
| osc | output | comparator output for the trim search, high while io1's sense current flows in |
| vcm | output | mid-rail level, brought out for the load |

The control logic `lahqo_ctrl` (rtl/lahqo_ctrl.sv) has these ports. It runs on the 40 MHz clock
and its outputs en, code and osc_en drive the pins of the same names (code[k] to dk).

| port | direction | function |
|---|---|---|
| clk | input | 40 MHz clock |
| rst_n | input | asynchronous reset, low active |
| enable | input | the IP's enable request; a rising edge starts a trim |
| osc | input | the comparator output, synchronised inside |
| override | input | test override: code follows override_code and no trim runs |
| override_code[7:0] | input | code under override |
| en | output | enable to the IP, enable one clock late |
| code[7:0] | output | tail code to the DAC |
| osc_en | output | comparator on, high while the search runs |
| busy | output | high from enable's rising edge until the trim ends |
| done | output | high once a trim has ended, until the next starts |
| fail | output | with done: the last trim saw no osc edge or a count above MAXCOUNT in a window |

## 3. Operating conditions

The IP is specified over these conditions. The sign-off corners are tt (1.8 V, 27 C), ss_cold
(ss, 1.7 V, -40 C, high passives), ss_hot (ss, 1.7 V, 85 C, high passives) and ff_cold (ff,
1.9 V, -40 C, low passives).

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.7 | 1.8 | 1.9 | V |
| temperature | -40 | 27 | 85 | C |
| reference current into iref | | 10 | | uA |
| reference source resistance | 10 | | | MOhm |
| clock of lahqo_ctrl | | 40 | | MHz |
| load on each of io1..io4 | | 500 Ohm to vdd/2 in parallel with 1 pF | | |

## 4. Electrical characteristics

The figures below come from run C15: `.ci/run` on a clean clone of commit 6af08fe with an empty
HOME (2026-12-26, 71.6 minutes on 8 cores). Every oscillator bench in it simulates the OTA, the
CDU and the capacitor array extracted from their layout (capacitance only) and the bias cell,
DAC, amplitude loop, comparator and servos as schematics with estimated wire loads; that is
written "extracted core" below. Min and max are taken over the four corners of section 3 and
typ is tt. Figures marked "model" come from the model of section 7.

### 4.1 Oscillator after trim

The trim bench powers the IP up from enable, lets the search of section 5 choose the code round
the transistors, runs the chosen code and its two neighbours, and keeps the one nearest 5 MHz.

| parameter | min | typ | max | limit | unit | source |
|---|---|---|---|---|---|---|
| frequency after trim | 4.987 | 4.987 | 5.006 | 4.925 to 5.075 | MHz | trim bench, extracted core |
| trimmed code (tt, ss_cold, ss_hot, ff_cold) | 35 | 63 | 100 | | | 63, 62, 100, 35 |
| io1 amplitude | 19.66 | 20.21 | 20.62 | 19 to 21 | uA peak | trim bench, extracted core |
| io2/io1 amplitude ratio | -0.29 | -0.26 | -0.23 | +-1 | dB | trim bench, extracted core |
| quadrature error of io1 against io2 | 1.27 | 1.30 | 1.34 | +-3 | deg | trim bench, extracted core |
| THD of io1 | -50.3 | -46.4 | -42.9 | at most -34 (stretch -40) | dBc | trim bench, extracted core |
| supply current at the 5 MHz code | | 1.157 | | at most 1.2 (tt only) | mA | trim bench, extracted core |
| frequency at code 0 | 2.08 | 2.59 | 3.24 | at most 4.0 | MHz | range bench, extracted core |
| frequency at code 255 | 8.15 | 10.23 | 13.09 | at least 6.5 | MHz | range bench, extracted core |
| largest step between neighbouring codes | 1.68 | 1.68 | 1.71 | at most 2 | % | model |
| io1/io2 imbalance over 4 to 6.5 MHz | 0.25 | 0.26 | 0.28 | at most 0.5 (stretch) | dB | model |

Supply current is 1.002, 1.112 and 1.354 mA at ff_cold, ss_cold and ss_hot (run C15); the
specification sets its limit at tt only. The frequency step is largest from code 0 to 1 at every
corner, where one unit is added to the base of 56.

### 4.2 Start-up and loops

Start-up is timed from enable at the trimmed code, from enable at code 128 (the start bench:
every first enable after reset runs code 128 for the 14 us before the search), and from a supply
ramp of 10 us with enable tied high at code 70. While en is low, vz, vzh and vzk are held at vss,
so a re-enable starts as a power-up does.

| parameter | min | typ | max | limit | unit | source |
|---|---|---|---|---|---|---|
| first time io1 reaches 18 uA in magnitude after enable (t90); a spike before the release can set it | 2.28 | 6.63 | 9.25 | at most 20 | us | trim bench, extracted core |
| overshoot of the envelope after enable | -0.04 | 0.34 | 1.75 | at most 10 | % | trim bench, extracted core |
| t90 from enable at code 128 | 1.75 | 6.19 | 9.14 | at most 20 | us | start bench, extracted core |
| overshoot from enable at code 128 | 0.05 | 0.32 | 0.83 | at most 10 | % | start bench, extracted core |
| enable to rdy | 0.80 | 0.86 | 0.94 | at most 1.5 | us | trim bench, extracted core |
| t90 after the supply ramp ends | 0 | 0.26 | 7.93 | at most 20 | us | ramp bench, extracted core |
| second start against the first (t90) | -0.009 | -0.007 | -0.002 | +-0.5 | us | reenable bench, extracted core |
| overshoot of a 10 % reference step | 17.3 | 17.3 | 27.4 | at most 25 | % | refstep bench, extracted core; **miss**, no value at ss_hot |
| recovery from the large state | 7.7 | 7.7 | 13.0 | at most 20 | us | recover bench, extracted core; **no value** at ss_cold |
| least phase margin of any linear loop | 30.4 | 36.8 | 42.1 | at least 45 | deg | stability bench, extracted core; **miss** |
| delta (gm1 / gm2 - 1) at the trimmed code | -4.34 | -3.56 | -2.69 | -15 to 5 | % | trim bench, extracted core |

At ff, 1.9 V and 85 C with low passives, where the kick is largest and Gm is high, code 128 gives
t90 of 1.88 us and 0.40 % overshoot (start bench, run C15). A negative overshoot means that every
cycle peak after t90 stays below the settled amplitude. The least phase margin is that of the
rectifier's input loop in the amplitude detector at every corner. The comparator's input loop has
40.8 to 47.5 deg with the comparator off; every other loop has 48 deg or more. Figure 1 shows io1
and io2 from enable at tt with the trimmed code, and the spectrum of io1.

Figure 1: `doc/plots/start_tt.png` and `doc/plots/spectrum_tt.png` (made by `make
datasheet-plots RUN=C15` from the trim bench at tt in run C15, code 63, extracted core).

### 4.3 Over mismatch

The phase, rdy and offset benches run 40 fixed-seed mismatch samples at tt, code 70. A sample
whose io1 has not settled by 36 us gives no figure, and the sign-off counts it as a miss.

| parameter | samples with a figure | min | max | limit | unit | source |
|---|---|---|---|---|---|---|
| quadrature error | 35 of 40 | 0.94 | 2.09 | +-3 | deg | phase bench, extracted core |
| io1 amplitude | 35 of 40 | 16.66 | 21.84 | 19 to 21 (15 of 35 inside) | uA peak | phase bench, extracted core |
| io2/io1 amplitude ratio | 35 of 40 | -1.28 | 0.83 | | dB | phase bench, extracted core |
| envelope overshoot after enable | 35 of 40 | 0.21 | 237 | (9 of 35 above 10 %) | % | phase bench, extracted core |
| enable to rdy | 40 of 40 | 0.939 | 0.977 | at most 1.5 | us | rdy bench, schematic |
| DC error current into node 1, nodes held at VZ | 40 of 40 | -10.96 | 8.16 | +-12 | uA | offset bench, extracted core |
| DC error current into node 2, nodes held at VZ | 40 of 40 | -7.39 | 8.06 | +-7 (2 outside) | uA | offset bench, extracted core |

Samples 2, 18, 23, 28 and 35 give no figure (sample 35 settles from 29.5 us, too late for the
window). 13 of the 35 meet the amplitude, overshoot, t90 and phase limits together. The cause is
known: the amplitude detector reads the DC of the output copies as amplitude, so in some samples
the oscillation decays after the release and regrows late, and the settled amplitude carries each
sample's DC. Figure 2 shows the quadrature error and the amplitude of every sample.

Figure 2: `doc/plots/mismatch_tt.png` (made by `make datasheet-plots RUN=C15`, phase bench of
run C15, extracted core).

The trim over the first eight mismatch samples at tt (`make trim-mismatch`, outside CI) was last
run on commit f565e0b, before the servos and the drawn core, and trimmed only sample 1 of 8: in
the others the oscillation died or had not settled when the search counted, or the search set
fail. It has not been run on this release's circuits.

The kit draws each device's mismatch with a sigma divided by sqrt(l w mult), where mult is a
parameter of the kit's device and not the instance multiplier m. Every group of equal fingers in
the undrawn cells is written with m = N and mult = N, so it draws the sigma of their sum; the
drawn cells are extracted finger by finger. Draws follow the netlist's device order, so a sample
number is not the same chip across two netlists, and changes are compared by counts over the
samples.

### 4.4 Blocks

Each block also has its own bench with its real bias cell and loads. These are the block
figures of run C15 over the four corners.

| block figure | min | max | limit | unit | source |
|---|---|---|---|---|---|
| CDTA: phase of the unshared io1 path at 5 MHz | 1.20 | 1.27 | at most 1.6 | deg | cdta bench, extracted |
| CDTA: third harmonic at the regulated amplitude | -56.7 | -51.2 | at most -40 | dBc | cdta bench, extracted |
| CDTA: z output conductance | 0.27 | 3.92 | at most 0.5 (**miss** at ss_hot) | uS | cdta bench, extracted |
| CDTA: p input impedance | 272 | 820 | at most 1000 | Ohm | cdta bench, extracted |
| CDTA: tail margin above the DAC sink's knee (5 MHz tail at ss_cold, code 255 at ss_hot) | 63.7 | 118.1 | at least 50 | mV | cdta bench, extracted |
| DAC: copy error of it2, it3 and ita | 0.27 | 0.86 | at most 1 | % | dac bench, schematic |
| amplitude loop: rectifier error at 10 uA peak | 0.87 | 2.12 | +-3 | % | ampl bench, schematic |
| amplitude loop: reading of +-7 uA DC at 10 uA peak | 32.8 | 40.2 | +-1 (**miss**) | % | ampl bench, schematic |
| amplitude loop: delta range, low end | -99.4 | -87.3 | at most -20 | % | ampl bench, schematic |
| amplitude loop: delta range, high end | 11.9 | 14.8 | at least 10 | % | ampl bench, schematic |
| comparator: delay | 12.9 | 14.8 | at most 20 | ns | zcd bench, schematic |
| comparator: duty cycle at 5 MHz | 51.4 | 52.5 | 45 to 55 | % | zcd bench, schematic |
| comparator: hysteresis | 0.71 | 1.06 | 0.3 to 1.5 | uA | zcd bench, schematic |
| bias: supply current with en low | 0.045 | 0.073 | at most 1 | uA | bias bench, schematic |
| bias: enable to rdy | 0.88 | 1.10 | at most 1.5 | us | bias bench, schematic |

The comparator draws 20.3 uA at tt while osc_en is low (its input stage, which keeps iin at
vcm) and 26.5 uA while it runs (zcd bench, run C15).

## 5. Trim procedure

A rising edge of enable starts a trim. lahqo_ctrl raises en one clock later and waits 560 clocks
(14 us), in which rdy releases the held nodes and the amplitude loop settles. It then raises osc_en
and starts the binary search of trim_search at code 128. Each of the eight steps sets one bit,
waits 80 clocks (2 us) for the tails and the loop, and counts both edges of osc over a 400-clock
window (10 us). A count above 100 edges (5 MHz) clears the bit. At the end the code is held, osc_en
falls, busy falls and done rises, so the comparator stops switching beside the running oscillator.
The code is not updated while the IP runs, so the frequency then follows temperature and supply,
and a new enable trims again. The trim takes 4410 clocks, 110.3 us at 40 MHz from enable (logic
bench). A window with no edge or with more than 300 edges ends the trim with fail, and the last
good code (128 after reset) is kept. Override holds the code at override_code and stops any trim.

The parameters of the logic are these.

| parameter | value | function |
|---|---|---|
| WAIT | 560 clocks (14 us) | en to the search's start |
| SETTLE | 80 clocks (2 us) | settling after each code change |
| WINDOW | 400 clocks (10 us) | counting window |
| TARGET | 100 edges | both edges of osc at 5 MHz in WINDOW |
| MAXCOUNT | 300 edges | above every code at every corner; more is a chattering comparator |

The registers of lahqo_ctrl and trim_search are listed in the README.

In run C15 the search chose codes 63, 61, 100 and 34 at tt, ss_cold, ss_hot and ff_cold. At ss_cold
and ff_cold the code one above (62 and 35) lay nearer 5 MHz, and the trim bench keeps the nearest
of the three codes run. The trim took 110.3 us from enable at every corner. The cocotb bench of the
logic (logic bench) drives lahqo_ctrl with an oscillator that follows the model's f(code) at each
corner, with the comparator's delay and jitter, and checks the chosen code against the best one, a
dead and a chattering oscillator, a restart and the override; it also checks that osc_en is high
only while the search runs.

## 6. Output load

Each of io1..io4 is specified into the input of the excitation driver, modelled as 500 Ohm to
vdd/2 in parallel with 1 pF, with about 20 fF of wire. The outputs are current outputs, positive
leaving the pin, compliant over vcm +-0.1 V, so a 20 uA peak swing across 500 Ohm (10 mV) is far
inside their range. io3 and io4 are the inverses of io1 and io2 from the same output stages.

## 7. Model

The model (model/oscillator.py) solves the loop's characteristic equation at every code, with
alpha and beta of each path, the describing-function Gm of each CDTA at the regulated amplitude,
the node losses and the excess phase entering through complex admittances and responses at the
frequency. gm1 is whatever puts a root on the j-omega axis, as the amplitude loop does. The
model bench (benches/model.py) takes every parameter from block runs that it makes at the
corner: the OTA's DC transfer and the ac response of each output at 16 tails, alpha of the CDU's
p and n paths and its z admittance, the capacitor array, the DAC's base and each bit's current
into an OTA tail, and the top's holds and servo inputs on the loop nodes. It checks itself
against a 32 us transistor run of the whole oscillator at code 70, made at the same corner.

The model bench's figures in run C15 are these. f_tran is the bench's own transistor run at
code 70; every other figure is from the model.

| figure | tt | ss_cold | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|
| f at code 70 (model), MHz | 5.247 | 5.299 | 4.245 | 6.617 | |
| f at code 70 (transistors, extracted core), MHz | 5.203 | 5.247 | 4.213 | 6.541 | |
| model against transistors, % | 0.85 | 0.98 | 0.75 | 1.16 | -3 to 3 |
| largest code step, % | 1.68 | 1.71 | 1.69 | 1.69 | at most 2 |
| io1/io2 imbalance over 4 to 6.5 MHz, dB | 0.26 | 0.26 | 0.25 | 0.28 | at most 0.5 (stretch) |
| quadrature error at code 70 (model), deg | 1.37 | 1.28 | 1.08 | 1.69 | |
| quadrature error at code 70 (transistors), deg | 1.36 | 1.33 | 1.06 | 1.69 | |

The model reads 0.75 to 1.16 % above the transistors at every corner, and the cause of that
residue is not found. Figure 3 shows f(code) at each corner from the model, with the transistor
frequencies of run C15 at the end codes and the trimmed code.

Figure 3: `doc/plots/fcode.png` (made by `make datasheet-plots RUN=C15` from model/fcode.csv and
run C15).

model/fcode.csv is written by `make fcode` (commit 1250d83; the model bench gives the same figures
in run C15), which runs the model bench at every corner. The cocotb bench of the logic reads it.
The largest step is always the first, from code 0 to 1 (one unit on the base of 56). With the
planted fault dac_bit6_half (bit 6 with 32 units) the step from code 63 to 64 is 22 % at tt, and
the sign-off catches it on code_step.

`make spectrum` runs the same equations in the time domain over 4096 cycles at tt and code 70, each
OTA output as its measured DC transfer and the amplitude loop as a slow proportional-integral loop
(20 kHz crossover, a pole at 200 kHz, chosen for the model and not measured from the ampl cell). It
gives THD of -58.2 dBc with the third harmonic the largest line (-58.4 dBc), at 19.97 uA and 5.18
MHz (commit 3d3bd95, `doc/plots/model_spectrum_tt.png`). The transistors give -46.4 dBc at tt (run
C15), because the model leaves out the CDUs' and mirrors' own distortion, so the spectrum of the
model is not a THD figure of the IP.

`make noise` gives an estimate of io1's close-in amplitude noise from `.noise` of the blocks at
tt, and it is labelled as one: ngspice has no periodic noise analysis and its devices are silent
in a transient run. The sources are the kit's MOS thermal and flicker noise and the bench
reference's 10 MOhm; no poly resistor lies in the path. Inside the amplitude loop's band the
amplitude noise is the reference's relative noise, -110.7, -118.9 and -126.5 dBc/Hz at 1, 10 and
100 kHz from the carrier. The noise of CDTA3's xf copy sets a floor of -121.3 dBc/Hz outside the
loop. The detector's own noise is left out (commit 3d3bd95).

## 8. Layout

The OTA, the CDU and the capacitor array are drawn by one short Magic Tcl script each (layout/),
which places the kit's generated devices in rows with the matching below and draws each net as
straight tracks. `make layout` writes their GDS to build/layout (never committed). Each cell has
its own sign-off configuration (signoff/ota.toml, cdu.toml, caps.toml) in which drc, lvs and pex
must pass, and every oscillator bench simulates the three extracted (capacitance only).

The drawn cells have these sizes (bounding boxes of the GDS that `make layout` builds from the
scripts of commit 1ce2d9f, read with KLayout's Python module).

| cell | matching | size (um) | area (um2) | count in the IP |
|---|---|---|---|---|
| ota | interdigitated doublet pairs with dummies, common-centroid mirror units | 99.7 x 96.2 | 9590 | 3 |
| cdu | common-centroid mirror and CDU units | 102.1 x 112.5 | 11490 | 3 |
| caps | C1 and C2 in one common-centroid array of 14.6 x 14.6 um MIM units | 89.1 x 101.0 | 9000 | 1 |

The drawn cells add up to 0.072 mm2. The bias cell, DAC, amplitude loop, comparator, servos and
the assembly of the core and the top are not drawn yet, so the IP's area is not known; the
routed logic (section 9) takes 99.3 x 99.3 um. Figure 4 shows the drawn cells and the routed
logic.

Figure 4: `doc/layout_ota.png`, `doc/layout_cdu.png`, `doc/layout_caps.png` (made by `make
layout-png`) and `doc/flow_routed.png` (made by `make flow`).

## 9. Logic implementation

lahqo_ctrl with trim_search goes through the kit's stock OpenROAD flow on sky130hd (flow/, `make
flow`), timed at 40 MHz with a 5 % derate at the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V,
-40 C) Liberty corners. The kit has no ss view at 1.7 V, so the slow corner takes the 1.60 V view;
both views lie outside the IP's range. osc is asynchronous to clk and lands on a two-flop
synchroniser, so its path is bounded to one period and not held. The flow gives these figures
(run C15).

| figure | slow | fast | limit |
|---|---|---|---|
| worst setup slack | 16.52 ns | 18.98 ns | at least 0 |
| worst hold slack | 0.686 ns | 0.211 ns | at least 0 |
| routing DRC errors and antenna violations | 0 | | 0 |
| standard cells | 538 | | |
| die | 99.3 x 99.3 um | | |

The logic passes its Icarus benches and the cocotb bench with no failure, and the reset test
finds no x or z on any output after reset, with the clock stopped or running and the inputs
unknown (logic bench, run C15). yosys finds no latch (`make lint`).

## 10. Changes from the published design

The IP departs from the published oscillator in these ways.

- One 1.8 V supply (1.7 to 1.9 V, -40 to 85 C) with VCM = vdd/2 for p, n and the outputs, and a
  z-node and OTA reference level VZ above it, in place of the +-1.2 V split supply.
- One bias voltage is replaced by an 8-bit binary current DAC on a fixed base (I_T = I_u (56 +
  code)) that scales gm1, gm2 and gm3 together through cascoded copies. Tuning gm3 alone would
  make the io1/io2 ratio drift with frequency.
- gm1 is set by an amplitude loop (rectifier, OTA-C integrator with a zero, soft start) and not
  by matching gm1 = gm2.
- C1 = C2 (the paper has 8 pF and 19 pF), so that io1 and io2 balance. In this node assignment
  |io1/io2| = sqrt(gm3 C1 / (gm2 C2)); the paper's sqrt(gm2 C1 / (gm3 C2)) is the same ratio with
  gm2 and gm3 exchanged. Here gm2 = gm3 and C1 = C2, so the ratio is one by construction.
- 20 uA outputs through x2 output copies; the internal loop currents are 10 uA peak.
- A held, self-timed start: until rdy, node 1 is held at vzk, just above VZ (the kick), and node 2
  at VZ, and the three OTA tails are open; rdy releases them with the amplitude loop's integrator.
  Slow DC servos hold both loop nodes at VZ against the offsets of the CDUs and OTAs.
- Node 2 is fed through CDTA3's p input by CDTA2's inverting output (the paper feeds n3 from a
  non-inverting output), because the p to z path has no mirror and so less lag in the unshared
  io1 path.
- The OTA is a multi-tanh doublet (two pairs, 7:1, opposite offsets), so Gm grows nearly in
  proportion to the tail current and the 8-bit code spans the tuning range.
- A current comparator and the trim logic are added; the comparator runs only while the search
  counts (pin osc_en), to keep its switching out of the running oscillator and its supply.

## 11. Verification

`signoff`, the project's sign-off tool, judges every row of the specification and the project's
own rows from the benches (signoff/lahqo.toml includes the locked limits). Only a last line of
SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on the pending
list (signoff/pending, section 12). `.ci/run` installs the Python packages and runs `make test`:
the pytest tests of every measurement script, the logic's lint and benches, and `signoff run` on
every configuration in signoff/. The oscillator's configuration runs each bench at the four
corners, the phase, rdy and offset benches over 40 fixed-seed mismatch samples at tt, and the
planted faults below. Each drawn cell has its own configuration with drc, lvs and pex.

Each planted fault is a patch applied to a copy, whose first lines say that it is a deliberate
test bug. The faults are these.

| fault | slip | caught by |
|---|---|---|
| dac_it3_one_device | the DAC's it3 copy drawn as one W = 128 um device in place of 32 units | row dac_copy (dac bench) |
| dac_bit6_half | the DAC's bit 6 with 32 units in place of 64 | row code_step (model) |
| search_wrong_side | the search clears a bit on the wrong side of TARGET | row logic_bench (logic bench) |
| c2_unit_on_c1 | one C2 unit's top plate joined to node 1 in the capacitor array's layout | lvs of the capacitor array |

In run C15 every planted fault was caught, every drawn cell passed drc, lvs and pex with its own
row met, and the oscillator's configuration ended SIGNOFF OPEN (every failing row on the pending
list, section 12) and the caps, cdu and ota configurations SIGNOFF PASS. `.ci/run` took 71.6
minutes on 8 cores in run C15 (521 CPU-minutes), most of it in the trim bench's four search decks
of 111 us each and the 40 mismatch runs of the phase bench. That is over the 45 minutes that CI may
take. The same decks ran slower on the machine of run C15 than on that of the earlier runs, which
took 36.4 to 39.2 minutes: the phase bench at tt took 116 and 120 s there with the circuits before
and after the changes of run C15 side by side, against 71 s before. The start bench adds five runs
of about 3 minutes each, and the reenable bench's 4 ns step about 3 minutes a corner. Under the
full load of run C15 one trim corner took 33 (tt) to 42 minutes (ff_cold).

## 12. Open items

These rows are not met at every corner, or give no value, in run C15. Each stays on the pending
list with its cause, and no limit is eased.

| row | figure in run C15 | cause |
|---|---|---|
| phase_mismatch, phase_amp | 5 of 40 samples give no figure; io1 16.66 to 21.84 uA, 15 of 35 inside 19 to 21 uA | the amplitude detector reads the output copies' DC as amplitude, so some samples decay after the release and regrow late |
| offset_node2 | -7.39 to 8.06 uA, 2 of 40 outside +-7 uA | the CDU and OTA mismatch of the draw since the comparator's devices were added |
| loop_stability | 30.4 deg at ff_cold (rectifier input loop) | too little margin in the rectifier's input loop; the comparator's input loop has 40.8 deg with the comparator off |
| amplitude_loop_step | 27.4 % at ss_cold, 25.5 % at ff_cold, no value at ss_hot | not found; the comparator off after the trim raised it at tt in run C11 (12.8 % with it held on, run rs_on, against 21.4 %); at ss_hot the target copy's cascode in triode |
| recover_time | no value at ss_cold | the loop bursts into the large state and creeps |
| cdta_gz | 3.92 uS at ss_hot | the CDU's PMOS common gate enters triode, because VZ does not track temperature |
| detector_dc | 32.8 to 40.2 % | the plain full-wave rectifier reads DC as amplitude |

The corner crossings of the specification (each block's shortest bench at six crossings, `make
crossings`, doc/crossings.md) found 13 rows missed and no block bench that stopped working. Among
them, the code-255 tail margin reads 30.3 to 44.6 mV at the three cold crossings, and there the
whole oscillator does stop working: with ss devices at 1.7 V, -40 C and low passives, io1 at code
255 bursts irregularly to about 140 uA between stretches of small 55 MHz ringing and never settles
into a sine, so the range row's top end fails at that crossing (run x255, code 255 alone for 24 us
on commit 6af08fe, outside CI; the range bench's 48 us there did not finish in 30 minutes). That
margin is the likely cause. None of these misses is mended yet. The bias cell, DAC, amplitude loop,
comparator and servos are not drawn, and the core and the top are not assembled, so the IP's area
and the extracted figures of those blocks are not known yet.

The block budgets of the lahqo architecture (section 4) are targets, not limits. One CDTA draws 258
uA against 255 uA and the amplitude loop 75 uA against 65 uA (block benches of run R3, the first
release's sign-off run on commit 7d9fdbc), and the whole oscillator 1157 uA against 1050 uA at tt
(run C15), within the 1.2 mA limit.
