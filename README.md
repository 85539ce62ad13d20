# duccalmix

![duccalmix_analog](doc/duccalmix_analog_layout.png)

The analog top of duccalmix, 409 um by 407 um (0.167 mm2), with the bias at the lower left, the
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

Every figure below comes from one run: `.ci/run` on a clean clone of commit bb403f7 with an empty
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
| Core alone, gain with the LO at the quad bases | 5 to 9 dB | extracted core alone | 7.60 dB | 7.76 dB | 7.25 dB |
| LO swing at the quad bases, -3 dBm, into the core | 200 mV min | extracted limiter and core | 292 mV | 294 mV | 285 mV |
| Comparator threshold after auto-zero, nominal | within 0.3 mV | extracted comparator | -0.146 mV | -0.084 mV | -0.182 mV |
| Conversion gain, -30 dBm, trimmed (code 0) | 5 to 9 dB | core, limiter, comparator extracted | 7.16 dB | 7.17 dB | 6.94 dB |
| Gain over 3.0 to 3.6 V and -40 to 125 C (tt) | typical +-1 dB | core, limiter, comparator extracted | 6.68 to 7.44 dB |  |  |
| Small-signal gain less gain at -10 dBm | within 1 dB | core, limiter, comparator extracted | 0.025 dB | 0.014 dB | 0.054 dB |
| Gain at trim codes +31, -31 | 5 to 9 dB | core, limiter, comparator extracted | 7.16, 7.16 dB | 7.18, 7.18 dB | 6.93, 6.93 dB |
| Offset after calibration, nominal | within 4 mV | core, limiter, comparator extracted | -0.033 mV | -0.051 mV | -0.018 mV |
| Offset after calibration, 8 draws | within 4 mV | core, limiter, comparator extracted | -0.46 to 0.48 mV | -0.89 to 0.90 mV | -0.96 to 0.99 mV |
| Offset before trim, 8 draws (printed) |  | core, limiter, comparator extracted | -6.03 to 4.93 mV | -5.88 to 4.49 mV | -6.80 to 6.04 mV |
| Calibration time from reset release | 1 us | core, limiter, comparator extracted | 0.850 us | 0.850 us | 0.850 us |
| Supply power, LO running | 30 mW | core, limiter, comparator extracted | 23.9 mW |  |  |
| DAC span, smaller direction | 50 mV min | core, limiter, comparator extracted | 53.0 mV | 53.3 mV | 52.7 mV |
| DAC step error at the latch, 16 and 8 LSB | 0.25 LSB | core, limiter, comparator extracted | 0.040 LSB | 0.031 LSB | 0.086 LSB |
| Comparator offset at the IF pins, sigma of 8 draws | 0.5 mV | extracted comparator in the macro | 0.309 mV |  |  |
| Latch-gate difference when auto-zero ends, 8 draws | within 5 mV | core, limiter, comparator extracted | -0.06 to 0.08 mV | -0.05 to 0.05 mV | -0.06 to 0.11 mV |
| Highest HBT Vce at 3.6 V, -40 and 125 C | 1.5 V | core, limiter, comparator extracted | 1.35, 1.21 V | 1.36, 1.25 V | 1.34, 1.19 V |
| Bias phase margin, smaller loop | 45 deg min | bias schematic | 71.1 deg | 71.6 deg | 69.5 deg |
| Settle error 0.5 us after the supplies, 3.0 to 3.6 V | 1% | core, limiter, comparator extracted | 0.061% | 0.138% | 0.099% |
| VCC current after a 10 us ramp | 4 mA min | core, limiter, comparator extracted | 7.24 mA | 6.59 mA | 7.95 mA |
| Tail current after the ramp, and from zero current | 2 mA min | core, limiter, comparator extracted | 2.95, 2.95 mA | 2.70, 2.70 mA | 3.22, 3.22 mA |
| Tail current from zero with 1 Mohm leakage, 125 C | 2 mA min | core, limiter, comparator extracted | 2.90 mA | 2.65 mA | 3.21 mA |
| Tail current at the first timepoint, every operating-point run | 2 mA min | core, limiter, comparator extracted | 2.72 to 3.19 mA | 2.61 to 2.91 mA | 3.09 to 3.51 mA |
| VCC current at the first timepoint, every operating-point run | 5.5 to 9.5 mA | core, limiter, comparator extracted | 6.94 to 7.50 mA | 6.50 to 6.74 mA | 7.79 to 8.14 mA |
| VCC change before the first event, every operating-point run | within 1% | core, limiter, comparator extracted | 0.00 to 0.09% | 0.00 to 0.10% | 0.00 to 0.08% |
| Model gain less transistor gain | within 0.5 dB | model and core, limiter, comparator extracted | +0.032 dB | +0.028 dB | +0.028 dB |
| Logic bench failures (78 cases), unknown outputs after reset | 0, 0 | RTL and model | 0, 0 |  |  |
| Flow: route violations, worst slack slow and fast, 5% derate | 0, 0 ns min | routed register | 0, +0.426 ns, +0.181 ns |  |  |
| LO feedthrough, nominal (stretch) | -40 dBc | core, limiter, comparator extracted | -59.0 dBc | -59.9 dBc | -58.6 dBc |
| LO feedthrough, 8 draws at code 0 (stretch) | -40 dBc | core, limiter, comparator extracted | -44.8 to -23.1 dBc |  |  |
| DSB noise figure, estimate with the quad switching (stretch) | 14 dB | core, limiter, comparator extracted | 8.31 dB | 7.69 dB | 9.20 dB |
| DSB noise figure with the quad held switched (printed) |  | core, limiter, comparator extracted | 8.08 dB | 7.47 dB | 8.92 dB |
| Conversion gain of the noise instants, from the source EMF (printed) |  | core, limiter, comparator extracted | 6.86 dB | 6.91 dB | 6.61 dB |
| Smallest tail current over the noise instants | 2 mA min | core, limiter, comparator extracted | 2.95 mA | 2.70 mA | 3.22 mA |

The gain spread goals (highest less typical, typical less lowest) are 0.28 and 0.47 dB against 1
dB. The search rounds to the nearest code: over the 8 draws, each at the three corners, the
offset after calibration is within 0.99 mV, against 2.28 mV when it truncated (CI run of
7a80150), and the model's yield record (`make yield`, 200 draws a corner, record of commit
cd9e1da) ends every calibration within 4 mV, worst 1.87 mV at fast_hot, against 2.60 mV before
(record of 7a80150). The plan's goal of 1.5 mV for every draw is met by the transistor draws of
this run, within the step error given below, but not by the model: 15 of its 600 draws end above
it. Each such model draw has a comparator threshold of 0.63 mV or more, and the binary DAC's
bit 0 runs 17 to 36% above its mean step (model parameters of commit cd9e1da), which moves the
decision levels off the midpoints; the unit-array DAC of the next phase removes the second
cause.

Three figures depend on the simulator's step, and their errors were measured against finer runs
of the same netlists (design notes, "Benches from the operating point"). The calibration deck's
50 ps cap ends slow_cold draw 7 one code above a 5 ps run at `reltol=1e-4`, with the offset after
trim 0.30 mV and before trim 1.69 mV off (earlier 10 ps runs of the ramped deck gave up to 0.46
and 1.5 mV on five draws). The conversion deck's 25 ps cap reads the gain within 0.004 dB and
the LO feedthrough within 0.33 dB of a 12.5 ps run. The stress deck's 32 steps an LO period read
the highest Vce at slow_cold, -40 C at least 2.4 mV under a 128-step run, which had not itself
converged (1.3627 V).

The LO feedthrough over mismatch draws misses its stretch goal. Its ratio to the IF tone is about
twice the RF pair's offset over the RF amplitude, so the row is limited by mismatch; the model's
record (`make lo-feedthrough`, commit cd9e1da) gives a median of -29.8 dBc at tt.

The noise figure is a quasi-static `.noise` estimate, labelled so. The noise bench holds the quad
at 32 instants of one LO period, taken from a transient of the limiter driving its own core, and
averages `.noise` of the analog top without the limiter over the period, with the conversion gain
from the signed `.ac` gain of the same instants and the source resistors at 290 K. The LO's own
noise is left out, and in that bench alone the RF coupling is 100 pF a pin. The conversion gain
of the instants is 0.30, 0.27 and 0.33 dB under the conversion bench's gain of the same run
(tt, slow_cold, fast_hot), of which about 0.25 dB is the source divider at 10 MHz, so the
quasi-static hold describes the quad within the 0.5 dB that the estimate is held to. The quad's
switching noise adds 0.22 to 0.28 dB to the held-switch figure.

Every bench that starts from the operating point reads the tail and VCC currents at its first
timepoint and VCC again at least 50 ns later, before its first event, and own rows hold them in
every run. The calibration bench's VCC current changes by about 0.1% between its two readings,
against under 0.00001% in the other benches; there the register's outputs start at zero at
the operating point and take their reset values after it, and the change was not traced
further.
Extraction merges repeated instances that share all their nets (the quad halves, the
comparator's preamp halves), so each such group gets one mismatch draw in the macro runs;
whether that widens or narrows the macro's mismatch spread against separate draws was not
measured.

## Run time

The CI run above took 1415 s (23.6 minutes) of wall time, inside the 30-minute aim, and 159.3
CPU-minutes of user time on 8 cores, inside the 190 CPU-minute bar. The transistor runs of every
configuration, faults included, come to about 157 CPU-minutes by the table below, against the
120 allowed and the 100 to 110 aimed at, so that budget is not met and stands in the pending
list. On a 2-core machine the same work would need about 80 minutes (this run's CPU time over two
cores; CI was not run on a 2-core machine). An earlier clean-clone run of commit 47c53c1, whose
planted zero-current case ran nine conversion runs in place of three, gave the same figures in
1576 s and 159.3 CPU-minutes.

The table gives each bench's runs and their wall seconds, read from the times of the files in
each run folder, with eight runs at once on eight cores, so each is close to the run's CPU time.
The clean-clone CI run of commit 0672fd8, before the operating-point start, is given beside it.

| Configuration | Bench | Runs | Seconds | Per run | Before |
|---|---|---|---|---|---|
| duccalmix | calibration | 27 | 2561 | 95 | 3658 |
| duccalmix | stress | 6 | 2244 | 374 | 2193 |
| duccalmix | conversion | 20 | 1587 | 79 | 2058 |
| duccalmix | model | 3 | 447 | 149 | 541 |
| duccalmix | noise | 3 | 411 | 137 | 4 |
| duccalmix | conversion_codes | 3 | 399 | 133 | 335 |
| duccalmix | fault dac_msb_as_bit3 (dac bench) | 3 | 252 | 84 | 248 |
| duccalmix | dac | 3 | 249 | 83 | 268 |
| duccalmix | comparator | 8 | 242 | 30 | 285 |
| duccalmix | dac_settling | 3 | 237 | 79 | 227 |
| duccalmix | fault reference_held_at_zero (conversion bench) | 3 | 232 | 77 | |
| duccalmix | startup | 6 | 202 | 34 | 219 |
| duccalmix | fault kick_gate_on_sense (startup bench) | 3 | 95 | 32 | 87 |
| offset_comparator | comparator | 3 | 94 | 31 | 130 |
| gilbert_core | core | 3 | 93 | 31 | 80 |
| lo_limiter | limiter | 3 | 39 | 13 | 40 |
| duccalmix | settle | 9 | 38 | 4 | 37 |
| duccalmix | stability | 3 | 3 | 1 | 3 |
| All | | 112 | 9422 (157.0 minutes) | | 10413 |

The operating-point start cut the calibration and comparator runs by about a third, and the
conversion runs by a quarter with a 25 ps cap in place of the step pacer. It saved little on the
DAC and code benches, whose settle phase already ran under a 1 ns cap. The noise estimate with
the quad switching (7 CPU-minutes) and the zero-current planted case (4) are new. The levers
tried and not kept, each judged against a finer run of the same netlists, are a 50 ns stress
dwell (half an IF period, which read the peak 3.2 and 5.2 mV under the finer runs), a 100 ps cap
in calibration (it stalled at slow_cold and moved two codes at tt), and the LO feedthrough taken
from the calibration draws (as much LO time added as it saves). The design notes give each
deck's old and new figures.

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
