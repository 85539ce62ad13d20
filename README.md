# duccalmix

duccalmix is a self-calibrating double-balanced down-conversion mixer macro on IHP SG13G2 for the
low-IF receiver of a telemetry chip: RF 450 MHz, LO 440 MHz, IF 10 MHz. An npn13G2 Gilbert cell is
switched hard by a limited LO, so its conversion gain is set by the ratio of its rppd loads to its
rppd degeneration. The IF output is DC-coupled to the next filter, and at start-up a 6-bit
successive-approximation loop trims the output offset through a current DAC on the IF nodes.

```
 LOP/LON --> lo_limiter ==AC==> switching_quad --RL--> IFP/IFN --> filter input
                                     ^                    |  ^
 RFP/RFN --> rf_pair (RE, tail) -----+                    |  +-- offset_dac <-- CODE[5:0]
                                                          v                        ^
 bias: tail reference, VBQ, VBRF, VBLO, VBN    offset_comparator --> offset_search (RTL)
                                               (auto-zero, strobe)   CLK, RST_N, AZ, DONE
```

## Results

First cut, schematic netlists with the kit's models and estimated wire loads; nothing is drawn
yet. Each figure names the run that made it: `signoff sim signoff/duccalmix.toml BENCH --corner C`
on 2026-12-25, with `--samples 0` unless draws are given. Rows that are not met, or not yet run at
every corner, are listed in `signoff/pending`.

| Figure | Limit | tt | slow_cold | fast_hot | Run (bench) |
|---|---|---|---|---|---|
| Conversion gain, -30 dBm | 5 to 9 dB | 7.38 dB | SC_GAIN | FH_GAIN | conversion |
| Gain at -10 dBm less small-signal gain | within 1 dB | 0.02 dB | SC_DROP | FH_DROP | conversion |
| Gain at trim codes 0, +31, -31 | 5 to 9 dB | 7.37, 7.38, 7.38 dB | SC_CODES | FH_CODES | conversion_codes |
| LO feedthrough, nominal netlist | -40 dBc (stretch) | -66.9 dBc | | | conversion |
| Offset before trim, 8 draws | printed | -3.5 to 5.2 mV | | | calibration, `--samples 8` |
| Offset after trim, 8 draws | within 4 mV | -1.66 to 1.81 mV | | | calibration, `--samples 8` |
| Calibration time from reset release | 1 us | 0.851 us | SC_CAL | FH_CAL | calibration |
| Supply power, LO running | 30 mW | 23.45 mW | | | calibration |
| DAC span, smaller direction | 50 mV min | 52.7 mV | SC_DAC | FH_DAC | dac |
| Highest HBT Vce at 3.6 V, 125 C | 1.5 V | 1.22 V | SC_VCE | FH_VCE | stress |
| VCC current after a 10 us ramp | 4 mA min | 7.10 mA | 6.43 mA | 7.84 mA | startup |
| DSB noise figure (.noise estimate) | 14 dB (stretch) | 7.8 dB | | | noise |

The noise figure is a .noise estimate with the quad held switched, scaled by pi^2/8 for folding.
It does not yet include the quad's transition noise, so it reads low.

## Use

| Port | Direction | Level | Notes |
|---|---|---|---|
| VCC | supply | 3.0 to 3.6 V | analog blocks |
| VDDL | supply | 1.08 to 1.32 V | latch, logic and boundary buffers |
| VSS | ground | 0 V | |
| RFP, RFN | in | biased inside | AC couple; 100 ohm differential source |
| LOP, LON | in | 100 ohm termination inside | 0 dBm (-3 to +3 dBm) at 440 MHz |
| IFP, IFN | out | DC, about VCC - 0.8 V | filter input, 20 kohm differential, 1 pF a pin |
| CLK | in | VDDL | 10 MHz, coherent with the LO |
| RST_N | in | VDDL | low holds code 0 and auto-zero; calibration starts at release |
| DONE | out | VDDL | high once the code is set |
| CODE5..CODE0 | out | VDDL | CODE5 is the sign (sink on IFP), CODE4..CODE0 the magnitude |

After RST_N rises, the register waits two clock cycles in auto-zero, then decides the sign with the
magnitude at zero and the magnitude bits 4 to 0, one bit a clock. DONE rises 850 ns after release.
From then on AZ stays low, the comparator strobe is stopped and the code is held until the next reset.

## Commands

`signoff` is a required tool, installed on the machine; only its last line SIGNOFF PASS is a
sign-off. The two commands below do their own set-up (the Icarus build of the register).

    make main     # the whole macro at tt: calibration from reset, then conversion, figures printed
    make check    # the project's tests, then signoff run signoff/duccalmix.toml, whole

`.ci/run` installs the Python packages in a local venv, builds everything from source and runs
`make check`. A whole run took CI_TIME on this 8-core machine, against an aim of 30 minutes.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one hand-written SPICE subcircuit per block, and the analog and top cells |
| rtl | offset search register (SystemVerilog) |
| benches | ngspice decks for signoff, their sources, and the measurement scripts |
| benches/blocks | block benches used while designing |
| scripts | generator of the stress bench |
| signoff | configuration, locked limits and the pending list |
| tests | tests of the measurement scripts and generated files |
| doc | design review and design notes |
