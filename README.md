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

First cut, on schematic netlists with the kit's models and estimated wire loads; nothing is drawn
yet. Every figure below comes from one run, the CI run of commit 2b376d0 on 2026-12-25
(`.ci/run`, which runs `signoff run signoff/duccalmix.toml`), and its verdict was SIGNOFF OPEN
with only pending items open. Rows that are not met are listed in `signoff/pending`.

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Conversion gain, -30 dBm, after calibration | 5 to 9 dB | 7.37 dB | 7.45 dB | 7.10 dB |
| Gain over 3.0 to 3.6 V and -40 to 125 C (tt) | 5 to 9 dB | 6.90 to 7.65 dB | | |
| Small-signal gain less gain at -10 dBm | within 1 dB | 0.03 dB | 0.01 dB | 0.06 dB |
| Gain at trim codes 0, +31, -31 | 5 to 9 dB | 7.39, 7.41, 7.41 dB | 7.44, 7.50, 7.50 dB | 7.05, 7.12, 7.12 dB |
| Offset after calibration, nominal | within 4 mV | -0.005 mV | -0.005 mV | 0.002 mV |
| Offset after calibration, 24 draws at the three corners | within 4 mV | -1.38 to 1.79 mV | | |
| Offset before trim, 24 draws (printed) | | -4.6 to 8.4 mV | | |
| Calibration time from reset release | 1 us | 0.851 us | 0.851 us | 0.851 us |
| Supply power, LO running | 30 mW | 23.5 mW | | |
| DAC span, smaller direction | 50 mV min | 53.1 mV | 53.3 mV | 52.4 mV |
| Highest HBT Vce at 3.6 V, -40 and 125 C | 1.5 V | 1.60, 1.53 V | 1.64, 1.59 V | 1.56, 1.47 V |
| VCC current after a 10 us ramp | 4 mA min | 7.10 mA | 6.43 mA | 7.84 mA |
| Comparator offset at the IF pins, sigma of 8 draws | 0.5 mV | 0.19 mV | | |
| LO feedthrough, nominal netlist (stretch) | -40 dBc | -63.0 dBc | -64.1 dBc | -61.9 dBc |
| LO feedthrough, 8 draws at code 0 (stretch) | -40 dBc | -28.4 to -9.9 dBc | | |
| DSB noise figure, .noise estimate (stretch) | 14 dB | 7.8 dB | 8.1 dB | 7.7 dB |

The HBT stress row is missed on the quad devices and is pending. The LO feedthrough of the
nominal netlist passes only because a matched double-balanced core cancels the LO; over mismatch
draws it misses the stretch goal by up to 30 dB. The noise figure is a .noise estimate with the quad
held switched, scaled by pi^2/8 for folding. It does not yet include the quad's transition noise,
so it reads low.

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
`make check`. A whole run took 36.5 minutes on this 8-core machine (the run above), against an aim of 30 minutes.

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
