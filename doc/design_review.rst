Design review
=============

The plan was reviewed before design by reading and hand calculation, and a second reading of the
plan and the specification added cases R1 and R2. Each row gives the failing case, its severity,
the fix that the design carries, and the run or row that covers it. Status says what has been run
so far; a row that names a corner other than tt has not been run there yet unless it says so.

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
       bias HBTs stay under 1 V. The row is still missed on the quad (1.60 V at tt, 3.6 V,
       -40 C) and is pending.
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
