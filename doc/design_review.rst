Design review
=============

The plan was reviewed before design by reviewers who had no part in it. They worked concrete cases through the plan
by hand and with small loop models, and ran no circuit simulation. A second review of the plan added cases S1 to S3,
and a review of the first cut, which ran the benches, added F1 to F6. The review of the built macro and of the
chopped Gm's plan added M1 to M4, N1, P3, P4 and P5, and the review of the chopped Gm and of its repair plan
added C1 to C7 and H1 to H5. A review of the documents added D1. Each row gives the failing case, its severity,
the fix (or the reason for none), and the test or run that covers it. "Open" would mean that the covering run is not
part of the project yet, and no row is open now. Figures in the table come from ngspice runs of the schematics,
except where a row names the extracted layout of gm_fc and int1.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Long-channel NMOS leaks 20 to 50 nA per square at ff_hot with its gate at 0 V, and int1's floating first stage
       turns its PMOS output stage on: 1.0 to 2.0 uA in power-down against 1 uA.
     - Serious
     - Every bias branch has a minimum-length series switch, every PMOS gate driven by a signal or CMFB node is pulled
       to VDD, and digital-style blocks stack their off devices. Each block has a leakage budget at ff_hot.
     - ``powerdown`` bench, every corner, each block's current printed.
   * - R2
     - The decimator's leakage (2 to 3 uA a column at ff_hot) is invisible to a d_cosim bench.
     - Serious
     - The logic sits behind ``logic_switch``, a stacked PMOS header with NMOS clamps on KEY and KEY_VALID, so its
       leakage is bounded by the header's off current.
     - ``powerdown`` bench (header at transistor level); logic reset test in Icarus.
   * - R3
     - column_word was booked at half its cost, and a one-column bench stalls the sequencer with 15 idle decimators.
     - Serious
     - Column-enable mask in the sequencer; column_word cells of at least 1 mV except one 0.5 mV pair; CI wall time
       printed by ``.ci/run``.
     - ``column`` and ``column_word`` benches; ``.ci/run`` wall time.
   * - R4
     - model_agreement had no transistor figure in its bench.
     - Serious
     - The model bench also runs the column deck cut to wake plus the 2 mV row at its own corner
       (``benches/model/column.sp``), and compares its cycles with the model's.
     - ``model`` bench, model_agreement at every corner; the planted fault readout_dn_x1_pair must fail it.
   * - R5
     - int1_pm was judged on the schematic.
     - Serious
     - gm_fc and int1 are drawn (``layout/frontend.py``) and have their layout keys, so ``frontend_loops``, ``column``,
       ``column_word`` and ``offset`` simulate their capacitance extraction. The loop-gain method uses cell ports only,
       and the bench feeds the bias as bias_gen does, so it holds no block but the drawn two.
     - Closed: ``signoff/frontend.toml`` (DRC, LVS, extraction, int1_pm on the extraction at every corner) and
       ``frontend_loops`` in ``signoff/bridgekey.toml``.
   * - R6
     - With int2 one period behind, k = 0.5 puts the loop's poles on the unit circle.
     - Minor
     - Behavioural loop with the circuit's phase timing run first; k = 1, a2 = 0.5, Vq = 25 mV.
     - ``python3 -m tools.loop_constants`` (design notes); ``tests/test_loop.py``.
   * - R7
     - B holds only for abs(dV) below 0.9 u_fs, and x2[n] pairs with c2[n-1].
     - Minor
     - T = B + 1 + noise margin = 6; S = 4 equal decisions cover the overload range.
     - RTL bench with cells at 0.85, 0.95 and 1.05 u_fs (``tests/rtl``).
   * - R8
     - A PMOS-input int2 at 0.35 V has no tail headroom at ss_cold.
     - Minor
     - NMOS-input int2; its op-amp inputs sit at 0.55 VDD from a local divider, because vcm follows VDD and is only
       0.495 V at ss_cold. Reset shorts X2P to X2N with the Ci plates at their common modes.
     - ``int2_loops`` and ``column`` at ss_cold.
   * - R9
     - Shorting C1 ties the Gm's and int1's common-mode loops together at each reset.
     - Minor
     - int1 resets differentially: SUMP to SUMN, X1P to X1N, and its first-stage outputs to each other.
     - ``column`` bench at every corner.
   * - R10
     - A 0.13 um comparator input at 0.55 V takes about 6 ns to decide at ss_cold.
     - Minor
     - Longer input devices, a 10 ns decision budget at ss_cold, one latched v for the DAC and the decimator.
     - Comparator decision time 0.85 ns at ss_cold for 5 mV overdrive (schematic, scratch deck); ``column`` at
       ss_cold.
   * - R11
     - The noise estimate was below the input pair's own floor.
     - Minor
     - Restated at 10 to 17 nV/rtHz; the model takes its noise from .noise.
     - ``model`` bench: .noise of the converting front end at enrolment and at the four limits, with a check that the
       rppd and PSP devices both make noise; white and flicker parts in the design notes.
   * - R12
     - Bridge sigma is 2.7 mV, and a 2 uA DAC would give u_fs = 8 mV.
     - Minor
     - DAC of 1 uA, u_fs about 4 mV.
     - ``offset`` bench prints bridge_mv and each sample's u_fs (4.19 mV at tt without mismatch).
   * - R13
     - Row 0 selected twice at wake-up.
     - Minor
     - Select phases only for rows 1 to 19.
     - RTL bench (row order); ``column_word`` word order.
   * - R14
     - VDD ramp with EN high starts the logic at random.
     - Minor
     - EN must be low while VDD ramps; the logic's reset is released by clock_gen after the header is on.
     - RTL reset test in Icarus.
   * - S1
     - The unstable-bit count has no enrolled reference, so a bit whose offset drifts with temperature passes.
     - Serious
     - The model enrols each die at 27 C and 1.2 V and counts a bit unstable if any of 100 evaluations at each
       temperature and supply limit differs, with each column's offset and drift from Gm copies with their own
       mismatch.
     - ``model`` bench, unstable_bits at every corner.
   * - S2
     - A zero-input offset over 64 periods hides the reset error that decides short conversions.
     - Serious
     - int1 also shorts its first-stage outputs in reset. The offset bench prints the X1 start error and the input at
       which the stop rule flips each sample's bit.
     - ``offset`` bench: x1_start_mv and stop_threshold_mv per sample.
   * - S3
     - A finished column keeps integrating into overload while other columns convert.
     - Serious
     - Each column holds its own integrators in reset from its stop until the next row converts.
     - RTL bench; ``column_wait`` bench (``make column-wait``, outside CI): a +7.3 mV cell, 124 periods in reset, then
       a -0.44 mV cell, which decides as from a fresh start at every corner (design notes).
   * - F1
     - A design note said that .noise reports no device noise for the kit's PSP transistors.
     - Minor
     - The note is corrected. A .noise run of one sg13_lv_nmos stage through ``signoff sim`` lists its channel
       thermal and flicker noise and the rppd's noise. With KLU selected the same deck refuses .noise.
     - Scratch .noise deck (design notes); the ``model`` bench runs .noise at every corner and fails unless the
       bridge's rppd and the Gm's PSP devices both make noise.
   * - F2
     - function_typical has no row parameter to split column_word, so its one run must stay within 30 minutes with the
       extraction.
     - Minor
     - column_word stays one run. The extraction made a 1.2 us cut of the column 16% slower than the schematic
       (scratch runs), and column_word took 28 to 30 of its 30 minutes in CI. The column decks now run the
       trapezoidal rule on KLU, which made a cut of the column about 23% faster than gear.
     - Bench times of the CI run in the README.
   * - F3
     - The column's operating point at ss_cold was found only by source stepping, and with other test cells not at
       all. In power-down X1, X2, the summing nodes and int2's plates have no DC path.
     - Serious
     - The column and offset benches give every node 10 Gohm to ground (at most 0.13 nA a node). In the offset bench
       the comparators evaluate at the operating point, and .ic holds their latches decided for it.
     - ``column``, ``column_word`` and ``offset`` logs at every corner and in the mismatch samples (design notes).
   * - F4
     - 3 of 120 offset runs of a drift sweep stopped with 'timestep too small, trouble with node ibias', and the
       benches fed IBIAS from an ideal source.
     - Serious
     - IBIAS now has 20 Mohm and 0.5 pF, and 0.3 pF of line. That did not cure the stop, which is a Newton failure
       at one time point that any small change of tolerance moves. The offset bench runs with trtol = 1.
     - ``make mismatch`` (design notes); ``offset`` samples in CI.
   * - F5
     - The column bench did not keep X1 and X2, so a conversion could not be read from its trace.
     - Minor
     - ``column.txt`` holds x1 and x2.
     - ``column`` bench.
   * - F6
     - The 30 offset samples of CI showed a bridge mean of +1.75 mV that the notes left unexplained.
     - Minor
     - It is the chance of the first 30 seeds. The ratio is also given with its confidence interval from 120 loop
       samples and 300 bridge cells.
     - ``make mismatch`` (design notes).
   * - M1
     - The 2 mV agreement row can hardly fail: +-20% on u_fs or b1, a2 halved or doubled, k = 0.8 or Vq +30% all
       still give 5 or 6 periods.
     - Serious
     - The row stays. The model bench's transistor cut converts a +0.05 mV cell after the 2 mV cell, and two project
       rows compare model and transistors on its periods (model_agreement_small, at most 4) and on the running sum
       of the decisions of both cells (model_votes, at most 2 counts apart).
     - ``model`` bench at every corner.
   * - M2
     - The unstable-bit row is the mean of the dies, while 29 to 36% of the dies had 10 or more unstable bits.
     - Serious
     - The model bench prints the mean, the 90th-percentile die, the worst die and the share of dies with 10 or more
       unstable bits, for CHOP high and CHOP low. The project row dies_over_3pct holds that share to at most 5% with
       CHOP high, and unstable_bits_chopped holds the mean to at most 1%.
     - ``model`` bench at every corner.
   * - M3
     - The bridge copies ran at enrolment only, and the kit's rppd mismatch does not vary the temperature
       coefficient.
     - Minor
     - The 160 bridge copies run at the five conditions, and each cell drifts in the model by the copies' rms change
       of dV there. The datasheet states that the bridge's own drift is a lower bound.
     - ``model`` bench (bridge_drift figures); datasheet.
   * - M4
     - The loop deck ran at one condition and the other four reused its figures without saying so.
     - Minor
     - The model bench prints, and writes into its record, which loop figures it copies from the corner's own
       condition (b1, a2, k, Vq, the first period, the X1 start error and the chop phase); u_fs follows the Gm
       copies' transconductance at each condition.
     - ``model`` bench log and ``model.json``.
   * - N1
     - On a fresh clone ``make`` stopped at once: the column target built the logic but not the layout. So did
       column-wait, mismatch and crossings.
     - Minor
     - Every target that simulates gm_fc and int1 depends on ``layout``.
     - ``tests/test_make_targets.py``: a dry run of each such target must draw before it simulates, and a copy of
       the Makefile without the dependency must be caught.
   * - P3
     - The output chopper's injection goes straight onto C1, and the Gm's output capacitance, swapped each toggle,
       turns int1's offset into a residual current.
     - Serious
     - One toggle a period, matched NMOS switches in crossed pairs, so that each node sees one switch open and its
       equal close at every toggle.
     - ``offset`` bench (the chopped readout's residual, 30 samples), ``chopper`` bench (residual charge per
       toggle), ``model`` bench (residual and its drift at the four limits from 24 chopped Gm copies).
   * - P4
     - A toggle at both edges ties the residual to CLK's duty, and an unphased toggle leaves the offset charge
       nonzero at int2's sampling instant: 3.5 uV per sigma of Gm offset.
     - Serious
     - A divide-by-two toggles the choppers at every rising edge, and the integrators are released from a
       falling-edge flip-flop, so the offset charge is zero at every sample.
     - ``python3 -m tools.loop_constants`` (design notes), ``tests/test_loop.py``, the RTL bench's check that every
       release comes at a falling edge, and the model bench's chop_phase.
   * - P5
     - Chop edges shorten the time step, and column_word was the critical path of CI.
     - Serious
     - A chopped cut of the column was timed before the other benches were rerun (design notes), and the offset
       bench converts 8 periods a phase instead of 12.
     - CI wall time printed by ``.ci/run``; bench times in the README.
   * - C1
     - At tt, 85 C and 1.08 V the Gm's loads (W/L 0.5) needed 0.89 V of gate drive, the CMFB reference pair was in
       deep triode, the summing nodes' common mode fell 158 mV below vcm, and the NMOS cascodes and int1's tail left
       saturation. The reference pair and the loads were in triode at every corner. Every function row still passed.
     - Serious
     - Loads of W/L 4, CMFB sense gates behind the output chopper, a reference of its own for the summing nodes
       (vcmg, 0.51 VDD from bias_gen), low-overdrive cascodes with retuned bias diodes, an 80 um2 input pair, and
       int1's CMFB pair three times wider. Every listed device keeps at least 61 mV at the three corners and at ss,
       85 C and 1.08 V on the extraction (CI run on 05ca141), and 53 mV at every crossing (schematic).
     - ``headroom`` bench: rows headroom (at least 50 mV at every corner, zero input and full scale) and
       headroom_ss_hot (ss, 85 C, 1.08 V); ``make crossings`` (headroom at every crossing).
   * - C2
     - int1 holds SUMP - SUMN at its offset V1, and each toggle swaps it across the Gm's 115 fF of output
       capacitance, so 2 C_o V1 reaches C1 with one sign every period: most of the 30 uV residual at tt and a shift
       of up to -116 uV at 85 C and 1.08 V.
     - Serious
     - The Gm's CMFB sense gates moved to the summing-node side, which does not toggle, and each cascode has its
       drain between two fingers: C_o is 14 to 20 fF a side (budget 60 fF), and with the headroom repaired G_o stays
       small at every limit.
     - ``offset`` bench: project row offset_residual (sigma of 30 samples at most 20 uV); ``make drift`` (30 dies at
       the four limits, design notes).
   * - C3
     - The model's chopped copies held SUMP = SUMN with a 0 V source, so they could not see C2.
     - Serious
     - Each copy holds the input chopper, the Gm, the output chopper and int1, released at a falling edge, and the
       current at the summing-node side of the output chopper is integrated through a 0 V sensor.
     - ``model`` bench at every corner (unstable_bits_chopped, dies_over_3pct); copies against the offset bench and
       the drift run in the design notes.
   * - C4
     - CI took 1911 s in a clean run and 2356 s at the landing; column_word alone 1336 s, and the readout fault's
       serial rerun of the model bench 333 s.
     - Serious
     - The steps were counted first: the clock edges hold 83% of the Newton iterations, and no single event
       dominates them. The model bench runs its five conditions side by side in folders of their own, the CHOP-low
       column row comes first among the project's rows, and column_word's limit is 30 minutes again. A 5 ns step
       limit saved 12% but stopped the column bench at ff_hot, so the column decks kept their options. The CI run
       on 05ca141 took 15.3 minutes on 8 cores, column_word 10.2 minutes of it. column_word was not split.
     - CI wall time printed by ``.ci/run``; the README's run-time table.
   * - C5
     - Seed 4 read +6.7 uV where its vote-free X1 slope gives -31 uV: a DN pulse fell between the two final X1
       reads and half of it was added back with an estimated b1.
     - Minor
     - X1 is read before every rising edge and fitted with a ramp, the chop triangle and each phase's own pulse
       steps, so the offset is a ratio of ramps and holds no b1.
     - ``tests/test_offset_post.py`` (synthetic traces with a pulse between the reads, both orders); ``offset``
       bench.
   * - C6
     - The input chopper swaps about 1 pF of Gm gate a side, a switched-capacitor load on the bridge: the cells
       read 4.5% lower at the sense nodes with CHOP high and u_fs rose by 20%.
     - Minor
     - The input pair is 80 um2 a side instead of 120 (its offset and flicker are chopped). The cells now read 3%
       lower with CHOP high (0.487 against 0.503 mV at tt) and take 11 periods instead of 10; the datasheet states
       the cost.
     - ``column`` bench with CHOP high and low (dV of each cell); datasheet.
   * - C7
     - The README's figures came from three different runs.
     - Minor
     - Every figure in the README and the datasheet comes from the CI run of the final revision, except those that
       name another run (the drift run and the crossings, outside CI).
     - README and datasheet.
   * - H1
     - One common mode cannot give 50 mV everywhere at 1.08 V: the NMOS side needs about 0.56 V at the summing
       nodes, where the NMOS output chopper has little overdrive, and vcm also sets int2, the comparators and the DAC.
     - Serious
     - The summing nodes take vcmg (61.25/120 of VDD) from a tap of bias_gen's divider, and X1, int2 and the
       comparators keep vcm. The DAC dumps into vcmg. The output chopper stays NMOS: at full scale it drops 1.2 to
       4.4 mV. int1's CMFB pair, not its tail, was resized.
     - ``headroom`` bench (out_drop_mv); ``frontend_loops``.
   * - H2
     - C1's fixes add capacitance on the toggled nodes that C2 must take away.
     - Serious
     - One redraw: the CMFB sense gates left the toggled nodes, the cascodes share their drain strips, and C_o was
       measured at 14 to 20 fF a side.
     - Design notes (AC drive of the extracted gm_fc's output); ``offset`` bench.
   * - H3
     - The drift run's 10 uV rms is an upper bound, and the binding figure is the model's unstable bits.
     - Serious
     - residual-drift-85c-1v08 leaves the pending list only with the drift run recorded and the model, with int1 in
       its copies, at 1% or less at every corner.
     - ``make drift``; ``model`` bench.
   * - H4
     - The copies with int1 lengthen the model bench, whose rerun for the readout fault is serial.
     - Minor
     - The copies start from one copy's operating point and are released at once; they add 21 to 38 s a
       condition, and the conditions run side by side. The model bench took 5.3 to 5.5 minutes in the CI run on
       05ca141 and the fault stage 2.5 minutes.
     - CI wall time; the model bench's time in the README.
   * - H5
     - Loads of higher gm could take CHOP low over the specification's 3%.
     - Minor
     - With loads of W/L 4, CHOP low gives 3.7 to 4.1% (CI run on 05ca141). The datasheet states that CHOP low
       is a test mode outside the specification's 3%. A lower fold current was not tried.
     - ``model`` bench, CHOP low figures printed; datasheet.
   * - D1
     - Documents gave IBIAS as one 10 uA input and quoted an older Gm's unchopped offset.
     - Minor
     - IBIAS is 10 uA for each column; the CHOP-low offset is the model bench's.
     - README and datasheet.
