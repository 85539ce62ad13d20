# duccalmix

duccalmix is a self-calibrating double-balanced down-conversion mixer macro on IHP SG13G2 for the
low-IF receiver of a telemetry chip: RF 450 MHz, LO 440 MHz, IF 10 MHz. An npn13G2 Gilbert cell is
switched hard by a limited LO, so its conversion gain is set by the ratio of its rppd loads to its
rppd degeneration. The IF output is DC-coupled to the next filter, and at start-up a 6-bit
successive-approximation loop trims the output offset through a current DAC on the IF nodes.

```
 LOP/LON --> lo_limiter ==AC==> switching_quad --RL || CL--> IFP/IFN --> filter input
                                     ^                    |  ^
 RFP/RFN --> rf_pair (RE, tail) -----+                    |  +-- offset_dac <-- CODE[5:0]
                                                          v                        ^
 bias: tail reference, VBQ, VBRF, VBLO, VBN    offset_comparator --> offset_search (RTL)
                                               (auto-zero, strobe)   CLK, RST_N, AZ, DONE
```

The Gilbert core (`gilbert_core`: RF pair, tail, degeneration, quad, loads and dummies) is drawn
by `layout/gilbert_core.py` with the kit's PCells, and every macro figure below is simulated on
its extraction. The other blocks are schematics with estimated wire loads.

![Layout of gilbert_core, 105 um by 86 um](doc/gilbert_core_layout.png)

## Results

Every figure below comes from one run: `.ci/run` on a clean clone of commit 7a80150 with an empty
HOME, on this 8-core machine on 2026-12-25. It ran `signoff run --release` on
`signoff/gilbert_core.toml` and on `signoff/duccalmix.toml`, and both ended SIGNOFF PASS. The
macro figures are simulated on the extracted `gilbert_core` with every other block as a
schematic with estimated wire loads; signoff's table calls that "schematic" because not every
block is drawn. The core row is on the extracted core alone. `doc/datasheet.md` gives the curves
and the model's records.

| Figure | Limit | Netlist | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| Core conversion gain, -30 dBm | 5 to 9 dB | extracted core | 7.60 dB | 7.77 dB | 7.26 dB |
| Conversion gain, -30 dBm, trimmed (code 0) | 5 to 9 dB | extracted core | 7.14 dB | 7.16 dB | 6.93 dB |
| Gain over 3.0 to 3.6 V and -40 to 125 C (tt) | typical +-1 dB | extracted core | 6.67 to 7.42 dB | | |
| Small-signal gain less gain at -10 dBm | within 1 dB | extracted core | 0.024 dB | 0.013 dB | 0.061 dB |
| Gain at trim codes +31, -31 | 5 to 9 dB | extracted core | 7.16, 7.16 dB | 7.18, 7.18 dB | 6.93, 6.92 dB |
| Offset after calibration, nominal | within 4 mV | extracted core | -0.019 mV | -0.032 mV | -0.013 mV |
| Offset after calibration, 8 draws a corner | within 4 mV | extracted core | -2.25 to 0.72 mV | -1.86 to 1.46 mV | -1.51 to 2.28 mV |
| Offset before trim, 8 draws a corner (printed) | | extracted core | -3.12 to 4.11 mV | -2.81 to 3.64 mV | -4.08 to 5.57 mV |
| Calibration time from reset release | 1 us | extracted core | 0.850 us | 0.850 us | 0.850 us |
| Supply power, LO running | 30 mW | extracted core | 23.7 mW | | |
| DAC span, smaller direction | 50 mV min | extracted core | 53.0 mV | 53.3 mV | 52.7 mV |
| DAC step error at the latch, 16 and 8 LSB | 0.25 LSB | extracted core | 0.009 LSB | 0.046 LSB | 0.011 LSB |
| Highest HBT Vce at 3.6 V, -40 and 125 C | 1.5 V | extracted core | 1.35, 1.21 V | 1.35, 1.25 V | 1.34, 1.19 V |
| Bias phase margin, smaller loop | 45 deg min | schematic bias | 71.1 deg | 71.6 deg | 69.5 deg |
| Settle error 0.5 us after the supplies, 3.0 to 3.6 V | 1% | extracted core | 0.048% | 0.109% | 0.095% |
| VCC current after a 10 us ramp | 4 mA min | extracted core | 7.18 mA | 6.50 mA | 7.93 mA |
| Tail current after the ramp, from zero current | 2 mA min | extracted core | 2.95, 2.95 mA | 2.70, 2.70 mA | 3.22, 3.22 mA |
| Tail current from zero with 1 Mohm leakage, 125 C | 2 mA min | extracted core | 2.90 mA | 2.65 mA | 3.21 mA |
| Comparator offset at the IF pins, sigma of 8 draws | 0.5 mV | schematic comparator | 0.194 mV | | |
| Latch-gate difference when auto-zero ends, 8 draws | within 5 mV | extracted core | -0.06 to 0.05 mV | -0.05 to 0.02 mV | -0.08 to 0.05 mV |
| Model gain less transistor gain | within 0.5 dB | model, extracted core | +0.045 dB | +0.037 dB | +0.040 dB |
| Logic bench failures (53 cases), unknown outputs after reset | 0, 0 | RTL and model | 0, 0 | | |
| Flow: route violations, worst slack slow and fast, 5% derate | 0, 0 ns min | routed register | 0, +0.417 ns, +0.178 ns | | |
| LO feedthrough, nominal netlist (stretch) | -40 dBc | extracted core | -57.9 dBc | -59.7 dBc | -58.4 dBc |
| LO feedthrough, 8 draws at code 0 (stretch) | -40 dBc | extracted core | -37.7 to -21.4 dBc | | |
| DSB noise figure, .noise estimate (stretch) | 14 dB | schematic | 7.85 dB | 8.10 dB | 7.68 dB |

The gain spread goals (highest less typical, typical less lowest) are 0.28 and 0.47 dB against
1 dB. The difference left on the comparator's latch gates when auto-zero ends is within 0.08 mV
over the 24 draws. The model's records (`make yield`, `make lo-feedthrough`, 200 draws a corner) end every
calibration within 4 mV (worst 2.60 mV, fast_hot) and give a median LO feedthrough of -30.3 dBc
at tt.

The LO feedthrough over mismatch draws misses its stretch goal. The feedthrough ratio is about
twice the RF pair's offset over the RF amplitude, so moving the IF pole to 50 MHz took the worst
of 8 draws from -9.9 to -21.4 dBc, and the row stays limited by mismatch. The noise figure is a
.noise estimate with the quad held switched, scaled by pi^2/8 for folding; it does not yet include
the quad's transition noise, so it reads low.

Over the 24 transistor mismatch draws the offset after calibration is within 2.28 mV. In 2 of
them (tt sample 6, fast_hot sample 8) the last bit went the other way on a residue of about 0.3
and 0.5 mV, which the comparator's measured threshold (0.27 mV mean and 0.19 mV sigma at tt)
allows. An earlier run showed larger misses, up to +3.44 mV at slow_cold sample 5, because the
comparator's latch gates had not reached their reference by the end of auto-zero; the design
notes give the fix, and the calibration bench now prints that residue as its own row.

## Run time

The CI run above took 1707 s (28.5 minutes) of wall time and 194 CPU-minutes of user time on
8 cores, inside the 30-minute aim with little margin. The calibration bench's 27 runs take about
half of that CPU time; the model bench adds about 12 CPU-minutes (its block runs, of which the
comparator's offset search is the longest, and a transistor conversion run at each corner), the
flow about one, and the three faults 196 s of wall time at the end. On a 2-core machine the same
work needs about 100 minutes, inside CI's 120-minute limit. A second clean-clone run on commit
edc4127, which after 7a80150 changes only documents, the pending list and a flag name in the model
bench, gave the same figures in 1656 s and 185 CPU-minutes, again with SIGNOFF PASS on both
configurations.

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
released only after that settle time, and every bench keeps to it: the supplies ramp over
200 ns, the LO starts at 0.7 us and RST_N is released at 0.8 us. The RF coupling must stay at
5 pF a pin or less, because the input bias resistors charge it from the VBRF tap during the
settle time.

After RST_N rises, the register waits two clock cycles in auto-zero, then decides the sign with the
magnitude at zero and the magnitude bits 4 to 0, one bit a clock. DONE rises 850 ns after release.
From then on AZ stays low, the comparator strobe is stopped and the code is held until the next
reset.

## Commands

`signoff` is a required tool, installed on the machine; only its last line SIGNOFF PASS is a
sign-off. The commands below do their own set-up (the Icarus build of the register and the GDS of
the core).

    make main            # the whole macro at tt: calibration from reset, then conversion, figures printed
    make test            # the project's tests, the logic bench and the generated-bench checks
    make check           # make test, then signoff run --release on every configuration (what CI runs)
    make layout          # build/layout/CELL.gds from layout/CELL.py for every drawn block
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
| scripts | generators of the stress and stability benches, the layout-rule measurement, the layout picture and the datasheet plots |
| signoff | configuration, locked limits and the pending list |
| tests | tests of the measurement scripts and generated files, and the planted faults |
| doc | datasheet and its plots, design review, design notes, crossing runs and the layout picture |
