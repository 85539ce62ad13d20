# duccalmix

duccalmix is a self-calibrating double-balanced down-conversion mixer macro on IHP SG13G2 for the
low-IF receiver of a telemetry chip: RF 450 MHz, LO 440 MHz, IF 10 MHz. An npn13G2 Gilbert cell is
switched hard by a limited LO, so its conversion gain is set by the ratio of its rppd loads to its
rppd degeneration. The IF output is DC-coupled to the next filter, and at start-up a 6-bit
successive-approximation loop trims the output offset through a current DAC on the IF nodes.

```
 LOP/LON --> lo_limiter ==AC==> switching_quad --RL || CL--> IFP/IFN --> filter input
                                     ^                    |  ^
 RFP/RFN --> rf_pair (RE, tail) -----+                    |  +-- offset_dac <-- CODE[5:0], HALF
                                                          v                        ^
 bias: tail reference, VBQ, VBRF, VBLO, VBN    offset_comparator --> offset_search (RTL)
                                               (auto-zero, strobe)   CLK, RST_N, AZ, DONE
```

Three blocks are drawn with the kit's PCells by short klayout.db scripts in `layout/`: the
Gilbert core (`gilbert_core`: RF pair, tail, degeneration, quad, loads and dummies), the LO
limiter (`lo_limiter`) and the offset comparator (`offset_comparator`, with the kit's gates copied
from its GDS). Each is signed off alone in its own configuration, and every macro figure below is
simulated on their extractions. The bias and the trim DAC are still schematics with estimated
wire loads, and the analog top is not yet drawn as one cell.

| gilbert_core, 105 um by 86 um | lo_limiter, 117 um by 129 um | offset_comparator, 129 um by 156 um |
|---|---|---|
| ![gilbert_core](doc/gilbert_core_layout.png) | ![lo_limiter](doc/lo_limiter_layout.png) | ![offset_comparator](doc/offset_comparator_layout.png) |

## Results

Every figure below comes from one run: `.ci/run` on a clean clone of commit 0672fd8 with an empty
HOME, on this 8-core machine on 2026-12-25. It ran `signoff run --release` on the configurations
of the three drawn blocks and of the macro, and each ended SIGNOFF PASS. Each block row is on
that block's own extraction, loaded by its neighbours. The macro figures ("extracted blocks")
are simulated on the analog top with the extracted core, limiter and comparator (their MOS
fingers merged and shorted dummies dropped, see the design notes) and with the bias and the DAC
as schematics with estimated wire loads; signoff's own table calls that "schematic" because not
every block is drawn. `doc/datasheet.md` gives the curves and the model's records.

| Figure | Limit | Netlist | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| Core alone, gain with the LO at the quad bases | 5 to 9 dB | extracted core alone | 7.60 dB | 7.76 dB | 7.25 dB |
| LO swing at the quad bases, -3 dBm, into the core | 200 mV min | extracted limiter and core | 292 mV | 294 mV | 284 mV |
| Comparator threshold after auto-zero, nominal | within 0.3 mV | extracted comparator | -0.146 mV | -0.084 mV | -0.182 mV |
| Conversion gain, -30 dBm, trimmed (code 0) | 5 to 9 dB | core, limiter, comparator extracted | 7.13 dB | 7.15 dB | 6.91 dB |
| Gain over 3.0 to 3.6 V and -40 to 125 C (tt) | typical +-1 dB | core, limiter, comparator extracted | 6.66 to 7.41 dB |  |  |
| Small-signal gain less gain at -10 dBm | within 1 dB | core, limiter, comparator extracted | 0.026 dB | 0.014 dB | 0.056 dB |
| Gain at trim codes +31, -31 | 5 to 9 dB | core, limiter, comparator extracted | 7.15, 7.16 dB | 7.17, 7.18 dB | 6.93, 6.93 dB |
| Offset after calibration, nominal | within 4 mV | core, limiter, comparator extracted | -0.033 mV | -0.051 mV | -0.018 mV |
| Offset after calibration, 8 draws a corner | within 4 mV | core, limiter, comparator extracted | -0.46 to 0.48 mV | -0.89 to 0.93 mV | -0.96 to 0.12 mV |
| Offset before trim, 8 draws a corner (printed) |  | core, limiter, comparator extracted | -6.03 to 4.93 mV | -5.80 to 4.49 mV | -6.81 to 6.04 mV |
| Calibration time from reset release | 1 us | core, limiter, comparator extracted | 0.850 us | 0.850 us | 0.850 us |
| Supply power, LO running | 30 mW | core, limiter, comparator extracted | 23.9 mW |  |  |
| DAC span, smaller direction | 50 mV min | core, limiter, comparator extracted | 53.0 mV | 53.3 mV | 52.7 mV |
| DAC step error at the latch, 16 and 8 LSB | 0.25 LSB | core, limiter, comparator extracted | 0.040 LSB | 0.031 LSB | 0.087 LSB |
| Comparator offset at the IF pins, sigma of 8 draws | 0.5 mV | extracted comparator in the macro | 0.310 mV |  |  |
| Latch-gate difference when auto-zero ends, 8 draws | within 5 mV | core, limiter, comparator extracted | -0.06 to 0.08 mV | -0.07 to 0.05 mV | -0.06 to 0.11 mV |
| Highest HBT Vce at 3.6 V, -40 and 125 C | 1.5 V | core, limiter, comparator extracted | 1.35, 1.21 V | 1.36, 1.25 V | 1.34, 1.19 V |
| Bias phase margin, smaller loop | 45 deg min | bias schematic | 71.1 deg | 71.6 deg | 69.5 deg |
| Settle error 0.5 us after the supplies, 3.0 to 3.6 V | 1% | core, limiter, comparator extracted | 0.061% | 0.138% | 0.099% |
| VCC current after a 10 us ramp | 4 mA min | core, limiter, comparator extracted | 7.24 mA | 6.59 mA | 7.95 mA |
| Tail current after the ramp, and from zero current | 2 mA min | core, limiter, comparator extracted | 2.95, 2.95 mA | 2.70, 2.70 mA | 3.22, 3.22 mA |
| Tail current from zero with 1 Mohm leakage, 125 C | 2 mA min | core, limiter, comparator extracted | 2.90 mA | 2.65 mA | 3.21 mA |
| Model gain less transistor gain | within 0.5 dB | model and core, limiter, comparator extracted | +0.057 dB | +0.054 dB | +0.053 dB |
| Logic bench failures (78 cases), unknown outputs after reset | 0, 0 | RTL and model | 0, 0 |  |  |
| Flow: route violations, worst slack slow and fast, 5% derate | 0, 0 ns min | routed register | 0, +0.426 ns, +0.181 ns |  |  |
| LO feedthrough, nominal (stretch) | -40 dBc | core, limiter, comparator extracted | -59.0 dBc | -59.9 dBc | -58.4 dBc |
| LO feedthrough, 8 draws at code 0 (stretch) | -40 dBc | core, limiter, comparator extracted | -44.9 to -23.0 dBc |  |  |
| DSB noise figure, .noise estimate (stretch) | 14 dB | core and comparator extracted, quad held | 7.85 dB | 8.10 dB | 7.68 dB |

The gain spread goals (highest less typical, typical less lowest) are 0.28 and 0.47 dB against 1
dB. The search now rounds to the nearest code: over the 24 transistor draws the offset after
calibration is within 0.96 mV, against 2.28 mV when it truncated (CI run of 7a80150), and the
model's yield record (`make yield`, 200 draws a corner, record of commit cd9e1da) ends every
calibration within 4 mV, worst 1.87 mV at fast_hot, against 2.60 mV before (record of 7a80150).
The plan's goal of 1.5 mV for every draw is met by the 24 transistor draws of this run, within
the step error given below, but not by the model: 15 of its 600 draws end above it. Each such
model draw has a comparator threshold of 0.63 mV or more, and the binary DAC's bit 0 runs 17 to
36% above its mean step (model parameters of commit cd9e1da), which moves the decision levels
off the midpoints; the unit-array DAC of the next phase removes the second cause. The
calibration deck's 50 ps step cap itself leaves up to 0.46 mV of error in the offset after trim
and up to 1.5 mV before it, against the same draws under a 10 ps cap, and one of the five runs
redone that way ends one code apart (design notes, "The calibration figures carry step error").

The LO feedthrough over mismatch draws misses its stretch goal. Its ratio to the IF tone is about
twice the RF pair's offset over the RF amplitude, so the row is limited by mismatch; the model's
record (`make lo-feedthrough`, commit cd9e1da) gives a median of -29.8 dBc at tt. The noise figure is a .noise
estimate with the quad held switched, scaled by pi^2/8 for folding; it does not yet include the
quad's transition noise, so it reads low. Extraction merges repeated instances that share all
their nets (the quad halves, the comparator's preamp halves), so each such group gets one
mismatch draw in the macro runs; whether that widens or narrows the macro's mismatch spread
against separate draws was not measured.

## Run time

The CI run above took 1567 s (26.1 minutes) of wall time, inside the 30-minute aim, and 175
CPU-minutes of user time on 8 cores. The transistor runs of every configuration, faults
included, come to about 174 CPU-minutes, against the 120 aimed at, so that budget is not met and stands in the pending list. Drawing the limiter
and the comparator raised the cost of every macro run: one calibration run took 127 s on the
schematics and 166 s on the simplified extractions, and a stress run about three times its
schematic time (design notes, "Every finger a device", around commit 29632e0). On a 2-core machine the same work would need about 90 minutes (this run's CPU
time over two cores; CI was not run on a 2-core machine), inside CI's 120-minute limit but with
little margin. A second clean-clone run on commit a55f364, which after 0672fd8 changes only
documents, the pending list, the end of `.ci/run` (it prints that list) and a check in the
extraction's simplification (the netlists are the same), gave the same figures in 1543 s of wall
time and 173 CPU-minutes of user time, 171 of them in transistor runs, again with SIGNOFF PASS on
every configuration.

The table gives each bench's runs and their wall seconds, read from the times of the files in
each run folder, with eight runs at once on eight cores, so each is close to the run's CPU time.

| Configuration | Bench | Runs | Seconds | Per run |
|---|---|---|---|---|
| duccalmix | calibration | 27 | 3658 | 135 |
| duccalmix | stress | 6 | 2193 | 365 |
| duccalmix | conversion | 20 | 2058 | 103 |
| duccalmix | model | 15 | 541 | 36 |
| duccalmix | conversion_codes | 3 | 335 | 112 |
| duccalmix | comparator | 8 | 285 | 36 |
| duccalmix | dac | 3 | 268 | 89 |
| duccalmix | fault dac_msb_as_bit3 (dac bench) | 3 | 248 | 83 |
| duccalmix | dac_settling | 3 | 227 | 76 |
| duccalmix | startup | 6 | 219 | 36 |
| offset_comparator | comparator | 3 | 130 | 43 |
| duccalmix | fault kick_gate_on_sense (startup bench) | 3 | 87 | 29 |
| gilbert_core | core | 3 | 80 | 27 |
| lo_limiter | limiter | 3 | 40 | 13 |
| duccalmix | settle | 9 | 37 | 4 |
| duccalmix | noise | 3 | 4 | 1 |
| duccalmix | stability | 3 | 3 | 1 |
| All | | 121 | 10413 (173.6 minutes) | |

The levers used (each old and new deck compared on the same circuits in the design notes) are
KLU in every transient deck but the stress and noise decks, the calibration LO started 100 ns
before auto-zero ends with the run ending at 1.75 us, the comparator's threshold found in one
run, one 100 ns stress dwell at each LO level and code sign, a shorter DAC span run, the DAC
settling run under a 1 ns cap until its first strobe, and the macro simulated on extractions
with merged fingers. The calibration, stress and conversion decks on a pacer without
breakpoints were faster but moved a code, a peak or the feedthrough, so they were not kept.

## Use

| Port | Direction | Level | Notes |
|---|---|---|---|
| VCC | supply | 3.0 to 3.6 V | analog blocks |
| VDDL | supply | 1.08 to 1.32 V | latch, logic and boundary buffers |
| VSS | ground | 0 V | |
| RFP, RFN | in | biased inside at about 0.53 VCC | AC coupled through at most 5 pF a pin; 100 ohm differential source |
| LOP, LON | in | 100 ohm termination inside | 0 dBm (-3 to +3 dBm) at 440 MHz |
| IFP, IFN | out | DC, about VCC - 0.8 V | filter input, 20 kohm differential, 1 pF a pin |
| CLK | in | VDDL | 10 MHz, coherent with the LO |
| RST_N | in | VDDL | low holds code 0 and auto-zero; calibration starts at release |
| DONE | out | VDDL | high once the code is set |
| CODE5..CODE0 | out | VDDL | CODE5 is the sign (sink on IFP), CODE4..CODE0 the magnitude |

The macro needs 0.5 us after both supplies are up before the bias is within 1% of its final
value (divider taps, tail reference and tail current). The LO may start and RST_N may be
released only after that settle time. The power-up benches (settle, start-up and stress) ramp
both supplies over 200 ns and keep to it. Every other bench starts from the macro's DC operating
point with both supplies up, which stands for a macro whose settle time has passed, and checks
the tail and supply currents at its first timepoint. There RST_N is released at 0.1 us and the
LO starts at 0.25 us, 100 ns before auto-zero ends. The RF coupling must stay at 5 pF a pin or
less, because the input bias resistors charge it from the VBRF tap during the settle time.

After RST_N rises, the register waits two clock cycles in auto-zero, then decides the sign with the
magnitude at zero and the magnitude bits 4 to 0, one bit a clock. During the magnitude trials a
half-LSB sink is held on the side opposite the sign's sink, so the search ends on the nearest
code. DONE rises 850 ns after release.
From then on AZ stays low, the comparator strobe is stopped and the code is held until the next
reset.

## Commands

`signoff` is a required tool, installed on the machine; only its last line SIGNOFF PASS is a
sign-off. The commands below do their own set-up (the Icarus build of the register and the GDS of
the core).

    make main            # the whole macro at tt: calibration from reset, then conversion, figures printed
    make test            # the project's tests, the logic bench and the generated-bench checks
    make check           # make test, then signoff run --release on every configuration (what CI runs)
    make layout          # build/layout/CELL.gds for every drawn block, and the simplified extraction the macro runs on
    make layout-rules    # the LU.b and wide-line spacing measurement on every drawn block's GDS
    make layout-png      # doc/CELL_layout.png from every drawn block's GDS
    make logic           # the self-checking logic bench around the model and the reset test, in Icarus
    make flow            # the register through the stock OpenROAD flow, timed at slow and fast
    make model-params    # the model bench at the three corners; writes model/params
    make mismatch        # block runs over 8 mismatch draws a corner; writes model/records/mismatch_sigmas.csv
    make yield           # 200 model draws a corner from reset; writes model/records/calibration_yield.csv
    make lo-feedthrough  # 200 model draws a corner of LO feedthrough; writes model/records/lo_feedthrough.csv
    make datasheet-runs  # the RF level sweep at the three corners, for the compression curve
    make datasheet-plots # doc/plots from a whole signoff run (DATASHEET_RUN), the sweep and the records

`make model-params` and `make mismatch` refresh the inputs that `make yield` and
`make lo-feedthrough` read, and all four write committed files; their generators are
`model/bench.py` and `model/records.py`. `make datasheet-plots` installs matplotlib in its own venv
(`requirements-doc.txt`), because nothing else needs it.

The crossing runs, which are not part of CI, are listed with their figures in
`doc/crossings.md`.

`.ci/run` installs the Python packages in a local venv, builds everything from source and runs
`make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one hand-written SPICE subcircuit per block, and the analog and top cells |
| rtl | offset search register (SystemVerilog) |
| model | real-number model, its testbenches, the block runs it is fitted from, its fit, fitted parameters and records |
| flow | the register's stock OpenROAD flow script, SDC and settings |
| benches | ngspice decks for signoff, their sources, and the measurement scripts |
| benches/blocks | block benches used while designing |
| benches/crossings | configurations of the crossing runs, run by hand outside CI |
| layout | klayout.db scripts that draw gilbert_core, lo_limiter and offset_comparator with the kit's PCells, and their shared drawing helpers |
| scripts | generators of the stress and stability benches, the layout-rule measurement, the extraction simplifier, the layout pictures and the datasheet plots |
| signoff | configuration, locked limits and the pending list |
| tests | tests of the measurement scripts and generated files, and the planted faults |
| doc | datasheet and its plots, design review, design notes, crossing runs and the layout picture |
