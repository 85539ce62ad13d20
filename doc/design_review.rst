Design review
=============

The plan was reviewed before design by reading and hand calculation, and a second reading of the
plan and the specification added cases R1 and R2. The first cut was then rerun and read as a
whole, which gave R3 to R8 and R16, and the changed plan was read again by hand for R9 to R15.
The signed-off macro and the plan for its next two phases (every block drawn, then the
quadrature variant) were read again for R17 to R30; R22, R23 and R25 belong to the quadrature
variant and are entered as planned. The macro with the limiter and the comparator drawn was rerun
outside CI from its calibration netlists for R31 to R34, and the changed plan read again for R35 to
R39; R38 and R39 belong to the third phase and are entered as planned. Each row gives the failing case, its severity, the fix that the design carries, and the run or
row that covers it. A figure names the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A single-instance HBT preamp has 3.7 mV sigma of offset at 27 C (4.9 mV at 125 C), so the
       search leaves about that at the IF pins and the offset rows fail; a divider level shift to
       the latch adds 1 mV sigma.
     - Serious
     - Output offset storage: during reset and the synchroniser cycles the preamp inputs are
       shorted and its output offset is stored on cmim coupling capacitors, which also shift the
       level to the latch.
     - Row ``comparator_offset_mv`` (comparator bench, 8 draws at tt) and the locked offset rows.
   * - DR2
     - The RF pair's mismatch, chopped to 440 MHz, leaves a ripple of about 6 mV peak sigma on the
       IF pins; 440 MHz is 44 times the clock, so every strobe samples the same phase.
     - Serious
     - Two poles in the comparator path (near 25 MHz before the preamp, near 40 MHz at its load);
       four repeated instances a side in the RF pair.
     - One calibration run at tt on mismatch sample 1 with the LO delayed by a quarter period
       (0.568 ns) against the first run must give the same code and an offset within 0.3 mV.
       Result: code -2 in both, offset after calibration -0.397 and -0.387 mV, a difference of
       0.011 mV (``signoff sim signoff/duccalmix.toml calibration --corner tt --samples 2
       --at lo_delay=0,0.5682e-9``, 2026-12-25).
   * - DR3
     - In a self-biased delta-Vbe core the HBT whose collector faces the PMOS mirror sees about
       2.6 V at 3.6 V.
     - Serious
     - sg13_hv NMOS cascodes over every such HBT, gates from divider taps.
     - Row ``hbt_vce_max_v``; the stress bench takes every HBT of the macro, bias included. The
       bias HBTs stay under 1 V. The quad's 1.60 V of the first cut came from the power-up drift
       (R3); once the figure is taken after the settle time the row is met, with the quad highest
       at 1.35 V (slow_cold, 3.6 V, -40 C; CI run of commit 7a80150).
   * - DR4
     - Without the model's ohmic emitter resistance the gain is 5.9 dB at tt and 4.2 dB at
       slow_cold with Nx = 1.
     - Serious
     - RE plus the ohmic part is 107 ohm a side (four 414 ohm rppd per side, Nx = 2).
     - Rows ``gain_db`` and ``gain_typical_db``.
   * - DR5
     - A .noise run with the quad held switched reads 1 to 3 dB low.
     - Minor
     - Scale by pi^2/8 for folding and add the quad's transition noise.
     - Row ``noise_figure_db`` (stretch). The transition noise is not added yet and is listed as
       pending.
   * - DR6
     - The quad window is kq 0.693 to 0.723, and a single-instance tail moves the load drop by
       40 mV sigma.
     - Minor
     - kq is 0.705 from one rppd string; the tail is eight repeated instances.
     - Row ``hbt_vce_max_v`` and the crossing runs before the corners close.
   * - DR7
     - At -6 dBm limiter stage 1's off device sees about 1.47 V.
     - Minor
     - LO range -3 to +3 dBm, VBLO at 0.85 VCC; the stress bench takes -3, 0 and +3 dBm.
     - Row ``hbt_vce_max_v``.
   * - DR8
     - A 2 mA start-up bar passes a half-started reference.
     - Minor
     - The bar is 4.0 mA, and the startup bench prints kq, krf and klo as well.
     - Row ``startup_icc_ma``.
   * - DR9
     - Injected current sees 485 ohm, so 0.1 mA gives only 48.5 mV.
     - Minor
     - LSB near 3.5 uA, full scale near 108 uA.
     - Row ``dac_span_mv``.
   * - DR10
     - The flow bench must print both slack names.
     - Minor
     - The bench table gives every name.
     - Rows ``flow_slack_slow_ns`` and ``flow_slack_fast_ns`` (flow not built yet, pending).
   * - DR11
     - With one instance a side the kit's mismatch gives about -16 dBc of LO feedthrough at one
       sigma.
     - Minor
     - Four instances a side.
     - Row ``lo_feedthrough_mismatch_dbc`` (8 draws at tt, stretch).
   * - DR12
     - 485 ohm with 2.5 pF is 1.2 ns, not 2 ns.
     - Minor
     - The plan's text.
     - None needed.
   * - R1
     - Gain and compression signed off in reset would see the auto-zero short load the IF pins
       (about -1.2 dB), and compression would never meet a trim code that takes up to 53 mV of
       headroom. What AZ and the strobe do after DONE was not defined.
     - Serious
     - After DONE, AZ stays low, the strobe is stopped and the code is held. The conversion bench
       calibrates from reset and applies the tone only after DONE; a second bench runs the trimmed
       state at codes 0, +31 and -31.
     - Rows ``gain_db``, ``compression_db`` and the own rows ``gain_code_zero_db``,
       ``gain_code_pos_db``, ``gain_code_neg_db``, ``compression_code_pos_db`` and
       ``compression_code_neg_db``.
   * - R2
     - The LO feedthrough row runs the nominal netlist, where a matched double-balanced core
       cancels the LO, so it can report a pass that typical parts miss by about 20 dB.
     - Minor
     - LO feedthrough is also measured over the fixed-seed mismatch draws, and the worst draw is
       the stretch result.
     - Own row ``lo_feedthrough_mismatch_dbc``. The case held: over 8 draws at tt the feedthrough
       is -28.4 to -9.9 dBc (CI run of commit 2b376d0), a miss of the stretch goal that stays
       listed as pending.
   * - R3
     - Every macro bench measured during the power-up settle: 100 pF of RF coupling charged
       through the 2 kohm input resistors held VBQ at 2.19 V and VBRF at 1.35 V 0.9 us after the
       supplies (2.54 and 1.91 V settled, slow_cold at 3.6 V and -40 C), and the quad's 1.63 V
       Vce peak came as the LO started on that low VBQ.
     - Serious
     - The macro takes at most 5 pF a pin, and its settle time is 0.5 us after both supplies are
       up. Every bench starts the LO at 0.7 us (200 ns ramp plus the settle time), releases reset
       at 0.8 us and measures after that. The reference needed five-unit core and CTAT legs to
       meet it; VBRF did not need a string of its own.
     - Own row ``settle_error_pct`` (settle bench, every corner, 3.0 to 3.6 V): 0.022, 0.115 and
       0.014% at tt, slow_cold and fast_hot against 1% (``signoff sim signoff/duccalmix.toml
       settle --corner C``), and 0.09% at ff, 3.0 V, 125 C in the crossing runs. Row ``hbt_vce_max_v``: the quad's worst Vce is now 1.35 V (slow_cold, 3.6 V,
       -40 C); the ramp's own peak, 2.29 V before the reference is up, is printed beside it.
   * - R4
     - CI took 33 minutes and 229 CPU-minutes, so a 2-core machine would pass the 120-minute
       limit.
     - Serious
     - Conversion is measured on the analog top held at the trimmed code; runs start the LO
       after the settle time and stop after their last window; a pulse source paces the step on
       the LO only; the calibration deck keeps a 50 ps cap; ``xtrtol=7``.
     - The whole CI run's wall and CPU time in the README.
   * - R5
     - LO feedthrough under mismatch was -28.4 to -9.9 dBc over 8 draws at tt, because the
       130 MHz IF pole took only about 10 dB off 440 MHz.
     - Stretch
     - 5 pF cmim from each IF node to VSS puts the IF pole near 50 MHz. The feedthrough ratio is
       about twice the RF pair's offset over the RF amplitude, so the row stays limited by
       mismatch.
     - Own row ``lo_feedthrough_mismatch_dbc`` (8 draws at tt, stretch, printed with its worst
       draw), and the gain, compression and span rows at every corner.
   * - R6
     - The bias loops' stability was not shown.
     - Serious
     - A generated ``stability`` bench opens each loop at a high-impedance gate (XMB for the
       replica follower, XMF for the Vbe follower) in .ac, with the driver side loaded by a copy
       of the opened device.
     - Row ``bias_phase_margin_deg``: 71.1, 71.6 and 69.5 degrees at tt, slow_cold and fast_hot
       (``signoff sim signoff/duccalmix.toml stability --corner C``).
   * - R7
     - The start-up circuit was never exercised in a bench.
     - Serious
     - The startup bench also starts the core from the zero-current state (supplies stepped up
       in 10 ns) and with 1 Mohm from the core's base node to ground at 125 C.
     - Rows ``startup_tail_ma`` (2.95, 2.70, 3.22 mA), ``startup_zero_state_tail_ma`` (2.95, 2.70,
       3.22 mA) and own row ``startup_leakage_tail_ma`` (2.90, 2.65, 3.21 mA) at tt, slow_cold
       and fast_hot (``signoff sim signoff/duccalmix.toml startup --corner C``). A scratch copy without the kick transistor stayed at zero current at 27 C;
       the planted fault ``kick_gate_on_sense`` must fail ``startup_tail_ma``.
   * - R8
     - Probes by schematic names inside the core change on extraction.
     - Minor
     - The stress generator names nets inside the drawn core as the flat extraction does
       (``x1.xcore.xrf_ep1``); the settle and start-up benches probe the tail devices as
       ``xrf_xqt1`` to ``xrf_xqt8``.
     - A run of the settle bench with the old names on the extracted core stopped with an
       ngspice error and no figure, so a lost probe voids the run.
   * - R9
     - A two-section IF low-pass costs 1.6 to 3.3 dB.
     - Serious
     - One pole near 50 MHz from 5 pF at the load nodes.
     - Rows ``gain_db`` (7.14 dB at tt on the extracted core), ``compression_db`` and
       ``dac_span_mv``.
   * - R10
     - DAC steps must settle at the latch input before the next strobe.
     - Serious (to be shown)
     - None needed. A ``dac_settling`` bench steps the code from +16 and from -8 back to 0 on a
       falling clock edge and reads the latch input 1 ns before the next strobe.
     - Own row ``dac_step_error_lsb``, at most 0.25 LSB at every corner: 0.009 LSB at tt and
       0.046 LSB at slow_cold (``signoff sim signoff/duccalmix.toml dac_settling --corner C``).
   * - R11
     - A separate VBRF string of about 30 uA is too soft, and the supply-current bar stops
       separating a half-started macro.
     - Serious
     - 5 pF a pin on the one string; rows on the tail current itself.
     - Own row ``settle_error_pct`` (VBRF within 0.05%) and rows ``startup_tail_ma`` and
       ``startup_zero_state_tail_ma``.
   * - R12
     - Lifting the step cap alone cannot meet the run-time budget.
     - Serious
     - Timepoints were counted: 17,500 of 28,762 points of a 1.15 us conversion run fell before
       the LO started under a 40 ps cap. The LO pacer takes 56 s against 114 s for that run and
       reads the gain within 0.012 dB. A full-supply operating point still fails, so no nodeset
       is used.
     - The whole CI run's wall and CPU time in the README.
   * - R13
     - The Vbe follower loop had only device parasitics at its gate.
     - Serious (hand estimate)
     - 0.2 pF cmim at the follower gate. Measured before it at tt: 53 degrees at 214 MHz, not the
       estimated 20 degrees; with it 71 degrees at 62 MHz.
     - Row ``bias_phase_margin_deg``.
   * - R14
     - Stress during power-up: the quad near 1.66 V and the replica near 1.9 V before the
       reference is up.
     - Minor
     - The stress figure is taken from the settle time on, and the ramp's own peak is printed
       beside it as ``vce_ramp_max_v``.
     - Row ``hbt_vce_max_v``.
   * - R15
     - Crossing the LO on all four quad devices only swaps the IF polarity.
     - Minor
     - The planted layout fault wires the right-hand half of Q4 to LOQN.
     - Fault ``quad_half_lo_phase`` in the core's configuration, caught by LVS (21 against 20
       npn13g2).
   * - R16
     - The printed offset before trim straddled the end of auto-zero.
     - Minor
     - The figure is the mean from 1.09 to 1.14 us, after AZ falls at 1.05 us and before the
       first trial code at 1.15 us.
     - Row ``offset_before_mv`` (stretch, printed).
   * - R17
     - CI had no room for four more extractions: 1543 s and 174 CPU-minutes on a clean clone,
       about 90 minutes on a 2-core machine.
     - Serious
     - KLU in every transient deck but the stress and noise decks; the calibration LO starts
       100 ns before auto-zero ends and the run ends at 1.75 us; the comparator's threshold is
       found in one run; one 100 ns stress dwell at each LO level and code sign; the DAC span run
       holds each code 200 ns; the DAC settling run has a 1 ns cap until its first strobe. Each
       old and new deck ran on the same circuits, with the figures in the design notes, which
       also give the levers tried and not kept.
     - The clean-clone CI run's wall and CPU time and its per-bench table in the README: 1567 s
       (26.1 minutes) of wall time and 175 CPU-minutes of user time, about 174 of them in
       transistor runs, on a clean clone of commit 0672fd8; the 120 CPU-minute budget is not met
       and stays in the pending list
   * - R18
     - The search truncates, so the residue ends between zero and one LSB on the offset's own
       side: 2.28 mV worst over CI's 8 draws, each at the three corners, and 2.60 mV over the
       model's 600.
     - Margin
     - The register holds HALF high from the first magnitude trial until DONE, and the DAC steers a
       half-LSB sink (two bit-0 devices in series) to the side opposite the sign's sink, so the
       search rounds.
     - The logic bench checks the nearest code wherever the offset is more than a tenth of an LSB
       from a decision level (78 cases, 0 failures); the model's yield record keeps 600 of 600
       draws within 4 mV, worst 1.87 mV at fast_hot and 15 over the 1.5 mV aim (``make yield``
       on commit aaf0b0e); the offset rows over CI's draws: -0.96 to +0.93 mV after trim over
       the 8 draws at each of the three corners, none above 1.5 mV (clean-clone CI of commit
       0672fd8), with up to 0.46 mV of step error in the calibration deck (design notes)
   * - R19
     - The comparator bench biased VBN from an ideal 50 uA source.
     - Minor
     - VBN comes from the bias block after a supply ramp, in the macro's comparator row and in the
       block's own configuration.
     - Own row ``comparator_offset_mv`` (8 draws at tt): sigma 0.310 mV against 0.5 mV
       (clean-clone CI of commit 0672fd8)
   * - R20
     - The datasheet's calibration waveform showed the nominal netlist, whose search drops every
       trial bit.
     - Minor
     - The curve shows the nominal run beside the draw at tt with the largest offset before trim.
     - The datasheet's calibration plot, from the CI run named on it.
   * - R21
     - The review table's DR3 row still said that the quad misses ``hbt_vce_max_v``.
     - Minor
     - The row now gives the met figure and the run that made it.
     - This table.
   * - R22
     - In the quadrature variant an HBT tail under the divider's clock pair sees about 1.8 V.
     - Serious (planned)
     - sg13_hv NMOS tails on VBN in the divider.
     - ``hbt_vce_max_v`` with every divider HBT in the stress bench, once the variant is built.
   * - R23
     - The quadrature variant cannot meet 30 mW with two 3 mA cores.
     - Serious (planned)
     - The variant's cores run at 1.5 mA with RL and RE doubled.
     - The variant's power row, once the variant is built.
   * - R24
     - The 100 CPU-minute budget was not reachable with the levers first named.
     - Serious
     - At most 120 CPU-minutes with every block drawn, aiming at 100, with the levers of R17.
     - The CI time in the README: 1567 s (26.1 minutes) of wall time and 175 CPU-minutes of user
       time, about 174 of them in transistor runs, on a clean clone of commit 0672fd8; the 120
       CPU-minute budget is not met and stays in the pending list, with the analysis in the design
       notes
   * - R25
     - The quadrature error is 1.8 degrees per percent of duty-cycle error, not 3.6.
     - Minor (planned)
     - The plan's figure; the limiter's duty cycle is printed by its own bench (50.00% at the
       three corners, ``signoff run signoff/lo_limiter.toml``).
     - The variant's phase-error row, once the variant is built.
   * - R26
     - Two locked block rows could not see the drawing: VBQ over VCC is a passive tap, and a
       capacitance-only DNL reads the schematic's value.
     - Serious
     - The DAC's row is the settling of a 16 LSB step at the IF nodes, and the bias's its settle
       error 0.5 us after the supplies with a dead reference an error.
     - Rows ``dac_settle_error_lsb`` (0.007, 0.034 and 0.004 LSB at tt, slow_cold and fast_hot)
       and ``bias_settle_error_pct`` (at most 0.35%, fast_hot at 3.0 V) on the drawn blocks, in
       the clean-clone CI of commit 2eae2d6.
   * - R27
     - The bias loops' phase margin cannot run on the extracted bias, because the loops are
       opened in a typed copy.
     - Minor
     - The row stays on the schematic bias and is labelled so in the README.
     - Row ``bias_phase_margin_deg``.
   * - R28
     - Extraction merges repeated instances that share all their nets, so the comparator's preamp
       halves get one mismatch draw.
     - Minor
     - None needed; the README says that each such group gets one mismatch draw in the macro
       runs, and that whether this widens or narrows the macro's spread was not measured.
     - Row ``offset_after_mismatch_mv`` on the extracted comparator.
   * - R29
     - The rounded offset budget left out the comparator's mean and the DAC's carry DNL.
     - Minor
     - The plan's budget (about 2.5 mV worst); the unit-array DAC of the next phase lowers the
       carry DNL. The fitted binary DAC's bit 0 runs 17 to 36% above its mean step, which the
       yield record carries.
     - The offset rows and the model's yield record (R18).
   * - R30
     - Mirrored LO wires beside the IF wires would couple differentially, about -53 dBc, and no
       row of the analog top would see it.
     - Minor
     - The LO pair runs as one tight pair and crosses IF and RF wires only at right angles. The
       limiter's LOQP and LOQN already leave its top edge as one pair 1.8 um apart.
     - Own row ``analog_top_lo_feedthrough_dbc`` on the extracted top: -60.3, -61.2 and
       -59.8 dBc at tt, slow_cold and fast_hot (clean-clone CI of commit 2eae2d6). The core's
       ports are mirrored, so the pair enters the core's middle on Metal5 and drops onto its base
       tracks, square to the RF tracks.
   * - R31
     - The pending ``operating_point`` row said that ngspice finds no full-supply operating point
       of the macro, yet gmin stepping finds it on the extracted blocks at every corner, supply,
       temperature and draw of the calibration bench, while every macro bench paid for a ramp
       and 0.7 to 0.95 us of settling under its fine step cap.
     - Serious
     - Every macro bench but settle, startup and stress starts from the operating point with both
       supplies as DC sources, with KLU at the default reltol (reltol=1e-4 fails the operating
       point at slow_cold). The block benches of the core, limiter and comparator do too. The
       README, the datasheet and the design notes no longer repeat the old claim.
     - The first-point rows of R35 at every corner, supply, temperature and draw that each
       bench runs; the design notes give each deck's old and new figures.
   * - R32
     - Faster decks were judged against the deck they replaced, though the 50 ps calibration deck
       itself ends one code off a 10 ps run on slow_cold draw 7.
     - Serious
     - A deck change is judged against a converged reference on the same netlists at two
       corners, a finer step at reltol=1e-4 refined until two refinements agree. The conversion
       deck keeps a 25 ps cap at the default reltol, whose gain lies within 0.004 dB of a 12.5 ps
       reference where the old deck was 0.022 dB low. On slow_cold draw 7 the calibration
       references at 10 and 5 ps agree within 0.043 mV and end at code 1, where the old and the
       new 50 ps decks both end at code 2; the new deck's trimmed offset is no further off.
     - The design notes (Benches from the operating point) and the step error stated in the
       README.
   * - R33
     - The README counted 24 transistor draws, but signoff draws the same 8 mismatch vectors at
       every corner.
     - Minor
     - The README, the datasheet and this table say 8 draws, each at the three corners.
     - Text only.
   * - R34
     - The noise figure left out the quad's noise while both sides conduct, so it read low.
     - Serious
     - The noise bench holds the quad at 32 instants of one LO period and averages ``.noise`` of
       the analog top without the limiter, with the conversion gain from the signed ``.ac`` gain
       of the same instants.
     - Stretch row ``noise_figure_db`` on ``nf_dsb_db``, with ``nf_held_dsb_db`` and ``gc_db``
       printed beside it: 8.31, 7.69 and 9.20 dB at tt, slow_cold and fast_hot, with Gc 0.27 to
       0.33 dB under the conversion bench's gain of the same run (clean-clone CI of commit
       b785fe2).
   * - R35
     - A printed first-point current stops nothing: a zero-current or half-started reference
       still trims to near zero and passes every calibration row, and a fallback operating point
       looks normal by its current.
     - Serious
     - Each bench that starts from the operating point prints the tail and VCC currents at its
       first timepoint and VCC again at least 50 ns later, before its first event.
     - Own rows ``*_op_tail*_ma`` (at least 2.0 mA), ``*_op_icc*_ma`` (5.5 to 9.5 mA) and
       ``*_op_drift*_pct`` (within 1%) for the calibration, conversion, conversion_codes, dac,
       dac_settling and model benches, and ``noise_tail_min_ma`` at every held instant. The
       planted case ``reference_held_at_zero`` holds the bias's mirror gate lines near VCC
       through an initial condition on the conversion bench, so the tail starts near zero while
       the gain rows still pass, and fails ``conversion_op_tail_ma``. In the clean-clone CI of
       commit b785fe2 the first-point tail current was 2.61 to 3.51 mA and the VCC current 6.50
       to 8.14 mA over 59 runs.
   * - R36
     - The noise estimate's formula was wrong four ways: ``.noise`` gives only the gain's
       magnitude, a plain mean over uneven instants overweights the crossings, the source sat at
       the simulation temperature, and the 5 pF RF coupling cut the held path.
     - Serious
     - The signed complex gain from ``.ac``, weights by the time around each instant (the phase
       factor integrated over each instant's share, with the gain linear between instants), the
       source resistors at 290 K through ``dtemp``, and 100 pF of coupling in this bench alone.
       The LO's own noise is left out and the bench says so.
     - Tests of ``benches/noise_estimate.py``: a square wave of plus and minus G gives 2G/pi,
       uneven instants give the same figures as even ones, and a missing or garbled record
       fails.
   * - R37
     - The run-time budget did not close: about 139 CPU-minutes with the measured levers, and
       155 to 180 once every block is drawn.
     - Serious
     - Hard bar of 190 CPU-minutes for a whole ``.ci/run``, at most 120 for the transistor runs
       and an aim of 100 to 110. The levers taken are the operating-point start and the 25 ps
       conversion deck; a 50 ns stress dwell and a 100 ps calibration cap, judged against finer
       runs, were not kept.
     - The CI run's user time and per-bench table in the README: 1415 s and 159.3 CPU-minutes
       (clean-clone CI of commit b785fe2), about 157 of them in transistor runs, so the bar is
       met and the 120 CPU-minute budget is not, which stays in the pending list.
   * - R38
     - An enable mode that turns every VCC current off would hold HBTs above 1.5 V for as long as
       the receiver sleeps.
     - Serious (planned)
     - Power-down keeps every HBT stack node held, with sg13_hv clamps on the quad's emitter node
       or the IF nodes.
     - The stress bench's EN-low dwell and EN edges, once the mode is built.
   * - R39
     - The quadrature variant was priced at a third of its cost: about 260 CPU-minutes held to
       every binding row with today's benches.
     - Serious (planned)
     - A lean set of about 21 runs in which one run serves both channels and several rows.
     - The CI time of the third phase.
   * - R40
     - Auto-zero stores about 1.3% of the IF offset, so offsets near the DAC's span ends can miss
       the nearest code; auto-zero's switch lowers the gain in reset.
     - Minor
     - None in the circuit; the datasheet states both.
     - Datasheet, Calibration section.
