# Design notes

Failures met while building the first cut, each with its cause and fix. Figures are from
`signoff sim` runs at the corner named, on the schematic with the kit's models.

## Bias

- **Vbe/R current drawn from the core's own base node.** A resistor from the delta-Vbe base node to
  ground only gives a zero TC when Q1 carries about 45% of the current. The positive-feedback loop
  gain is then 0.97, and a second equilibrium near 56% of the final current traps a half start.
  Found by hand analysis. We use a pure 1:8 PTAT core and a separate Vbe/R branch, in which an
  sg13_hv NMOS follower holds the Vbe of a PTAT-fed HBT across R2 and feeds its own PMOS mirror.
- **Too little Vbe/R share.** With I_ctat/I_ptat at 1.2 the tail rose 10% from -40 to 125 C,
  because a Vbe biased by a PTAT current falls only about 1.1 mV/K. I_ctat is now about twice
  I_ptat (8.3 against 4.2 uA at 27 C), and the tail moves by 2%.
- **Bench load HBTs in avalanche.** The base-current loads first had their collectors at VCC, about
  1.75 V Vce. Their base current went negative and kq read 0.733. The loads now sit at their
  circuit levels.
- **Tail collector source up before VCC.** A fixed 1.6 V on the tail collectors forward-biased the
  base-collector junctions and held VBT at 0.37 V with no supply. That bench source now ramps with VCC.
- **Weak start-up pull-up.** With a 0.5u/20u pull-up the sense leg's subthreshold current beat it
  during the ramp and released the kick early; the core came up only through ramp coupling. A
  0.5u/10u pull-up (3 to 6 uA) against an 8:1 sense sink releases the kick at 25 to 50% of the
  final PTAT current.
- **The start-up is not exercised by a clean ramp.** Without leakage the simulated core starts from
  the ramp alone. In a scratch copy with 1 Mohm from the base node to ground, the reference stayed
  half-started without the kick (tail 0.65 mA) and reached 2.90 mA with it. That copy is not a
  bench of the project yet.
- **Tail mismatch.** A single HBT copying the PTAT current, with 5u/2u PMOS mirrors, gave 8% sigma
  of tail current over 8 draws. Separate PMOS legs (l = 4u) for the PTAT and Vbe/R shares and a
  2:16 core brought it to 4%. The single replica HBT is now the largest term.
- **Divider drift with base current.** The model's beta falls when hot, so the quad's base current
  is 2.1, 3.9 and 6.8 uA at -40, 27 and 125 C. A 15 kohm string drifted by 13.5 mV at VBQ; the
  string is now 11 kohm (about 300 uA) for 10 mV.

## LO limiter

- **Open input doubles the LO at the pins.** With only the bias resistors, the 100 ohm source
  delivers nearly its open-circuit voltage (0.63 V per side at +3 dBm), which lifts the stage 1 base
  above VCC at 3.0 V and saturates the on device. A 99 ohm rppd across LOP/LON terminates the
  input, so 0 dBm gives 447 mV differential peak at the pins.
- **Coupling droop at the quad bases.** 1.9 pF into the 2 kohm bias (3.8 ns) let each half period
  fall from 0.30 to 0.23 V. The coupling is now 4 pF, leaving about 13% tilt.
- **Swing follows the rppd sheet** (264 mV at fast_hot, 332 mV at slow_cold, 303 mV at tt in the
  block bench with an ideal 50 uA reference). It must be read again with the real bias.

## Offset comparator

- **Preamp HBT Vce with one side switched off.** With the bases at VCC - 0.8 V, an HBT whose
  collector sits at VCC sees 0.8 V plus Vbe, 1.66 V at -40 C. A shared 1.3 kohm resistor from VCC
  to both loads drops 0.39 V at any split, so the worst Vce is 1.3 V.
- **Auto-zero short on-resistance.** The IF offset present during auto-zero drives current through
  the short, and the short's share is stored as offset. A 100 um hv PMOS (80 ohm) stored 2.6% of
  it; 200 um (about 40 ohm) with a 1 kohm filter resistor stores 0.13 mV for 10 mV at tt.
- **Latch clock during auto-zero.** The last strobe before the first decision ends on the edge on
  which AZ falls, so kickback landed while the offset was being stored. The latch clock is now the
  strobe gated with AZ low.
- **Latch kickback lifted the preamp outputs.** With the second-pole capacitor across the pair, the
  StrongARM's reset edge kicked the outputs up by 0.3 V and took an HBT to 1.54 V Vce at fast_hot,
  3.6 V and -40 C. One capacitor from each output to VSS gives the same pole and leaves 1.24 V.
- **NAND load favoured the previous decision.** A NAND input loads its driver by an amount that
  depends on the other input. Equal buffers now sit between the latch outputs and the SR latch.
- **Latch gates still apart when auto-zero ended.** In 5 of the 24 calibration draws of the CI run
  of 67cca5f the search kept or dropped one bit against the residue's sign (slow_cold sample 5
  went from -0.07 mV to +3.44 mV), while the comparator bench gave 0.198 mV sigma. A rerun of that
  draw with the comparator's nodes saved showed the latch gates 148 mV apart at 0.7 us and still
  77 mV apart when auto-zero ended at 1.05 us: the 1.2 V PMOS reset switches, gated by az_n with
  their well at VDDL, pass the 0.7 V reference only weakly at ss and -40 C, and after the supply
  ramp the gates start far from it. The comparator bench starts from an operating point with the
  gates already at the reference, so it never showed this. The switches are now hv NMOS on the
  VCC-level auto-zero phase (shift_n); the same draw then ends at code 0 and -0.20 mV with the
  gates 0.01 mV apart at 1.05 us, and sample 4 at -0.64 mV instead of -2.86 mV. The calibration
  bench now prints the gate difference 1 ns before auto-zero ends as its own row
  (`az_residual_mv`, within 5 mV over the mismatch draws at every corner). In the CI run of
  7a80150 that difference is within 0.08 mV, and the two one-bit misses left (tt sample 6 and
  fast_hot sample 8) sit on residues of about 0.3 and 0.5 mV, inside the comparator's threshold
  spread, which the model's yield record carries too.

## Whole macro

- **Operating point of the whole macro.** With AZ high the auto-zero short ties the preamp inputs
  together, and ngspice found no operating point at tt. Raising VDDL after the operating point
  fixed tt, but at 3.6 V and at -40 C it still failed, in the first Newton iteration ("temperature
  limiting function received NaN") and then in gmin and source stepping. Removing the offset DAC
  made it converge, and its level shifters alone were enough to break it. The transient
  operating point with a supply ramp failed too, on bias HBTs at zero current. The macro benches
  now raise both supplies from zero over 200 ns and start the LO and the search at 1 us, when the
  bias has settled (VBT within 10 mV at slow_cold, 3.6 V, -40 C). The start-up overshoot on such a
  fast ramp (32 mA at 300 ns) is part of the stress run. On the drawn blocks the operating point
  converges, and the benches now start from it (Benches from the operating point, below).
- **Ramp start stalled with reltol 1e-4.** With the supplies ramping from zero and reltol at
  1e-4, the transient stopped at 251 ns with "timestep too small" on a bias core HBT at a few
  nA. At the default reltol the same run passes in 3.3 minutes and the calibration figures agree
  to 0.1 mW and 1 uV, so the configuration keeps gear integration and the default reltol.
- **Quad Vce over 1.5 V at 3.6 V and -40 C.** The first cut's stress run read 1.60 V on the quad
  from 1 us on. The benches coupled the RF source through 100 pF a pin, which the 2 kohm input
  resistors charged from the VBRF tap, and that held VBQ 0.35 V low at 0.9 us. The LO then
  started on a quad whose bases sat low, and calibration and conversion ran on a drifting bias.
  The macro now takes at most 5 pF a pin, every bench waits for the 0.5 us settle time after the
  supplies are up, and the quad's worst Vce is 1.34 V at tt, 3.6 V and -40 C.
- **LO feedthrough under mismatch.** The nominal netlist gives -62 to -64 dBc, but over 8 draws
  at tt the first cut gave -28.4 to -9.9 dBc, so about 10 mV of 440 MHz reached the IF pins in the
  worst draw. The 5 pF IF capacitors now put the IF pole near 50 MHz. The ratio of feedthrough to
  tone is about twice the RF pair's offset over the RF amplitude, so the stretch row stays
  mismatch-limited.

- **Comparator errors inside the macro (open).** Over the 24 draws of the CI run of fd2facb the
  offset after calibration stays within 3.44 mV, but several draws end one to two LSB from the
  best code. At slow_cold, sample 5 starts at -0.07 mV and ends at code -2 and +3.44 mV, so the
  comparator's threshold sat near +4 mV at the IF pins, against 0.198 mV sigma in the comparator
  bench at tt. The cause is not traced yet.

## Power-up, stability and start-up

- **Settle miss after compensating the Vbe follower.** With 0.2 pF on the follower gate the
  tail was 26% off, VBN 7% and VBT 2.9% at 0.5 us after the supplies were up (settle bench, tt),
  while the taps were within 0.17%. The 8.3 uA CTAT diode slews the 4.7 pF of mirror gates from
  near VCC. Three CTAT units left 7.2% at fast_hot, where the PTAT core itself was slow, and three
  units in each core leg brought the three corners within 0.75%. The crossing run at ff, 3.0 V
  and 125 C still left the tail 1.22% low; more CTAT units did not help (0.97% with five, 0.95%
  with seven), and five units in each PTAT leg and R1 brought it to 0.09%. The bias now has five
  of each, 21 uA a core leg and 42 uA in the Vbe branch.
- **Zero-current state with the supplies up at t = 0.** `uic` with the supplies at full value
  from the first point failed at the initial timepoint: every capacitor starts discharged, so
  nodes coupled to VCC jump and a bias HBT's Vbe runs away. `.ic` without `uic` failed in the
  transient operating point. The start-up bench sets the core to zero current and steps both
  supplies up in 10 ns, which leaves 0.044 uA of tail current at 20 ns.
- **One register per deck.** Two `duccalmix` instances in one deck stop with "mismatched
  XSPICE/co-simulator input counts", because Icarus serves one register instance per run. The
  start-up bench's second and third macros are the analog top held at code 0.

## Simulation time and convergence

- **Step cap over the whole run.** With a 40 ps cap, 17,500 of 28,762 timepoints of a 1.15 us
  conversion run fell before the LO started. A 100 ps cap read the gain 0.04 dB high and showed
  -53 dBc of LO feedthrough that the 40 ps run did not (-89 dBc on the schematic), and caps of
  200 ps and 1 ns stalled ('timestep too small') in the bias core once the LO ran. A pulse source
  now puts sixteen breakpoints on every LO period from the LO start, under a 1 ns cap. On the
  extracted core at tt it reads the gain 0.012 dB under the 40 ps run and takes 56 s against
  114 s. In the calibration deck the clock and register events already cut the step, and the
  pacer added points there (38,331 against 36,439 for a 50 ps cap), so that deck keeps a plain
  50 ps cap.
- **Stalls at the LO start.** A 100 ps cap in the calibration deck stalled 4 to 18 ns after the
  LO started at slow_cold and at fast_hot, with either solver, right after "The temperature
  limiting function received NaN" from a self-heating HBT of the tail. The abrupt LO start needs
  small steps; the 50 ps cap and the pacer both give them.
- **Self-heating at near-zero current.** The comparator preamp's HBTs (one is driven off by the
  10 MHz tone at -10 dBm) stalled ngspice ('timestep too small') at scattered times in the stress
  and calibration runs. Turning self-heating off in those four devices alone let a failing
  calibration run finish. Every HBT that dissipates under 0.1 mW (bias core, Vbe branch,
  comparator preamp) now has `selft=0`, which costs at most about 1 K of error with a 5 ns
  thermal time constant. Devices that carry the tail, quad, limiter or replica currents keep the
  kit's self-heating.
- **LO level steps in the stress run.** The stress bench steps the LO through -3, 0 and +3 dBm.
  A step of the amplitude in one period was followed by stalls at 125 C. Reaching each new level
  over 10 ns did not cure that alone; with 32 breakpoints an LO period and the Sparse solver all
  six runs at the three corners finish.
- **Stall in the DAC settling run.** One clean-clone CI run (commit 5f7e212) stopped the
  dac_settling bench at fast_hot at 1.85 us ('timestep too small'), with a 200 ps cap and the
  code levels stepped by behavioural sources. The code edges now come from PWL sources, whose
  breakpoints the solver meets, and the cap is 50 ps; the bench then finished at the three
  corners and the three crossing corners.
- **Stall in the start-up ramp.** After the bias went to five-unit legs, the 10 us ramp with a
  50 ns cap stopped ('timestep too small') on a tail HBT of the extracted core at 125 C, at all
  three corners. A 10 ns cap lets every start-up run finish.
- **Solver and tolerances.** KLU gave the same figures as Sparse and cut one calibration run from
  238 s to 165 s with `xtrtol=7`, but one stress run (fast_hot, -40 C) stalled with KLU and
  finished with Sparse, so the configuration keeps Sparse. `vntol=1e-5` (10 uV) let another
  stalled stress run finish and moved the conversion gain by 0.0006 dB.

- **Calibration run time.** Each old and new deck below ran on the same circuits (commit
  32eae57, where the DAC does not use HALF yet) at tt with `signoff sim`. `.options klu` alone
  gave the same figures to the last printed digit and took 134 s against 170 s. Starting the LO
  at 0.95 us, 100 ns before auto-zero ends, and ending the run at 1.75 us took it to 127 s. Over
  the nominal netlist and the 8 draws at tt the codes are the same in both decks (0, then -1, 0,
  0, 0, 0, 0, 0 and 2), and the offsets after trim agree within 0.012 mV.
- **Step cap tries that failed in calibration.** A step pacer from the LO start with 45
  breakpoints an LO period (about 50 ps) under a 1 ns cap took 296 s, because every breakpoint
  cuts the next step to a tenth of the interval. A 1 ns cap with one breakpoint at the LO start
  stalled ('timestep too small') 157 ns after it at tt, in the limiter. A 100 ps cap stalled 6 to
  11 ns after the LO start at slow_cold and fast_hot, on a tail HBT and a bias HBT, and moved the
  nominal offset at tt by 0.03 mV; a 20 ns amplitude ramp on the LO moved the stalls to 30 to
  50 ns after the start. The deck keeps the 50 ps cap.
- **Stress run time.** One 100 ns dwell at each LO level and code sign, in place of two 200 ns
  dwells, ends the run at 1.3 us. At tt, 3.6 V and -40 C the highest Vce is 1.3440 V against
  1.3467 V (quad Q4 in both), in 167 s against 342 s on a loaded machine. KLU stalled the short
  run at 1.05 us on a tail HBT, so the stress deck keeps Sparse.
- **KLU in the other transient decks.** On the same circuits at tt: conversion gain 7.1432 dB in
  both and compression 0.0236 against 0.0226 dB; gain at codes +31 and -31 7.1564 dB in both,
  compression within 0.0006 dB, 108 s against 125 s; DAC step errors equal to the last digit,
  84 s against 101 s. The DAC span run now holds each code for 200 ns instead of 300 ns and
  reads 53.036 mV in both, in 74 s against 134 s.
- **DAC settling run time.** The settling deck ran under a 50 ps cap from zero, though nothing
  moves fast before the first strobe at 0.7 us. It now runs under a 1 ns cap with the LTE pacer
  (fixtures) from 690 ns, which holds the steps near 40 ps from there on. Old and new deck on the
  same circuits (`signoff sim signoff/duccalmix.toml dac_settling --corner C --samples 0 -j 1` on
  commit 174b917 with the change, both decks side by side), new against old: step error
  0.040396 against 0.040470 LSB at tt, 0.031234 against 0.031172 at slow_cold and 0.087145
  against 0.087174 at fast_hot; user time 169.7 s against 205.7 s for tt and slow_cold together
  and 82.2 s against 104.4 s at fast_hot, on a loaded machine. Rerun alone at tt with `rusage`,
  the new deck takes 22,345 timepoints and 68 s against 38,219 and 94 s.
- **Calibration on the LTE pacer (tried, not kept).** A 1 ns cap with the LTE pacer from 940 ns
  (about 40 ps steps, 20,307 timepoints against 35,419 at tt) cut the user time of the nominal
  netlist and the 8 draws from 1246 s to 909 s at tt and from 1377 s to 1022 s at slow_cold
  (`signoff sim signoff/duccalmix.toml calibration --corner C --samples 8 -j 4` on commit 174b917,
  old and new deck side by side). At tt the nine codes were the same; at slow_cold draws 1 and 7
  ended at -4 and 1 where the 50 ps deck ended at -3 and 2, so the deck keeps its 50 ps cap. The
  pacer started at 790 ns gave -4 again at draw 1; a 3 GHz pacer gave -3.
- **The calibration figures carry step error (open).** The same run folders rerun under a 10 ps
  cap (175,249 timepoints, about 640 s each on a loaded machine) give these offsets before trim,
  against the 50 ps deck and the pacer: tt nominal -0.004 mV (-0.026, -0.032); tt draw 5 1.840
  (2.205, 2.410); tt draw 7 2.140 (2.482, 2.378); slow_cold draw 1 -5.525 (-5.797, -5.834);
  slow_cold draw 7 1.584 (3.078, 2.239). The codes under 10 ps are 0, 1, 1, -3 and 1, so the 50 ps
  deck's code 2 at slow_cold draw 7 is a step artefact: under 10 ps that draw ends at -0.785 mV
  with code 1, where the 50 ps deck gives -0.502 mV with code 2. After trim the 50 ps deck is off
  by up to 0.46 mV (tt draw 5: +0.311 against -0.152 mV). Every calibration row is still met with
  that much error, but the offsets that the README gives from the 50 ps deck hold it. Whether
  10 ps has converged was not run; a finer cap costs about six times the run time.
- **Stress on the LTE pacer (tried, not kept).** With a 1.6 GHz LTE pacer from 690 ns in place of
  the 32-step pacer, all six runs finished (`signoff sim signoff/duccalmix.toml stress --corner
  tt,slow_cold,fast_hot --samples 0 -j 3` on commit 174b917, both decks side by side), in 154 to
  413 s a run against 234 to 569 s. The highest Vce read up to 3.4 mV low (1.35698 against 1.36034
  V at slow_cold and -40 C, 1.34831 against 1.35086 V at tt and -40 C), because the peaks fall
  between wider steps, so the deck keeps the 32-step pacer.
- **Conversion on the LTE pacer (tried, not kept).** On one run folder at tt (commit 174b917): a
  1.3 GHz pacer from 690 ns read the gain 7.1282 against 7.1312 dB and the LO feedthrough -59.58
  against -58.98 dBc, with 17,867 timepoints against 20,619 (97 s against 103 s); a 0.93 GHz
  pacer read 7.1018 dB, 0.029 dB low. A 13 % saving did not pay for the feedthrough's move.
- **The CPU budget is out of reach with these benches (open).** The clean-clone CI of commit
  0672fd8 spent about 174 CPU-minutes in transistor runs, 61 of them in the 27 calibration runs.
  In a calibration run 19,130 of 35,419 timepoints fall before the LO starts, but only a step cap
  that changes at the LO start would save them without moving the codes, and ngspice 45 keeps one
  cap for the whole run; every change to the steps once the LO runs (a pacer, a finer or a
  coarser cap) moved a code in some draw. With the settle phase free the calibration runs would
  still cost about 28 CPU-minutes and the whole about 141, and the other benches hold no lever
  left that keeps their figures within the review's tolerances (a 13 % cut in conversion moved the
  feedthrough by 0.6 dB, a 30 % cut in stress lowered a peak by 3.4 mV). The row stays in the
  pending list with its best figure, 171 CPU-minutes (a second clean-clone CI, of commit a55f364,
  with the same figures); the attempts are the ones above and the
  levers of the earlier entries (KLU, the LO start, one threshold ramp, one stress dwell, merged
  fingers). The claim that the settle phase cannot be dropped no longer holds: the benches now
  start from the operating point (Benches from the operating point, below).

- **A calibration draw stalled with the half sink.** On commit 32eae57 with the half sink added,
  tt sample 3 stopped at 1.141 us ('timestep too small' on bias HBT xq2a), before the DAC
  switches anything; the same deck with the old DAC finished, and moving the new devices to the end
  of the subcircuit moved the stall to xq1a at the same time. With the limiter's new schematic
  (commit 07c6428) all 8 draws at tt finished. The cause is not found, and such a stall can come
  back at another draw.

## Layout of the core

- **Floating dummy emitters.** LVS failed because the Metal1 strap of the Nx=2 dummies missed
  both emitter fingers; a via down to the emitter's Metal2 closes it.
- **Via spacing on the Nx=1 dummies.** That via collided with the PCell's own Via1 (V1.b); the
  Nx=1 dummies need none, since their strap already covers the emitter's Metal1.
- **Probes after extraction.** The extraction is flat, so a net x/n inside the core becomes
  x_n and a device keeps its name as xrf_xqt1. The stress, settle and start-up benches probe
  those names, and a probe that no longer exists is an ngspice error that voids the run. The two
  halves of each quad device are merged into one Nx=2 instance, so quad mismatch is drawn once
  per device on the extraction.
- **Noise bench with the quad held.** Holding the LO pins apart with a DC current did not hold the
  quad, because the limiter is AC coupled to it, and the gain read zero. The noise bench now drives
  the quad bases from VBQ plus and minus 0.15 V through 600 ohm and leaves the limiter out.

## Layout of the LO limiter

- **Stacked via arrays offset from each other.** Where a load sits over its collector, the 1.0 um
  collector stub and a 1.5 um load stub put two via arrays on one spot, offset by half a pitch,
  and DRC found 32 V1.b and 32 V2.b errors. Both stubs are now 1.0 um, so the arrays coincide.
- **Too few breakpoints for the edge time.** With 16 breakpoints an LO period the limiter bench
  read the swing 2.3% high and the edge 22% slow against 128; with 64 both agree with 128 within
  0.1% and 0.5% (schematic, tt), so the bench uses 64.
- **Measure window.** The first bench stopped 8.5 LO periods after its window start and missed
  the ninth rising crossing ('the measure last_rise found nothing'); it now stops 9.5 periods
  after.
- **Extraction against the schematic.** The drawn limiter gives 291.9, 293.6 and 284.4 mV at the
  quad bases at tt, slow_cold and fast_hot, against 293.8, 297.0 and 286.6 mV for the schematic
  with its estimated wire loads, both at -3 dBm into the drawn core.

## Layout of the offset comparator

- **Stubs onto the emitter.** The first preamp stubs ran past their terminal onto the emitter's
  Metal1 and shorted collector, base and emitter of every preamp HBT (LVS). Stubs now end at the
  terminal.
- **Floating wells and a divider end on the substrate.** The level shifter's VCC riser missed its
  ntap, and the reference divider's VSS end reached VSS only through the substrate; LVS found both,
  and a Metal1 bridge and a Metal4 riser to a tie row close them.
- **Clock coupling into one latch output.** The first extraction put the threshold at -1.66,
  -0.87 and -3.18 mV (tt, slow_cold, fast_hot) against the 0.3 mV of the block's row, because the
  outn track ran beside the latch clock (1.54 fF against 0.85 fF to outp). With the clock track
  between the two outputs it was +0.14, +0.05 and +0.31 mV; joining the inner PMOS clock gates to
  the outer ones in Metal1 and centring the clock inverter in the gate row left -0.146, -0.084
  and -0.182 mV. At fast_hot 0.17 fF more from the clock to outn moves the threshold by
  -0.67 mV, so the margin is small.
- **Threshold search in one run.** The old bench bisected the threshold in 10 transient runs of
  about 130 s. The new bench steps the input on a bench capacitor behind the real 485 ohm and
  2.5 pF after each of 12 strobes, a successive approximation over +-8 mV that ends in a 4 uV
  bracket, in about 34 s. At ngspice's default reltol the threshold itself moved with the step cap
  (one draw read -0.631, -0.818 and -0.705 mV at 0.2, 0.1 and 0.05 ns), and some draws stalled
  near a metastable decision. With reltol=1e-4 and a 0.1 ns cap that draw reads -0.662 mV at
  0.1 and 0.05 ns and the same at 1e-5, and the old bisection rerun at reltol=1e-4 agrees with
  the new deck within 0.002 mV.
- **VBN from the bias block.** The comparator's own bench now takes VBN from the bias block after
  a supply ramp. ngspice hands out mismatch draws in instance order, and the bias block puts about
  75 instances ahead of the comparator, so the 8 draws are new ones. On the new schematic at tt
  the old deck gives a sigma of 0.424 mV over its 8 draws and the new deck 0.298 mV over its own,
  both under the 0.5 mV of the row; the last CI run (old deck, old schematic) gave 0.194 mV. The
  split latch input pair and the new draws were not separated, so the rise is not explained.

## Layout of the trim DAC

- **Narrow units track the bias diode poorly.** One w=0.7u l=2u finger mirrors the bias
  diode's 5 uA/um about 18% high: 4.22 uA at tt against 3.59 uA for each 0.7 um of the old
  w=11.2u ng=2 MSB sink, in a DC deck of 50 uA into the w=10u l=2u VBN diode with the drains at
  2.5 V. The old binary DAC had that excess on its bit 0 alone; with l=2u units every bit took it,
  and the macro's DAC span at tt read 62.1 mV against the 53.0 mV of the last CI run. Units at
  l=2.2u gave 3.69 uA at tt, but the clean-clone CI of commit 1e0c466 then read the span at
  49.7 mV at fast_hot (under the 50 mV limit) and 61.4 mV at slow_cold, because the narrow
  finger's excess moves with the corner: 3.66, 4.17 and 3.34 uA at tt, ss at -40 C and ff at
  125 C in the same DC deck (2.2 V drains), against 3.57, 3.59 and 3.55 uA for a 0.7 um share of
  the old wide sink. A wider, longer unit tracks: w=1.4u l=3.8u gave 3.60, 3.59 and 3.62 uA,
  and w=1.2u l=3.2u 3.72, 3.76 and 3.69 uA, each within 2% at ss and ff at the other
  temperature as well.
- **A unit size that slowed the settling bench.** With w=1.4u l=3.8u units the dac_settling runs
  of the clean-clone CI of commit c3219d1 took 266 to 362 s against about 73 s before. The tt
  netlist of that run took 486 s by hand, 72 s with the l=2.2u DAC's extraction in its place,
  69 s with w=1.2u l=3.2u units and 67 s with w=1.0u l=2.86u, with the step error within
  0.003 LSB of each other. The cause was not traced. The units are drawn at w=1.2u l=3.2u, and
  the block's dac_steps bench reads 1.80, 1.80 and 1.79 mV a step at tt, slow_cold and
  fast_hot, and the macro's dac bench a span of 55.3, 55.5 and 55.0 mV (`signoff sim` at each
  corner, on the tree of this change).
- **Tie row under the array.** The first array row sat 0.5 um above the tie row's bottom, so its
  poly strap landed on the ptap; DRC reported contact, TGO and pSD errors, and Magic's extraction
  ran for over 13 CPU-minutes without finishing. With the row 1.5 um above the tie row both are
  clean and the extraction takes about a second.
- **NWell and pSD of the level shifters.** Inside thick oxide the NWell must enclose the VCC tap
  by 0.62 um (NW.e1), and separate pSD boxes at a 2.2 um pitch broke pSD.b. The NWell is wider
  and one pSD band covers the PMOS row. The first top cell was built from an earlier GDS that
  still had the narrow NWell, and the top's DRC found the same two NW.e1 errors there.
- **Short tracks and an open source.** Tracks of single-pin nets broke the Metal3 minimum area,
  so every track is at least 0.4 um long, and LVS left the last level-shifter PMOS source open
  because the tap row's metal stopped short of it.
- **DC sweep after the transient.** In the dac_steps bench a DC sweep of the codes run after the
  transient read 2.71 mV a step and 18 LSB of DNL at tt; run before it, 2.02 mV and 0.01 LSB
  (w=0.7u l=2u units). The sweep runs first, and the cause was not traced.
- **Comparator load.** The dac_steps bench loads the IF pins with the comparator's input filter
  alone (the 7.5 um rppd and the 50 by 50 um cmim a side), because with AZ high the comparator's
  auto-zero switch shorts its inputs, which is not the state during a decision.

## Layout of the bias

- **Stall on the extracted bias.** Magic's extraction drops the schematic's `selft=0`, so the
  block's own row runs with self-heating on, and with `method=gear` alone the fast_hot run at
  3.0 V stopped 150 ns after the ramp ('timestep too small' on a Q2 unit). With `reltol=1e-4` it
  runs through (0.35%, against 0.34% with the trapezoidal rule). The macro runs the simplified
  extraction, which puts `selft=0` back on its 18 HBTs.
- **A figure after an aborted run.** The first bias_taps deck built its largest error in a
  vector filled element by element, and an aborted run printed `settle_error_pct = 5`. It now
  uses `compose`, which leaves the figure undefined; the macro's settle bench had the same
  pattern (its comment claimed otherwise) and was changed the same way. The bench also ends in an
  error when the tail current is under 2 mA, which a run with the bar raised to 4 mA showed as
  nine runs with no value.
- **Thick oxide and ties.** Separate thick-oxide boxes sat under 0.86 um apart (TGO.e) and one
  crossed a ptap (TGO.a); one box now covers the NMOS group and one each PMOS row. The PMOS rows
  had ntaps only at their ends, over 20 um from some P+ (LU.a), so an ntap strip runs under each
  row's gate straps, with the NWell grown for NW.e1.
- **Gate contact beside short devices.** A side gate contact 0.45 um left of the fingers of the
  0.5 um devices crowded the strip landings; the comparator's net-aware spacing check caught it
  before DRC, and the contact moved to 0.9 um.
- **Schematic for LVS.** The wide PMOS are drawn as 30 and 4 fingers and the schematic gives
  their ng; the dummy HBT ring, the end units of the mirror row and the end strips are in the
  schematic with all terminals on one supply, and LVS drops them. Extraction merges the two Q1
  units into one Nx=2 device, and the 16 Q2 units stay separate.
- **Wire loads gone.** With the estimated wire loads removed and the dummies added, the
  stability bench's schematic bias reads 71.10, 72.46 and 69.51 degrees at tt, slow_cold and
  fast_hot, against 71.10, 71.63 and 69.51 before (a scratch copy of the macro configuration
  with the new schematic, against the clean-clone CI of commit b785fe2).
- **The macro's settle error moved with the drawn bias.** The macro's settle row read 0.061,
  0.138 and 0.099% at tt, slow_cold and fast_hot in the clean-clone CI of commit b785fe2, and
  0.090, 0.163 and 0.250% once the bias and the DAC were drawn (clean-clone CI of commits 7dd3987
  and 430fe33), inside the 1% limit but moved. On the netlists of the CI of 430fe33, `signoff sim`
  of the settle bench at fast_hot read 0.250% (3.0 V) with the extracted bias and 0.095% with the
  bias's schematic in its place, the rest unchanged. The largest error is the tail current's,
  0.25% under its final value 0.5 us after the ramp, and every bias voltage is 2.2 to 3.1 times
  further from its final value than on the schematic. So the extracted bias settles more slowly
  at its last fraction of a percent. Which of its capacitances does that was not traced. No
  change was made, because the row is met with margin. The block's own bias_taps row, on Magic's
  netlist with self-heating on, reads 0.345% there.
- **Planted start-up fault on a drawn block.** The kick_gate_on_sense case patched only the
  schematic, and once the macro ran the bias's extraction the clean-clone CI of commit 1e0c466
  voided it: the patched schematic no longer matched the drawn bias, so every start-up run gave
  no value. The patch now rewires the injector gate in the layout script and the schematic
  alike and rebuilds the bias and its simplified extraction; a run of the start-up bench at tt on
  a patched copy read 0.05 mA of tail current against the 2 mA bar. The DAC's planted case
  (dac_msb_as_bit3) was moved the same way, with half of the bit 4 units tied off as dummies in
  both.

## Analog top

- **Floorplan from the block sizes.** The bias came out 234 by 213 um, as tall as the limiter
  and the core together, so it stands left of them; the DAC and both IF capacitors sit left of
  the comparator, above the bias. The RF pins moved to the right edge, because the bias fills
  the left edge at the core's RF height. The IF capacitors therefore hang on two Metal3 rows
  that leave the IF pair under the comparator for the left edge, where the IF pins are, instead
  of sitting at the core's IF ports.
- **Ports on opposite edges.** The core takes LOQP, IFP and RFP on its left edge and the N nets
  on its right, mirrored. The LO pair and the IF pair therefore enter the core's middle on
  Metal5 and drop onto the base and collector tracks, which run the core's width, and RFP
  crosses over the core on TopMetal1 to leave beside RFN. The LO pair crosses the core's RF and
  tail tracks and the RFP crossing at right angles, and ends about 10 um under the IF pair's drops.
- **Floating bottom plates.** The first LVS of the top with the core, limiter, comparator and
  capacitors found both capacitors' Metal5 bottom plates as nets of their own; a Metal5 tab off
  each plate now stacks up to a VSS strap.
- **Run time of the top's bench.** Magic's netlist of the whole top keeps every finger and dummy
  as a device, and the analog_top bench took 180 s a run in the clean-clone CI of commit
  1e0c466 over 510 ns. The row needs only the -30 dBm window, so the bench ends at 311 ns
  (`spectrum.py --small`): 90 s at tt, with the same gain (7.161 dB) and LO feedthrough
  (-60.30 dBc) as the longer run (`signoff sim` at tt).
- **The top's bench stopped at its first step.** After the DAC's units went to w=1.2u l=3.2u,
  the clean-clone CI of commit d78d518 stopped every analog_top run 36 fs after the operating
  point ('timestep too small'). On Magic's netlist every HBT heats itself, and a hand run with
  `gmin=1e-15` reported NaN in the temperature limiting. The top now has its own simplified
  extraction, as the macro's blocks do: `scripts/simplify_extraction.py` follows the top's
  instances into the block schematics and puts `selft=0` back on the 20 HBTs of the bias and the
  comparator by their flat names (xbias_base and so on). With KLU that netlist still stopped at
  tt at 0.7 ps (a comparator preamp HBT) and ran at slow_cold and fast_hot in about 65 s; with
  Sparse at the default reltol all three ran, in 116, 286 and 125 s at tt, slow_cold and
  fast_hot, reading 7.162, 7.178 and 6.946 dB and -60.25, -61.23 and -59.78 dBc (`signoff sim`
  at each corner). KLU with `rshunt=1e12` (below) runs all three in 41 to 51 s and reads the
  same figures to the last printed digit, so the bench uses it.
- **Operating point on two new mismatch draws.** With the bias and the DAC drawn, the draws fall
  on other devices, and in the clean-clone CI of commit d78d518 KLU found no operating point on
  calibration fast_hot draw 7 and conversion tt draw 6: dynamic and true gmin stepping and
  source stepping met a singular matrix at the bias's replica HBT. Sparse found it on both, and so
  did KLU with `rshunt=1e12`, which ties every node to ground through 1 Tohm (first-point tail
  current 3.1513 and 2.8719 mA, the same as Sparse's). The five KLU decks that start from the
  operating point now set it. On the tt netlists of the same run it moved the offset after trim
  by 0.0004 mV (calibration) and the gain by 0.0001 dB (conversion). In the clean-clone CI of
  commit bb403f7 the calibration's tt draw 6 then stopped at 826 ns ('timestep too small' on the
  bias's Q1), with KLU and with Sparse alike at 1 Tohm; at 10 Gohm, or at 1 Tohm with
  `reltol=1e-4` (151 s against 93 s), it ends on code -3 like the other two corners. The
  calibration deck uses 10 Gohm, which read the same codes on four other netlists of that run
  (tt and slow_cold nominal, fast_hot draw 7, slow_cold draw 1) and the offsets within
  0.015 mV before trim and 0.0007 mV after.

## Macro on the drawn blocks

- **Every finger a device.** Magic extracts each finger of a multi-finger MOS as a device of its
  own, so the limiter's two tails became 60 sg13_hv_nmos instances and the comparator's
  auto-zero short 20. With the limiter and the comparator extracted, one calibration run took
  228 s against 127 s on the schematics (the clean-clone run of commit 29632e0, 240 CPU-minutes
  in all). `scripts/simplify_extraction.py` merges parallel fingers into one instance with the
  summed width, ng and junctions, and drops dummies whose terminals are all on one net; the
  macro's configuration takes that netlist through `extracted`, while each block's own
  configuration signs off Magic's netlist unchanged. The same calibration deck then takes 166 s
  and reads the offset before trim within 0.0004 mV and the power within 0.001 mW. Removing
  every extracted capacitor as well saved only another 16 s, so the capacitors stay.
- **Extraction drops selft.** The comparator's preamp HBTs run with `selft=0`, because a
  self-heating device driven off stalled ngspice, but the extracted instances carry only their
  size, and the first clean-clone run with the drawn comparator took 466 s a stress run. The
  simplified netlist takes `selft` back from the schematic's HBT on the same nets.
- **Stalls after the blocks were drawn.** The same run stopped two benches with 'timestep too
  small' on bias HBTs that the drawing did not touch: the stress run at fast_hot, 3.6 V, 125 C at
  1.25 us (xq1a), and the settle run at tt, 3.3 V, 35 ns into the supply ramp (xq2a). On the
  simplified netlists the stress run still stopped at 1.267 us, with Sparse and with KLU, and with
  the code change moved by 50 ns; with `reltol=1e-4` it finishes (1.193 V). Both the stress and
  the settle decks now set that reltol, and the settle runs finish at all nine points.
- **More stalls in the second clean-clone run.** With the simplified netlists (commit 1e3e256)
  the conversion run at tt, 3.6 V, 125 C stopped 119 ns into the supply ramp, and the start-up
  run at slow_cold and 125 C 160 ns into it, both on tail HBT xqt7 of the core. With
  `reltol=1e-4` all 20 conversion runs finish; the start-up runs at 125 C then stalled at tt and
  slow_cold after 4 to 6 us, so the start-up deck keeps the default reltol and caps the step at
  5 ns instead of 10 ns, with which its six runs finish (2 ns also finished them).
- **Stress runs slowed by the bias's couplings.** With the bias and the DAC drawn, the stress
  bench of the clean-clone CI of commit 1e0c466 took 3528 s for its six runs against 2244 s in
  that of commit b785fe2, and its -40 C runs 710 to 918 s against 335 to 393 s at 125 C; the
  whole CI took 206.9 CPU-minutes, over the 190 bar. Hand runs of the tt, 3.6 V, -40 C stress
  netlist to 1.0 us took 374 s as extracted, 366 s with the DAC's old schematic in place of its
  extraction and 233 s with the bias's old schematic, with the same 76,900 iterations; Sparse's
  factor time was 259 s against 130 s. The extracted bias couples its 50 nets to each other
  through 258 small capacitors, 197 of them under 1 fF.
  - Moving every bias coupling under 1 fF to ground in the simplified netlist cut a run of the
    same netlist to 0.8 us from 139 s to 89 s, and the stress bench of the clean-clone CI of
    commit c3219d1 to 2562 s. But in that run the calibration at slow_cold (nominal and draw 1)
    stopped at 555 ns ('timestep too small' on the bias's Q1) and the code bench at fast_hot at
    644 ns (on a quad HBT), and the CI took 215.1 CPU-minutes. The same two netlists with the
    couplings kept ran through (offset after trim -0.049 mV, code 0), so the grounding was
    taken out again.
  - KLU at the stress deck's `reltol=1e-4` runs the six stress netlists of that CI, with the
    couplings kept, in 160 to 193 s each, and reads the peaks within 0.9 mV of the Sparse runs
    of commit 1e0c466 (slow_cold, -40 C: 1.35549 V against 1.3546 V). With sixteen steps an LO
    period KLU had stalled at -40 C, before the blocks were drawn; at 32 steps it did not on any
    of the six, so the stress deck now selects it.

## Benches from the operating point
- **The macro's operating point converges.** On the drawn blocks, ngspice finds the macro's
  full-supply operating point by dynamic gmin stepping, which the first cut's schematic did not
  (Whole macro, above). Every macro bench but settle, startup and stress now starts from it with
  both supplies as DC sources, and so do the block benches of the core, the limiter and the
  comparator; the model bench's three block runs still ramp, which the pending list carries.
  The operating point is not the reset state, because d_cosim's outputs start at zero, so the
  calibration bench holds RST_N low from the start and releases it on the second clock edge
  (100 ns), and the LO starts at 250 ns, 100 ns before auto-zero ends. Each macro
  bench reads the tail and VCC currents at its first timepoint and VCC again at least 50 ns
  later, before its first event; own rows hold them at every corner, supply, temperature and
  draw that the bench runs.
- **Calibration deck, old against new.** Both decks ran on the same netlists (`signoff sim
  signoff/duccalmix.toml calibration --corner tt,slow_cold --samples 8 -j 2`, working tree on
  commit ff2aff3, the old deck from a copy). The codes are the same in all 18 runs, the offsets
  after trim agree within 0.040 mV (slow_cold draw 1: 0.302 against 0.341 mV) and the offsets
  before trim within 0.05 mV at tt. At slow_cold the offset before trim moved by 0.24 mV at draw
  5 (1.834 against 1.592 mV) and by 0.17 mV at draw 7 (3.078 against 3.249 mV). The user time
  fell from 2442 s to 1788 s for the 18 runs (136 s to 99 s a run).
- **Calibration reference.** Draw 7 at slow_cold was rerun from the new deck's netlist under
  10 ps and 5 ps caps at `reltol=1e-4` with the Sparse solver (KLU at that reltol finds no
  operating point there, as the stress netlist showed before). The two refinements agree within
  0.043 mV: code 1, offset before trim 1.606 and 1.563 mV, after trim -0.763 and -0.806 mV. Against
  the 5 ps run both 50 ps decks end one code high (2), with the offset after trim off by +0.303
  mV (old) and +0.296 mV (new) and the offset before trim off by +1.52 mV (old) and +1.69 mV
  (new). The new deck is kept: its code and trimmed offset are no further off than the old
  deck's, and the printed offset before trim carries about 1.5 mV of step error in either deck,
  which the README states. The same reference on slow_cold draw 5, where the offset before trim
  moved by 0.24 mV, found no operating point with Sparse at `reltol=1e-4` either, so that draw
  has no reference.
- **Comparator bench.** The threshold search now starts from the operating point and ends
  auto-zero at 250 ns (old and new deck by `signoff sim` on commit ff2aff3 with the change).
  Over the 8 draws at tt the thresholds agree within 0.004 mV, and the nominal slow_cold one moved from
  -0.084 to -0.127 mV in the macro's configuration; the block's own configuration reads the three
  corners within 0.00001 mV. The 8 draws took 196 s against 285 s of user time.
- **Core and limiter benches.** On their own configurations (the same way, at the three corners)
  the core's gain agrees within 0.0001 dB at the three corners, its compression within 0.0016 dB
  and its LO feedthrough within 0.07 dB, and the limiter's swing within 0.2 mV and its edge within
  0.15 ps. Neither run got cheaper (their settle phase already ran under a 1 ns cap); they were
  moved so that no bench claims a ramp that it no longer needs.
- **Conversion, codes and DAC benches.** Figures from `signoff sim` on commit ff2aff3 with the
  change, old decks from copies. Each starts from the operating point, reads the supply current
  again at 55 ns, starts its first event at 60 ns and keeps every later event at its old distance,
  so each waveform is the ramped deck's shifted by 640 ns. With KLU at the default reltol, gmin
  stepping found the point on all 20 conversion netlists and at the three corners of the others
  (tail 2.70 to 3.22 mA, VCC 6.59 to 7.95 mA, drift within 1e-5 %). With `reltol=1e-4` it failed
  at slow_cold and at tt, 3.0 V, 125 C, and Sparse with that reltol and a `.nodeset` of every node
  from the default-reltol point failed at slow_cold as well. Old against new deck on the same
  netlists at tt and slow_cold: gain at codes +31 and -31 within 0.004 dB (97.6 s against 115.2 s
  at tt), DAC span within 0.002 mV (72.5 s against 79.8 s), DAC step error within 0.0007 LSB (69.7 s
  against 74.5 s).
- **Conversion deck step.** At the default reltol, the 1 ns cap with the step pacer moved the
  LO feedthrough at tt from -58.98 to -57.26 dBc; with `reltol=1e-4` the same deck read the
  ramped deck's figures to the last digit, so the start itself moved nothing. The reference is
  the same netlists at `reltol=1e-4` without a pacer (tt from the operating point, slow_cold at
  3.0 V, -40 C on the ramped deck, because the operating point fails there at that reltol). At
  25 and 12.5 ps it gives 7.1471 and 7.1528 dB with -59.63 and -58.79 dBc at tt, and 7.1617 and
  7.1686 dB with -60.28 and -59.59 dBc at slow_cold. Against the 12.5 ps runs the ramped deck is
  0.022 dB low at both corners and off by -0.19 and -0.27 dB in feedthrough; a 25 ps cap at the
  default reltol is off by +0.003 and +0.004 dB and by -0.18 and -0.33 dB, inside the
  reference's own 0.7 to 0.84 dB step. The deck keeps that cap: 71.9 s against 95.1 s at tt
  and 79.0 s against 107.0 s at slow_cold. The gain reads about 0.024 dB higher than before
  for that reason, and the model bench's gain error at tt is 0.032 dB.
- **Calibration on a 100 ps cap (tried, not kept).** On commit 9ccf393's netlists (`signoff sim
  --corner tt,slow_cold --samples 8`, deck copied), from the operating point a 100 ps cap took 52
  to 56 s a run at tt against about 95 s, but all nine slow_cold runs stopped 22 ns after the LO
  start ('timestep too small' on the bias replica HBT), and at tt draws 4 and 5 ended at codes 2
  and 2 where the 50 ps deck ends at 3 and 1.
- **Stress on a 50 ns dwell (tried, not kept).** One 50 ns dwell at each LO level and code sign
  would end the run at 1.0 us. Old and new deck ran on the same netlists at 3.6 V (commit
  ff2aff3 with the change, decks copied), with references of the old stimulus at 64 and 128
  pacer steps an LO period (Sparse, `reltol=1e-4`). At tt, -40 C the references agree within
  0.24 mV (1.35213 and 1.35237 V); the old deck reads 1.35086 V (-1.5 mV) and the new one
  1.34913 V (-3.2 mV). At slow_cold, -40 C the peak still rises with each halving of the step
  (1.36034, 1.36114, 1.36269 V, and a 256-step run did not finish within signoff's 30 minutes),
  and against the 128-step run the old deck is 2.4 mV low and the new one 5.2 mV low. The peak
  is on quad Q4 at an IF maximum, and a 50 ns dwell is half the 100 ns IF period, so each LO
  level sees only half of the IF swing at each code sign; with 64 steps the new deck still
  reads 2.7 mV under the tt reference, which puts the loss in the stimulus. The deck keeps its
  100 ns dwell, and the README gives the peak's step error.
- **LO feedthrough from the calibration draws (not taken).** Applying the tone after DONE in
  every calibration run would add about 150 ns of LO time to each of the 27 runs, about 20 s
  each, which is as much as the 8 conversion draws that it would replace cost.
- **Noise with the quad switching.** The noise bench holds the quad at 32 instants of one LO
  period. A transient of the limiter driving its own core gives the quad base voltages, and at
  each instant `.noise` and `.ac` of the analog top without the limiter give the output density
  and the signed gain from the source EMF. The source resistors are held at 290 K through
  `dtemp`: in ngspice 45 an instance `temp=16.85` gave 317 K at every circuit temperature. A
  `save` list left from the transient stops `.noise` from writing its vectors, so the deck
  deletes it first. Sampling the phase factor at the instants read Gc 0.08 dB low on a
  178-instant reference at tt, because it turns by 0.3 rad between instants on the flats, so
  `benches/noise_estimate.py` integrates it over each instant's share with the gain linear
  between instants. With 42 instants at 8 ps steps (commit ff2aff3 with the change) the
  estimate read 8.31, 7.69 and 9.19 dB DSB at tt, slow_cold and fast_hot, the held-switch figure
  of the same runs 8.08, 7.47 and 8.92 dB, and Gc 6.86, 6.91 and 6.61 dB from the EMF, of which
  0.25 dB is the source divider at 10 MHz; 32 instants at 10 ps steps read within 0.003 dB of
  that at tt and fast_hot in about 16% less time. `noopiter` saved 40% at tt but failed every
  fallback at one fast_hot instant, so each instant's operating point is found by gmin
  stepping.
- **A dead reference voids an operating-point run.** With the bias block's supply pin on VSS
  the operating point failed at slow_cold (KLU) and at tt and slow_cold (Sparse); with the
  core's tail line on VSS it failed at all three corners. An initial condition that holds the
  bias core's nodes at their zero-current values gives values at tt and slow_cold but fails the
  operating point at fast_hot, and the same start with `uic` stalled at fast_hot 40 ps in, so a
  zero tail either voids the run or fails the first-point rows. Holding only the PTAT and CTAT
  mirror gate lines 0.4 V under VCC gives a tail of 0.0001, 0.0000003 and 0.022 mA at the first
  timepoint (tt, slow_cold, fast_hot) and runs to the end at every corner, where the reference
  has started again and the gain reads 7.15, 7.08 and 6.89 dB, inside its rows. That is the
  planted case `reference_held_at_zero`, which the first-point rows catch and the gain rows do
  not.

## Benches and tools

- **CI did not print the pending list.** `signoff run` does not print `signoff/pending`, and
  `.ci/run` ended at `make check`, so no CI log showed the open items. `.ci/run` now prints the
  list after the sign-off whatever its outcome, fails if the file is missing, and exits with the
  sign-off's status.
- **A lost HBT setting went unnoticed.** The extraction's simplification put the schematic's
  `selft` back on each extracted HBT found on the same nets, and kept the kit's default without a
  word where none was found (a net renamed in the layout, say). It now fails on any setting that
  no extracted HBT takes; the three netlists it writes are unchanged.
- **`meas` on `v(a,b)` inside `.control`** fails with "no such vector". The benches form the
  difference with `let` first.
- **`>` inside `let` is read as an output redirect.** The benches use `gt`.
- **`&` in a B-source expression** is a syntax error; ngspice wants `&&`.
- **A `[[spec]]` row with `samples`** makes a plain `signoff sim --corner tt` run every sample;
  `--samples 0` leaves them out.
- **A search loop over repeated transients lost its vectors.** Vectors made with `let` after a
  `tran` belong to that run's plot and vanish after the next one, so the comparator's offset
  search mixed old values. Each result is now kept in a string variable and the plots are
  destroyed after every run.
- **`{vdd}` is not expanded inside `.control`.** The benches read the supply from the simulation.
- **The kit's deck and the two measured rules.** The project's own rule script found that the
  kit's KLayout deck, run alone (`run_drc.py --table=metal1 --table=metaln`), flagged M1.e only
  for a wide line beside a narrow one: two 0.5 um Metal1 lines 0.2 um apart, and two 0.4 um Metal2
  lines 0.23 um apart, passed it, because the wide line's own edges shield the gap. The kit's LU.b
  also flags an N+ area only when no part of it lies within 20 um of a tie, where our rule wants
  every part within 20 um. The script reports both, and on the core it gives 2.10 um for LU.b and
  0.225 um as the closest space beside a wide Metal1 line.

- **Two layout builds at once raced in the kit's PCell loader.** The clean-clone CI of 26f1601
  failed the planted fault kick_gate_on_sense: its copy's `make -B build/layout/bias.gds` stopped
  in the kit's PCell library, which writes each preprocessed module to one fixed name in the
  temporary directory, loads it and deletes it. The fault dac_msb_as_bit3 redraws the DAC in its
  own copy at the same moment, so one process deleted the file that the other was loading (the CI
  of 3d7e4e7 showed the same with /tmp/bondpad_code_pre.py missing in the DAC's copy). 26f1601
  had taken back the Board.checked() cleanup of the layout scripts as the cause; it was not, and
  the cleanup is back. `layout/drawing.py` now loads the kit from a temporary directory of its own
  for each process and removes it after the load. The six GDS files rebuilt with `make -B -j8`
  compare equal to the ones before, shape for shape (KLayout's layout diff), and the two fault
  builds ran side by side and both finished in a `signoff run --only faults` that was stopped
  after its builds.
- **A planted patch that applied only with fuzz.** The patch of reference_held_at_zero still had
  a comment line of the conversion bench as it read before the rshunt commit, so it applied only
  with fuzz 2. It now carries the bench's lines as they are and applies cleanly.

## Real-number model

- **The IF pole from the step's mean delay read 0.3 dB short.** The first fit took the IF node
  as one pole with the mean delay of its step response (4.7 ns, 34 MHz) and left the
  comparator's input low-pass as a second pole behind it. The model then gained 7.38 dB against
  7.14 dB on the transistors at tt (`signoff sim signoff/duccalmix.toml model --corner tt`).
  The low-pass hangs on the IF node through 1 kohm, and at 10 MHz its branch takes a resistive
  share of the load current that no single pole shows. The model now solves the IF node and the
  low-pass together, fitted from the mean delays of both nodes and the variance of the second,
  and the same run gives 7.19 dB against 7.14 dB.
- **The sign of the core's gain.** With the quad held at +LO a positive RF difference pulls IFP
  down, so the fitted DC gain is negative. The model takes its magnitude, since its LO phase is
  arbitrary, and refers the RF pair's offset to the input with the sign of the fit.
- **The variance fit is sensitive to delay.** A 50 ps shift of the step (half a sample in the
  tests' own network) moved the fitted IF capacitance by 4%; the 1 ns PWL edge's own mean and
  variance are taken out. The capacitance enters the 10 MHz gain through 0.1% of the load
  admittance, so that error does not reach the gain comparison.
- **The DAC's LSB sink runs high.** The 0.7 um sink of bit 0 gives 4.16 uA against 3.5 uA at
  tt, and at slow_cold one mismatch draw gave bit 1 only 1.48 times bit 0; the fit's ratio check
  first rejected that draw. The check now only catches swapped or missing bits (ratio 1.2 to 2.8).
  The search still ends within one LSB, because bit 0 is the larger one.
- **The RF level sweep stalled at fast_hot.** The datasheet's compression sweep stopped at
  1.854 us, at 0 dBm, with 'timestep too small' on a comparator preamp HBT after a 'temperature
  limiting function received NaN' early in the run, under a 1 ns step cap. With a 0.5 ns cap the
  same run finished.
- **The IF offset with the quad held missed the quad's share.** The first mismatch draws took the
  IF offset as the mean of the two held LO states, which leaves out the offset that quad mismatch
  makes by moving the switching instants. Over 8 draws that gave 1.51 mV sigma at fast_hot against
  2.85 mV with the limiter driving the core (`make mismatch`), so the model's IF offset now comes
  from the IF mean over 20 LO periods of the lo_drive run, and the held figure is only printed.
- **The switching curve under mismatch.** With mismatch the held IF levels no longer centre on
  zero, and the curve's monotonic check rejected every tt draw of the first `make mismatch`. The
  draws need no eta, so they skip the curve.
- **Block cells of the draw bench.** The lo_drive run failed in every draw because the
  model_draw bench did not list lo_limiter among its cells; it does now.
- **A comparator draw stopped at slow_cold.** Sample 6 of the comparator bench stopped at 701 ns
  with 'timestep too small' on a preamp HBT, with the earlier PMOS latch reset. `make mismatch`
  keeps such a sample as a failed draw in the sigma record and fails below 4 finished samples;
  after the latch reset was changed, all 8 samples finished.
- **A `.func` of `v()` in a B-source.** The first RF level sweep chose its level with nested
  conditionals in a `.func` called on `v(step)`, which ngspice rejected ('unknown parameter'); a
  PWL source of the level in dBm drives the B-source instead.
- **Icarus limits.** `sum`, `before` and `after` are reserved in Icarus 13's SystemVerilog, a
  parameter array of strings is not supported, and `string.getc` is missing; the model and the
  testbenches avoid them.

- **The fitted DAC weights do not give the nearest code.** The binary sinks' carry steps are
  smaller than bit 0 (bit 0 runs 17 to 36% above the mean step at the three corners), so the
  search's decision levels sit up to 0.2 LSB off the midpoints. The logic bench therefore checks
  the nearest code with ideal binary weights and a half sink of exactly half an LSB, and the fitted
  DNL is left to the yield record. In one transistor draw (tt sample 6 on commit 32eae57 with the
  half sink) the search ended at code -2 and +1.11 mV where code -1 would have left -0.28 mV,
  because the 1-to-2 step is 1.49 mV against bit 0's 2.0 mV. The unit-array DAC removes the
  cause.
- **Mismatch record stopped on a row it does not hold.** `make mismatch` on the drawn bias and
  DAC stopped before writing its record: the comparator's 8 draws at fast_hot gave a sigma of
  0.59 mV, over the 0.5 mV that the macro's row holds at tt only, so `signoff sim` exited
  non-zero on the loop's last command. The draws are new ones, because the extracted bias and
  DAC change the order in which ngspice hands out mismatch; the same bench at tt gave 0.33 mV
  against 0.19 mV over the earlier draws. The target now goes on to `records.py`, which still
  fails when fewer than 4 samples of a bench finished, and the record keeps the 0.59 mV.

## Logic and flow

- **The search truncated.** The register kept a trial bit while the residue still had the sign's
  polarity, so the final residue lay between 0 and +1 LSB on the offset's own side (2.28 mV worst
  over CI's 24 transistor draws, 2.60 mV over the model's 600). The register now holds HALF high
  from the first magnitude trial until DONE, and the DAC steers a half-LSB sink (two bit-0
  devices in series) to the side opposite the sign's sink, so the comparator sees the residue
  plus half an LSB and the search rounds. At tt over 8 transistor draws the offset after trim is
  -0.54 to +0.39 mV (`signoff sim signoff/duccalmix.toml calibration --corner tt --samples 8` on
  commit 07c6428 with the half sink), and the model's 600 draws end within 1.87 mV.
- **HALF was untimed.** The first SDC gave the new output no output delay and the flow still
  passed; re-timing the routed register listed `half` and `strobe` without one. `half` is now
  timed against the strobe like the code bits, and the flow script fails on any output other than
  the strobe that has no output delay.
- **Slips that the logic bench does not see.** DONE one cycle early leaves bit 0 set but
  untested, and a synchroniser stage skipped makes DONE rise a cycle sooner; both stay within
  one LSB and 9 cycles. A reset dropped from `trial` changes no output, since the sign step
  reloads it before use.
- **The strobe gate had no timing check.** OpenSTA inferred no clock-gating check on the
  sg13g2_and2_1 that forms the strobe, even with gated-clock checks enabled, so the flow's SDC
  sets explicit data checks on the gate's clock and enable pins, with a multicycle of 1 for setup
  and -1 for hold so that they are taken on the right edges (first -50.2 ns setup against the
  wrong edge). That check now sets both worst slacks.
- **`rst_n` had no input delay** and `check_setup` flagged it; it now has one, with a 10 ns
  maximum delay and no hold check.
