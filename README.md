# lahqo

lahqo is a four-phase current-mode quadrature oscillator IP on SKY130 for an impedance-sensing
chip. It supplies io1..io4 at 0, 90, 180 and 270 degrees, 20 uA peak at 5 MHz trimmed to +-1.5 %,
into the excitation driver and lock-in demodulator of a capacitive and bio-impedance sensor
channel, and it is judged on THD, quadrature error and amplitude balance. It carries the
resistor-less three-CDTA, two-grounded-capacitor oscillator of "Current-mode current-tunable
four-phase quadrature oscillator" (Chen and Wang, Optik 2014) to one 1.8 V supply, with a code
DAC, an amplitude loop, a comparator and the control logic that trims the frequency at every
enable.

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the pins, the operating conditions,
the electrical characteristics over the corners and the mismatch run with the run that made each
figure, the trim procedure, the model, the layout, the changes from the published design and what
is still open.

## 1. Status

This is the third release. At every corner the whole oscillator, on transistors with its OTA,
CDU and capacitor array extracted, trims to 4.987 to 5.006 MHz with THD of -42.9 dBc or better,
1.26 to 1.34 deg of quadrature error and 19.66 to 20.62 uA on io1, and starts within 9.25 us
with 1.75 % overshoot at most. The first start after reset, at code 128, overshoots 0.83 % at
most over the corners and 0.40 % at ff, 1.9 V, 85 C (run C15, the clean-clone run of commit
6af08fe named in the datasheet). The model agrees with the transistors within 1.17 %, the logic
passes its benches and the stock OpenROAD flow with positive slack, and the four planted faults
are caught. The mismatch run and the amplitude loop are not closed: eight rows of the
oscillator's configuration miss or give no value at some corner or sample, each listed with its
cause in `signoff/pending` and in section 12 of the datasheet.

## 2. Files

The project holds these folders.

| folder | contents |
|---|---|
| cells/ | the analog cells, one hand-written SPICE subcircuit a file; `lahqo.sp` is the top |
| layout/ | Magic Tcl scripts of the drawn OTA, CDU and capacitor array |
| rtl/ | `lahqo_ctrl.sv` and `trim_search.sv`, the control logic |
| benches/ | ngspice decks and command benches, one file a bench |
| model/ | the loop model, its spectrum and noise estimates, and its frequency table `fcode.csv` |
| tb/ | the logic's Icarus and cocotb benches |
| flow/ | the OpenROAD flow configuration of the logic |
| tools/ | waveform measurement, plots and layout pictures |
| faults/ | the planted faults, each a patch applied to a copy |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, failures, crossings and plots |
| tests/ | pytest tests of every measurement script, with their inputs in tests/cases/ |

## 3. Set up and run

The project needs ngspice 45, Icarus Verilog, yosys, OpenROAD with its flow scripts under
`$FLOW_HOME`, Magic, GNU make, Python 3 with venv, the SKY130 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off tool. These commands are provided.

    bash .ci/run          # installs the Python packages, then runs the tests: make test
    make test             # pytest, the logic's lint and benches, signoff run on signoff/*.toml
    make bench BENCH=cdta CORNER=ss_cold   # one bench at one corner
    make sim              # the oscillator from enable at code 70, tt, and its start-up plot
    make trim             # the trim bench (search closed round the transistors) at one corner
    make trim-mismatch    # the trim over eight mismatch samples at tt (outside CI)
    make layout           # the drawn cells' GDS into build/layout (never committed)
    make layout-png       # doc/layout_*.png from the drawn cells
    make flow             # the logic through the OpenROAD flow, and doc/flow_routed.png
    make crossings        # each block's shortest bench at the corner crossings (outside CI)
    make fcode            # the model bench at every corner, into model/fcode.csv (outside CI)
    make spectrum         # the model's long io1 spectrum at tt (outside CI)
    make noise            # close-in amplitude noise of io1 at tt, an estimate (outside CI)
    make datasheet-plots RUN=C11   # the datasheet's plots from a finished sign-off run

`signoff` judges the rows of the specification and the project's own rows from the benches. Its
last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the pending list, `signoff/pending`, which CI prints. `.ci/run` took
71.6 minutes on 8 cores in run C15 (a clean clone of commit 6af08fe with an empty HOME), over the
45 minutes that CI may take, and ended SIGNOFF OPEN for the oscillator and SIGNOFF PASS for the
three drawn cells. Section 11 of the datasheet gives what took the time.

## 4. Control logic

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

lahqo_ctrl holds these registers.

| register | width | reset | function |
|---|---|---|---|
| state | 2 | IDLE | IDLE, WAITING (the 14 us wait) or SEARCHING |
| timer | 10 | 0 | clocks left of the wait |
| start | 1 | 0 | one-clock start pulse to trim_search |
| trimmed | 8 | 128 | the last good code, held after the trim |
| code | 8 | 128 | code to the DAC: override_code, the search's code while searching, or trimmed |
| en, osc_en, busy, done, fail | 1 each | 0 | the outputs of the same names |

trim_search holds a two-flop synchroniser and an edge flop on osc, its state (IDLE, SETTLING,
COUNTING), a 9-bit window timer, a 9-bit edge count that saturates at 301, the bit index and its
code.

## 5. Documents

- `doc/datasheet.md`: the datasheet.
- `doc/design_review.rst`: the design review's faults, each with its test or run and its result.
- `doc/failures.md`: each design failure met, its cause and its fix.
- `doc/crossings.md`: each block's shortest bench at the corner crossings (made by `make
  crossings`).
- `signoff/pending`: every row not yet met at every corner, and every part of the specification
  not built yet.
