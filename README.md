# duccalmix

![duccalmix_analog](doc/duccalmix_analog_layout.png)

The analog top of duccalmix, 409 um by 407 um (0.167 mm2 by the LVS check of the CI run below), with the bias at the lower left, the
trim DAC and the two IF capacitors above it, and the LO limiter, the Gilbert core and the offset
comparator from bottom to top.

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

The analog top (`duccalmix_analog`) is drawn as one cell and signed off as a whole: DRC, LVS of every block and the wiring between them, capacitance
extraction, a LEF abstract (`build/layout/duccalmix_analog.lef`, written by
`scripts/lef_abstract.py`) and its conversion gain from the extracted top. Its five blocks are
drawn with the kit's PCells by short klayout.db scripts in `layout/`, the DAC and the comparator
with the kit's gates copied from its GDS, and each is signed off alone in its own configuration:
the Gilbert core (`gilbert_core`: RF pair, tail, degeneration, quad, loads and dummies), the LO
limiter (`lo_limiter`), the offset comparator (`offset_comparator`), the trim DAC (`offset_dac`,
31 unit sinks and the half-LSB pair in a common-centroid array) and the bias (`bias`). The top
script reads each block's GDS and places it: the limiter under the core, the comparator over it,
and the bias, the DAC and the two 5 pF IF capacitors in the left column. The LO pair runs on
Metal5 from the limiter straight up into the middle of the core, crossing the RF tracks at right
angles, and VCC and VSS run on TopMetal2 straps to spines at the right and left edges. The
register is not part of the analog top; its routed GDS joins the macro later.

| Pin | Edge | Metal |
|---|---|---|
| LOP, LON | bottom | Metal4 |
| RFP, RFN | right | Metal3 |
| IFP, IFN | left | Metal3 |
| STROBE, AZ, DEC, C5 to C0, HALF | top | Metal2 |
| VDDL | top | Metal4 |
| VCC, VSS | top, on the right and left spines | TopMetal2 |

## Results

Every figure below comes from one run: `.ci/run` on a clean clone of commit 7dd3987 with an empty
HOME, on this 8-core machine on 2026-12-26. It ran `signoff run --release` on the configurations
of the five drawn blocks, of the analog top and of the macro, and each ended SIGNOFF PASS. Each
block row is on that block's own extraction, loaded by its neighbours, and the top's rows on the
top's extraction ("extracted top"). The macro figures ("extracted blocks") are simulated on the
analog top's schematic with all five blocks extracted (their MOS fingers merged and shorted
dummies dropped, see the design notes), so the wiring between the blocks is judged only in the
top's own rows; signoff's table still says "schematic" there, because the register's boundary
buffers are kit cells simulated from their SPICE netlists. Every bench but settle, startup and
stress starts from the macro's DC operating point. Mismatch rows use 8 draws, each at the three
corners (signoff draws the same 8 mismatch vectors at every corner). `doc/datasheet.md` gives
the curves and the model's records.

| Figure | Limit | Netlist | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| Core alone, gain with the LO at the quad bases | 5 to 9 dB | extracted core alone | 7.60 dB | 7.77 dB | 7.26 dB |
| LO swing at the quad bases, -3 dBm, into the core | 200 mV min | extracted limiter and core | 294 mV | 296 mV | 286 mV |
| Comparator threshold after auto-zero, nominal | within 0.3 mV | extracted comparator | -0.146 mV | -0.084 mV | -0.182 mV |
| DAC step error, 16 LSB back to zero, 45 ns | 0.25 LSB | extracted DAC | 0.007 LSB | 0.034 LSB | 0.004 LSB |
| DAC largest DNL, 31 steps each sign (own row) | 0.25 LSB | extracted DAC | 0.005 LSB | 0.008 LSB | 0.008 LSB |
| DAC step at the IF pins (printed) |  | extracted DAC | 1.80 mV | 1.80 mV | 1.79 mV |
| Bias settle error 0.5 us after a 200 ns ramp, 3.0 to 3.6 V | 1% | extracted bias | 0.053% | 0.074% | 0.345% |
| Analog top gain, -30 dBm, code 0 | 5 to 9 dB | extracted top | 7.16 dB | 7.18 dB | 6.95 dB |
| Analog top LO feedthrough, nominal (own row) | -40 dBc | extracted top | -60.3 dBc | -61.2 dBc | -59.8 dBc |
| Conversion gain, -30 dBm, trimmed (code 0) | 5 to 9 dB | five blocks extracted | 7.17 dB | 7.18 dB | 6.95 dB |
| Gain over 3.0 to 3.6 V and -40 to 125 C (tt) | typical +-1 dB | five blocks extracted | 6.69 to 7.45 dB |  |  |
| Small-signal gain less gain at -10 dBm | within 1 dB | five blocks extracted | 0.024 dB | 0.013 dB | 0.054 dB |
| Gain at trim codes +31, -31 | 5 to 9 dB | five blocks extracted | 7.17, 7.17 dB | 7.19, 7.19 dB | 6.94, 6.95 dB |
| Offset after calibration, nominal | within 4 mV | five blocks extracted | -0.032 mV | -0.053 mV | -0.018 mV |
| Offset after calibration, 8 draws | within 4 mV | five blocks extracted | -1.28 to 0.42 mV | -0.86 to 1.01 mV | -1.12 to 0.43 mV |
| Offset before trim, 8 draws (printed) |  | five blocks extracted | -6.01 to 2.82 mV | -5.95 to 2.79 mV | -6.36 to 2.80 mV |
| Calibration time from reset release | 1 us | five blocks extracted | 0.850 us | 0.850 us | 0.850 us |
| Supply power, LO running | 30 mW | five blocks extracted | 24.1 mW |  |  |
| DAC span, smaller direction | 50 mV min | five blocks extracted | 55.3 mV | 55.5 mV | 55.0 mV |
| DAC step error at the latch, 16 and 8 LSB | 0.25 LSB | five blocks extracted | 0.046 LSB | 0.043 LSB | 0.088 LSB |
| Comparator offset at the IF pins, sigma of 8 draws | 0.5 mV | extracted comparator in the macro | 0.327 mV |  |  |
| Latch-gate difference when auto-zero ends, 8 draws | within 5 mV | five blocks extracted | -0.08 to 0.02 mV | -0.06 to 0.02 mV | -0.11 to 0.03 mV |
| Highest HBT Vce at 3.6 V, -40 and 125 C | 1.5 V | five blocks extracted | 1.34, 1.21 V | 1.35, 1.24 V | 1.34, 1.19 V |
| Bias phase margin, smaller loop | 45 deg min | bias schematic | 71.1 deg | 72.5 deg | 69.5 deg |
| Settle error 0.5 us after the supplies, 3.0 to 3.6 V | 1% | five blocks extracted | 0.090% | 0.163% | 0.250% |
| VCC current after a 10 us ramp | 4 mA min | five blocks extracted | 7.29 mA | 6.64 mA | 7.99 mA |
| Tail current after the ramp, and from zero current | 2 mA min | five blocks extracted | 2.98, 2.98 mA | 2.73, 2.73 mA | 3.24, 3.24 mA |
| Tail current from zero with 1 Mohm leakage, 125 C | 2 mA min | five blocks extracted | 2.91 mA | 2.66 mA | 3.23 mA |
| Tail current at the first timepoint, every operating-point run | 2 mA min | five blocks extracted | 2.80 to 3.14 mA | 2.62 to 2.86 mA | 3.09 to 3.46 mA |
| VCC current at the first timepoint, every operating-point run | 5.5 to 9.5 mA | five blocks extracted | 6.97 to 7.53 mA | 6.48 to 6.83 mA | 7.77 to 8.30 mA |
| VCC change before the first event, every operating-point run | within 1% | five blocks extracted | -0.18 to 0.00% | -0.20 to -0.00% | -0.13 to 0.00% |
| Model gain less transistor gain | within 0.5 dB | model and five blocks extracted | +0.032 dB | +0.025 dB | +0.026 dB |
| Logic bench failures (78 cases), unknown outputs after reset | 0, 0 | RTL and model | 0, 0 |  |  |
| Flow: route violations, worst slack slow and fast, 5% derate | 0, 0 ns min | routed register | 0, +0.426 ns, +0.181 ns |  |  |
| LO feedthrough, nominal (stretch) | -40 dBc | five blocks extracted | -58.9 dBc | -59.8 dBc | -58.5 dBc |
| LO feedthrough, 8 draws at code 0 (stretch) | -40 dBc | five blocks extracted | -35.7 to -24.5 dBc |  |  |
| DSB noise figure, estimate with the quad switching (stretch) | 14 dB | five blocks extracted | 8.31 dB | 7.70 dB | 9.19 dB |
| DSB noise figure with the quad held switched (printed) |  | five blocks extracted | 8.08 dB | 7.47 dB | 8.91 dB |
| Conversion gain of the noise instants, from the source EMF (printed) |  | five blocks extracted | 6.87 dB | 6.92 dB | 6.62 dB |
| Smallest tail current over the noise instants | 2 mA min | five blocks extracted | 2.98 mA | 2.73 mA | 3.24 mA |

The gain spread goals (highest less typical, typical less lowest) are 0.28 and 0.48 dB against 1
dB. For the offsets that mismatch gives, the search rounds to the nearest code: over the 8
draws, each at the three corners, the offset after calibration is within 1.28 mV, and the model's
yield record (`make yield`, 200 draws a corner, record of commit d78d518) ends every calibration
within 4 mV, worst 2.51 mV at fast_hot. The plan's goal of 1.5 mV for every draw is met by the
transistor draws of this run, within the step error given below, but not by the model: 18 of its
600 draws end above it, all at fast_hot, each with a comparator threshold of 0.79 mV or more.
The unit-array DAC removed the binary DAC's bit-0 excess (every bit is now within 0.3% of its
weight in the model parameters), so the comparator's threshold is what is left; its sigma at
fast_hot is 0.59 mV over the 8 draws of that record, against 0.31 mV over the earlier record's.

Three figures depend on the simulator's step, and their errors were measured against finer runs
of the netlists of the clean-clone CI of commit b785fe2, before the bias and the DAC were drawn,
and not repeated since (design notes, "Benches from the operating point"). The calibration
deck's 50 ps cap ended slow_cold draw 7 one code above a 5 ps run at `reltol=1e-4`, with the
offset after trim 0.30 mV and before trim 1.69 mV off. The conversion deck's 25 ps cap read the
gain within 0.004 dB and the LO feedthrough within 0.33 dB of a 12.5 ps run. The stress deck's
32 steps an LO period read the highest Vce at slow_cold, -40 C at least 2.4 mV under a 128-step
run, which had not itself converged (1.3627 V); the stress deck now runs KLU, which read the six
peaks within 0.9 mV of Sparse.

The LO feedthrough over mismatch draws misses its stretch goal. Its ratio to the IF tone is about
twice the RF pair's offset over the RF amplitude, so the row is limited by mismatch; the model's
record (`make lo-feedthrough`, commit d78d518) gives a median of -29.9 dBc at tt.

The noise figure is a quasi-static `.noise` estimate, labelled so. The noise bench holds the quad
at 32 instants of one LO period, taken from a transient of the limiter driving its own core, and
averages `.noise` of the analog top without the limiter over the period, with the conversion gain
from the signed `.ac` gain of the same instants and the source resistors at 290 K. The LO's own
noise is left out, and in that bench alone the RF coupling is 100 pF a pin. The conversion gain
of the instants is 0.30, 0.26 and 0.33 dB under the conversion bench's gain of the same run
(tt, slow_cold, fast_hot), of which about 0.25 dB is the source divider at 10 MHz, so the
quasi-static hold describes the quad within the 0.5 dB that the estimate is held to. The quad's
switching noise adds 0.23 to 0.28 dB to the held-switch figure.

Every bench that starts from the operating point reads the tail and VCC currents at its first
timepoint and VCC again at least 50 ns later, before its first event, and own rows hold them in
every run. The calibration bench's VCC current changes by 0.12 to 0.20% between its two
readings, against under 0.00001% in the other benches; there the register's outputs start at
zero at the operating point and take their reset values after it, and the change was not traced
further. These decks tie every node to ground through 1 Tohm (10 Gohm in calibration), which
moved no figure by more than 0.0007 mV or 0.0001 dB where it was compared (design notes).
Extraction merges repeated instances that share all their nets (the quad halves, the
comparator's preamp halves, the bias's two Q1 units and each binary group of the DAC's units),
so each such group gets one mismatch draw in the macro runs; whether that widens or narrows the
macro's mismatch spread against separate draws was not measured.

## Run time

The CI run above took 1427 s (23.8 minutes) of wall time, inside the 30-minute aim, and 150.9
CPU-minutes of user time on 8 cores, inside the 190 CPU-minute bar. The transistor runs of every
configuration, faults included, come to about 147 CPU-minutes by the table below (the model
bench's three corners, 515 s, included), against the 120 allowed and the 100 to 110 aimed at, so
that budget is not met and stands in the pending list. The clean-clone CI of commit 2eae2d6 ran
the same circuits and decks in 1586 s and 171.2 CPU-minutes (167 in transistor runs), with the
calibration runs at 122 s each against 97 here. The simulations are the same, so the spread is
the machine's (whether its load or its clock was not measured); the pending row gives the runs.
A later clean-clone CI, of commit a0df335 (deck comments, a guard in the extraction's
simplification and documents changed), printed the same figures in every row above, in 1397 s
and 150.1 CPU-minutes of user time, 146 of them in transistor runs. The clean-clone CI of commit
430fe33 (only this section changed since a0df335) printed, for every row of its seven reports, a
worst figure that the README's tables give at their printed precision, or, for four rows that
they give only as a range over draws or benches, one inside that range; it took 1277 s and 135.8 CPU-minutes of user time, 132 of them in transistor
runs (the last column of the table), the lowest so far and still over the 120 allowed. On a
2-core machine the same work would need about 68 to 86 minutes (the three runs' CPU time over
two cores; CI was not run on a 2-core machine).

The table gives each bench's runs and their wall seconds, read from the times of the files in
each run folder, with eight runs at once on eight cores, so each is close to the run's CPU time.
The clean-clone CI run of commit b785fe2, with only the core, limiter and comparator drawn, is
given beside it ("Before"), and that of commit 430fe33 after it.

| Configuration | Bench | Runs | Seconds, 7dd3987 | Per run | Before | 430fe33 |
|---|---|---|---|---|---|---|
| duccalmix | calibration | 27 | 2630 | 97 | 2561 | 2470 |
| duccalmix | conversion | 20 | 1563 | 78 | 1587 | 1408 |
| duccalmix | stress | 6 | 1057 | 176 | 2244 | 967 |
| duccalmix | noise | 3 | 597 | 199 | 411 | 476 |
| duccalmix | model | 3 | 515 | 172 | 447 | 446 |
| duccalmix | conversion_codes | 3 | 362 | 121 | 399 | 319 |
| duccalmix | dac_settling | 3 | 226 | 75 | 237 | 201 |
| duccalmix | dac | 3 | 250 | 83 | 249 | 231 |
| duccalmix | startup | 6 | 240 | 40 | 202 | 182 |
| duccalmix | fault dac_msb_as_bit3 (dac bench) | 3 | 248 | 83 | 252 | 228 |
| duccalmix | comparator | 8 | 266 | 33 | 242 | 232 |
| duccalmix | fault reference_held_at_zero (conversion bench) | 3 | 228 | 76 | 232 | 209 |
| duccalmix_analog | analog_top | 3 | 137 | 46 | | 129 |
| offset_comparator | comparator | 3 | 105 | 35 | 94 | 95 |
| duccalmix | fault kick_gate_on_sense (startup bench) | 3 | 105 | 35 | 95 | 80 |
| gilbert_core | core | 3 | 92 | 31 | 93 | 92 |
| duccalmix | settle | 9 | 61 | 7 | 38 | 46 |
| lo_limiter | limiter | 3 | 42 | 14 | 39 | 43 |
| offset_dac | dac_steps | 3 | 47 | 16 | | 38 |
| bias | bias_taps | 9 | 26 | 3 | | 22 |
| duccalmix | stability | 3 | 4 | 1 | 3 | 3 |
| All | | 127 | 8801 (146.7 minutes) | | 9422 | 7917 (132.0 minutes) |

The drawn bias and DAC made every macro run slower: the extracted bias couples its nets through
about 260 small capacitors, which doubled Sparse's factor time in the stress runs at -40 C. The
stress deck now runs KLU, which took it from 59 CPU-minutes (clean-clone CI of commit 1e0c466)
to 18 with the peaks within 0.9 mV, and the analog top's bench runs one window on the top's own
simplified extraction. Moving the bias's small couplings to ground instead was tried and taken
out again, because calibration and code runs stalled with it. The design notes give the runs.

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
half-LSB sink is held on the side opposite the sign's sink, so for the offsets that mismatch
gives the search ends on the nearest code. DONE rises 850 ns after release.
From then on AZ stays low, the comparator strobe is stopped and the code is held until the next
reset.

## Commands

`signoff` is a required tool, installed on the machine; only its last line SIGNOFF PASS is a
sign-off. The commands below do their own set-up (the Icarus build of the register and the GDS of
the blocks).

    make main            # the whole macro at tt: calibration from reset, then conversion, figures printed
    make test            # the project's tests, the logic bench and the generated-bench checks
    make check           # make test, then signoff run --release on every configuration (what CI runs)
    make layout          # build/layout/CELL.gds for every drawn block and the analog top, the top's LEF, and the simplified extractions the macro runs on
    make layout-rules    # the LU.b and wide-line spacing measurement on every drawn block's GDS and the top's
    make layout-png      # doc/CELL_layout.png from every drawn block's GDS and the top's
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
| layout | klayout.db scripts that draw every block with the kit's PCells and assemble the analog top from their GDS, and their shared drawing helpers |
| scripts | generators of the stress and stability benches, the layout-rule measurement, the extraction simplifier, the LEF abstract, the layout pictures and the datasheet plots |
| signoff | configuration, locked limits and the pending list |
| tests | tests of the measurement scripts and generated files, and the planted faults |
| doc | datasheet and its plots, design review, design notes, crossing runs and the layout pictures |
