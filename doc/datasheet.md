# duccalmix datasheet

duccalmix is a double-balanced down-conversion mixer macro on IHP SG13G2 for a low-IF telemetry
receiver (RF 450 MHz, LO 440 MHz, IF 10 MHz). An npn13G2 Gilbert cell is switched hard by a
two-stage limited LO, so the conversion gain is (2/pi) times the switching efficiency, the RF
pair's degenerated transconductance and the load. Loads and degeneration are both rppd, and the
core current comes from a PTAT-plus-resistor reference, so the gain follows a resistor ratio
rather than temperature. The IF output is DC-coupled to the following filter, so at start-up a
6-bit sign-magnitude successive-approximation loop trims the output offset through a current DAC
on the IF nodes.

These notes give what a receiver team needs to integrate the macro. Every figure names the run
and the netlist it comes from. "Extracted blocks" means the analog top's schematic with each of
its five drawn blocks (Gilbert core, LO limiter, offset comparator, trim DAC and bias) extracted
by Magic (capacitance only); "extracted top" means the analog top drawn and extracted as one
cell, with the wiring between the blocks; "model" means the real-number SystemVerilog model
fitted at that corner.

The analog top is 409 um by 407 um (0.167 mm2). Its LEF abstract (`make layout` writes
`build/layout/duccalmix_analog.lef`) gives each pin on its metal and the rest of the metal as
obstruction; the pins are LOP and LON on the bottom edge (Metal4), RFP and RFN on the right
(Metal3), IFP and IFN on the left (Metal3), the register's lines and VDDL on the top (Metal2 and
Metal4), and VCC and VSS on TopMetal2 spines along the right and left edges.

## Ports and supplies

| Port | Direction | Level | Notes |
|---|---|---|---|
| VCC | supply | 3.0 to 3.6 V | every analog block, about 7.2 mA |
| VDDL | supply | 1.08 to 1.32 V | comparator latch, register and boundary buffers, about 20 uA |
| VSS | ground | 0 V | one ground for both supplies |
| RFP, RFN | in | biased inside at about 0.53 VCC | AC coupled, at most 5 pF a pin |
| LOP, LON | in | 100 ohm termination inside, biased at about 0.85 VCC | 440 MHz, -3 to +3 dBm |
| IFP, IFN | out | DC, about VCC - 0.8 V | drives the filter input |
| CLK | in | VDDL | 10 MHz, coherent with the LO (LO = 44 CLK) |
| RST_N | in | VDDL | low holds code 0 and auto-zero; calibration starts at release |
| DONE | out | VDDL | high once the code is set |
| CODE5..CODE0 | out | VDDL | CODE5 is the sign (high sinks from IFP), CODE4..CODE0 the magnitude |

## Operating conditions

| Condition | Value |
|---|---|
| Temperature | -40 to 125 C |
| RF source | 100 ohm differential, levels referred to 100 ohm (-10 dBm is 141 mV differential peak) |
| RF coupling | at most 5 pF a pin |
| LO | 0 dBm nominal, -3 to +3 dBm, from a 100 ohm differential source |
| IF load | 20 kohm differential with 1 pF from each pin to VSS |
| Clock | 10 MHz with 1 ns edges |
| Settle time | 0.5 us after both supplies are up, before the LO starts or RST_N is released |

The bias needs the settle time to bring the divider taps, the tail reference and the tail current
within 1% of their final values. The RF coupling capacitors are charged from the VBRF tap through
the 2 kohm input resistors during that time, which is why the coupling is limited. The settle,
start-up and stress benches ramp both supplies over 200 ns. Every other bench starts from the
macro's DC operating point with both supplies up, as a macro whose settle time has passed, and
its first timepoint's tail and supply currents are held by rows. The calibration bench releases
RST_N at 0.1 us and starts the LO at 0.25 us, 100 ns before auto-zero ends.

## Calibration

With RST_N low the code is zero and the comparator is in auto-zero: its inputs are shorted, which
loads the IF pins with about 2 kohm differential and lowers the gain, and the preamp's output
offset is stored on the coupling capacitors at the latch. The gain rows and the model hold with
RST_N high after DONE. RF must be muted and the LO running. After release the register waits two
clock cycles in auto-zero, then decides the sign with the magnitude at zero and the magnitude bits
4 to 0, one bit a clock. The latch strobes on the rising clock edge and the register moves on the
falling edge, so the IF nodes and the two comparator poles settle in the 50 ns low phase. DONE
rises 850 ns after release at every corner. From then on AZ stays low, the strobe is stopped and
the code is held until the next reset.

From the first magnitude trial until DONE the register holds HALF high, and the DAC then sinks half
an LSB on the side opposite the sign's sink. The comparator therefore sees the residue plus half an
LSB, and for offsets of the size that mismatch gives the search ends on the nearest code, with the
residue within half an LSB of zero on either side. Auto-zero stores about 1.3% of the IF offset
present in that state as comparator offset (the comparator netlist's estimate), so an offset near
the ends of the DAC's span can end one code from the nearest, with the residue over half an LSB, as
an offset near the negative end of the span does at tt. HALF falls with DONE. One LSB is about
1.8 mV at the IF pins. The DAC is 31 repeated unit sinks in a common-centroid array, so each bit is
within 0.3% of its binary weight and the half sink is 0.50 to 0.51 of bit 0 (model parameters of
commit d78d518).

## Results

The figures below come from one run: `.ci/run` on a clean clone of commit 7dd3987 with an empty
HOME (8 cores, 2026-12-26), which ran `signoff run --release` on the configurations of the five
drawn blocks, of the analog top and of the macro, each with SIGNOFF PASS. Typical is tt (3.3 V,
27 C); slow_cold is ss with worst-case passives and HBTs at 3.0 V and -40 C; fast_hot is ff
with best-case passives and HBTs at 3.6 V and 125 C. Mismatch rows use 8 draws, each at the
three corners. The model rows are from the records of `make yield` and `make lo-feedthrough` on
commit d78d518.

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
| Offset after calibration, 200 draws a corner | within 4 mV | model | 200 within, worst 1.35 mV | 200 within, 1.19 mV | 200 within, 2.51 mV |
| LO feedthrough, 200 draws (stretch, printed) | -40 dBc | model | median -29.9, worst -14.3 dBc | median -32.3, worst -20.7 dBc | median -26.2, worst -14.3 dBc |

The gain spread across supply and temperature is +0.28 and -0.48 dB around the typical value.
The block rows hold each drawn block alone: the limiter's swing at -3 dBm into the drawn core,
the comparator's threshold after auto-zero on its nominal extraction (where the clock's coupling
into one latch output leaves about 0.12 mV of margin at fast_hot), the DAC's 16 LSB step through
its drawn switches into the IF load, and the bias's settling after a fast ramp, loaded by the
bases and tails it feeds. The analog top's rows run the whole top as drawn, wiring between the
blocks included, at code 0. The calibration offsets carry the step error that the README gives,
measured on the netlists before the bias and the DAC were drawn.

## Curves

Each curve names its run in its footer. The transistor curves are drawn from the clean-clone CI
of commit 7dd3987, on the analog top with all five blocks extracted, and the RF level sweep from
`make datasheet-runs` on the same commit (the sweep prints no figure of its own, so `signoff sim`
notes that no line was printed; its waveform file is what the plot reads). The model curves are
from the records of commit d78d518 that the tables above give.

![Gain against input level at the three corners](plots/compression.png)

The compression sweep steps the RF level every 150 ns on the trimmed macro (code 0) and fits the
IF and RF tones over the last 100 ns of each step (`make datasheet-runs`, the compression_sweep
bench, at the same commit as the CI run).

![Gain against temperature and supply](plots/gain_pvt.png)

![Offset before and after trim](plots/offset_trim.png)

![Calibration from reset at tt](plots/calibration.png)

The IF difference settles to the auto-zero level while RST_N is low, then each trial code moves it
by the DAC step and the search keeps or drops the bit. The nominal macro (top) has almost no
offset, so every trial bit is dropped and the code returns to zero. The lower trace is the draw
at tt with the largest offset before trim, which the search takes to the nearest code.

![LO feedthrough over mismatch draws](plots/lo_feedthrough.png)

![Layout of gilbert_core, 105 um by 86 um](gilbert_core_layout.png)

![Layout of lo_limiter, 117 um by 129 um](lo_limiter_layout.png)

![Layout of offset_comparator, 129 um by 156 um](offset_comparator_layout.png)

![Layout of offset_dac, 63 um by 76 um](offset_dac_layout.png)

![Layout of bias, 234 um by 213 um](bias_layout.png)

## Model

The real-number model (`model/duccalmix_model.sv`) runs the real register `rtl/offset_search.sv`
in Icarus around these equations:

- the quad steers the RF pair's current by the sign of the LO, and eta carries the loss at the
  real LO edges, so the differential IF current is eta Gm (v_RF + v_pair) sign(v_LO);
- the IF node is the load RL with the IF capacitance, loaded by the comparator's input low-pass
  (R_f and C_f), and the preamp adds one more pole;
- the DAC adds each magnitude bit's fitted sink current on the side that the sign selects, and
  while HALF is high the half sink's current on the other side;
- the latch decides on the rising strobe whether the preamp output exceeds the comparator's
  IF-referred threshold.

At each corner the model bench (`model/bench.py`) runs short block benches on the same netlist
as the transistor rows: the core with the quad held by DC and the RF stepped (Gm, RL, the pair
offset, the IF network and the switching curve), the limiter driving the core (the LO at the quad
bases, hence eta, and the IF offset with the quad switching), the DAC into IF nodes held at their
operating level (the ten sink weights and the half sink) and the comparator block (its threshold). It then runs the
model and the transistor conversion bench and prints the difference of the two gains. The
conversion and comparator runs start from the operating point; the three block runs of
`model/blocks` still ramp the supplies, which the pending list carries.

The gains of the CI run above:

| Corner | Model | Transistors | Difference | eta | Gm | RL |
|---|---|---|---|---|---|---|
| tt | 7.199 dB | 7.167 dB | +0.032 dB | 0.999 | 7.97 mS | 483 ohm |
| slow_cold | 7.209 dB | 7.184 dB | +0.025 dB | 0.999 | 7.53 mS | 523 ohm |
| fast_hot | 6.977 dB | 6.951 dB | +0.026 dB | 0.995 | 8.31 mS | 445 ohm |

The LO reaches the quad bases at 0.30 V differential peak with edges steep enough that eta is
within 0.6% of one, so the gain is set by Gm times RL and the IF network's 0.5 to 0.7 dB loss at
10 MHz. RL and Gm move in opposite directions over the corners, as their ratio design intends.

The fitted parameters of each corner are committed in `model/params` (`make model-params`), and
the logic bench reads the typical ones. The calibration-yield and LO-feedthrough records run the
model over 200 fixed-seed draws a corner, with the IF offset, the pair offset, the DAC weights and
the comparator threshold drawn from the sigmas that block runs over 8 mismatch draws measure
(`make mismatch`, `model/records/mismatch_sigmas.csv`, all three records of commit d78d518). At
tt those sigmas are 2.75 mV for the IF offset with the quad switching, 2.50 mV for the RF pair
offset, 1.2 to 2.5% for the DAC weights and 0.33 mV for the comparator (-0.05 mV mean); at
fast_hot the comparator's is 0.59 mV. The half sink's error is drawn with bit 0's sigma. Every
one of the 600 yield draws ends within 4 mV, the worst at 2.51 mV (fast_hot), and 18 end above
1.5 mV, all at fast_hot.

## Logic and flow

The register `rtl/offset_search.sv` holds a two-flop reset synchroniser, the auto-zero control,
the sign-magnitude search and the HALF output, with its registers on the falling clock edge and
the strobe gated from the clock. In the macro benches it runs in Icarus through ngspice's d_cosim, with kit buffers
on both sides of the bridges.

| Check | Result (clean-clone CI of commit 7dd3987) |
|---|---|
| Self-checking bench around the model (78 cases: zero, code centres, the nearest code away from the decision levels, beyond full scale, random offsets, resets in mid-search, HALF from the first magnitude trial to DONE) | 0 failures |
| Reset test in Icarus, from an all-X start, with and without the clock | 0 unknown outputs |
| Stock OpenROAD flow on sg13g2_stdcell, routed | 0 violations |
| Worst setup or hold slack, slow Liberty (1.08 V, 125 C), 5% derate | +0.426 ns |
| Worst setup or hold slack, fast Liberty (1.32 V, -40 C), 5% derate | +0.181 ns |

The SDC constrains the 10 MHz clock, the strobe as a generated clock at its pin, and the strobe
gate's enable with explicit data checks, because OpenSTA infers no gating check on the kit's
and2 cell. The worst slack at both corners is that gate check. The flow takes about a minute on
one thread.

## Known limits

- **Comparator threshold.** The comparator's threshold (-0.05 mV mean and 0.33 mV sigma at tt,
  -0.15 and 0.59 mV at fast_hot, from the mismatch record of commit d78d518) moves the decision
  levels off the midpoints, so the residue can end over half an LSB. In the model's 600 draws
  18 end above 1.5 mV (worst 2.51 mV), all at fast_hot and each with a threshold of 0.79 mV or
  more. The comparator's own row holds its sigma at tt only (0.5 mV); the earlier record, on
  other draws, gave 0.31 mV at fast_hot, so 8 draws leave the fast_hot sigma uncertain.
- **LO feedthrough under mismatch** misses its -40 dBc stretch goal. Its ratio to the IF tone is
  about twice the RF pair offset over the RF amplitude, so it is limited by mismatch, and the
  model record (median -30 dBc at tt) agrees with the transistor draws.
- **Noise figure.** The figure is a quasi-static .noise estimate: the quad is held at 32 instants
  of one LO period, and the held output densities and signed gains are averaged over the period.
  It leaves the LO's own noise out, and the RF coupling in that bench is 100 pF a pin.
- **Operating point.** ngspice finds the macro's full-supply operating point by gmin stepping
  with KLU at the default reltol; with `reltol=1e-4` it fails at slow_cold, and with the tail at
  zero current it fails at fast_hot. With the bias and the DAC drawn, two mismatch draws found it
  only once every node was tied to ground through 1 Tohm, which those decks now do (10 Gohm in
  calibration, where one draw stalled at 1 Tohm). Every bench that starts from it checks the
  tail and supply currents at its first timepoint.
- **Quad mismatch on the extraction.** Extraction merges the two halves of each quad device, so
  quad mismatch is drawn once per device, which overstates it.
