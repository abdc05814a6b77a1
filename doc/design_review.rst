Design review
=============

The plan was reviewed by reading before any circuit was drawn, and again later
for a second set of cases. Each finding below names its failing case, how
serious it is, what was done and the run that now covers it. The runs are
``signoff sim signoff/ortus_wake.toml BENCH --corner CORNER`` on the schematic
unless the table says otherwise.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold every switch sits near vmid = 0.81 V, where standard 1.8 V
       devices are in weak inversion on both sides. C1 would not settle in a
       0.556 us phase and the DAC selector would not settle vth.
     - serious
     - Sample, share, read and selector gates are low-Vt transmission gates;
       the follower has a low-Vt input pair.
     - ``path`` bench at ss_cold prints the sample, share and read
       resistances at vmid + 76 mV against 450, 500 and 1800 kOhm; ``dac``
       bench prints the tap-to-vth resistance against 2.5 MOhm.
   * - R2
     - At ff_hot the MIM Miller capacitor is at its low corner while the
       comparator's gate load is not, so a follower with 60 deg at ss_cold
       falls to about 54 deg.
     - serious
     - Phase margin designed for 60 deg at every corner, measured in both
       states of the comparator clock.
     - Row follower_pm at every corner; the planted Miller slip must fail it.
   * - R3
     - The CPU cost per clock period was a guess; at 0.6 to 0.8 s the run
       overshoots the 30-minute aim.
     - serious
     - Cost measured on a 100-period run at tt and recorded in the design
       notes; the wake record cut to 48 and 52 cycles; no planted fault on
       the wake bench.
     - doc/design_notes.rst, CPU cost section.
   * - R4
     - The read-bus sharing acts inside the recursion; rd = 60 fF gives
       G = 0.90 at the MIM low corner.
     - serious
     - rd at most 40 fF, follower input at most 15 fF, rd never reset
       between reads, G at least 0.93 from the formula.
     - ``path`` bench prints rd's capacitance and G at every corner.
   * - R5
     - The injection pedestal builds up over 7.5 carrier cycles, so a search
       that starts right after reset decides the MSB on a part of it.
     - moderate
     - ow_trim waits 256 clocks before the MSB.
     - Rows wake_50mv and wake_20mv.
   * - R6
     - Keeping a bit when more than half fire returns the floor code, not the
       nearest one.
     - moderate
     - The DAC lowers every tap by half a step while trim is high; vmid has
       its own divider.
     - ``dac`` bench prints the half step; the wake rows.
   * - R7
     - Smaller slips in the plan's figures; comparator noise not budgeted; a
       field at fc during the trim lowers the threshold.
     - moderate
     - Corrected in the plan. The datasheet states the no-field condition.
     - Datasheet. The wake variant with a field during the trim has not been
       run yet (signoff/pending).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The last trial keeps its bit, so fire is high when trim_done rises; the
       latch still holds that decision and vth has not yet risen by 32 mV,
       so wake is asserted at power-up with no signal.
     - serious
     - ow_trim waits 16 clocks after the final code before raising done, and
       the top level gates wake with trim_done through a kit AND cell.
     - The wake bench counts every wake from reset to the first tone
       (wake.false_wakes, project row wake_quiet).
   * - S2
     - The taps scale with vdd but the chain offset does not. Trimmed at
       1.62 V with +31 mV of offset and then run at 1.98 V, the threshold
       moves 6.8 mV up and a 50 mV tone can be missed.
     - serious
     - The comparator's decisions no longer follow the solver's step (a
       two-stage preamplifier in front of its latch). Trimmed at 1.62 V with
       +18 mV of chain offset and run at 1.98 V, no 50 mV cycle is missed,
       with about 2 mV of margin.
     - Rows cross_supply_50mv, cross_supply_20mv, cross_supply_quiet and
       cross_supply_phase_errors (``wake`` at tt).

Review of the first circuit
---------------------------

The landed receiver was reviewed by reading its netlists, benches, measurement
code and documents, and by short runs of its blocks and of the analog core.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The counter double-advanced at the rising clock edge in simulation
       (ff_hot, 80 kHz, 40 % duty: 40 phase errors in 196 clocks at the
       benches' setting), so a figure could come from a broken run.
     - serious
     - Every receiver bench prints phase_errors and no other figure when it
       is not zero; project rows hold it at 0. The counter's latches hold
       through keepers of 0.42/15 um on 50 fF storage nodes. With the
       earlier 0.42/2 um keepers the 10 kHz record of centre_gain at
       ss_cold had 40 phase errors (CI run of 8d3b2a9); with the weaker
       keepers the clock generator alone counted without error in 72
       scratch runs up to trtol 10000, and ``make steps`` counts it at
       three corners (doc/design_notes.rst, Clock generator).
     - Project rows ``*_phase_errors`` on rejection, centre_gain, wake and
       supply at every corner; the ``clockgen`` bench at 80 and 720 kHz,
       40 and 60 % duty.
   * - F2
     - A whole CI cost 876 CPU-minutes (2 h 09 min on eight cores), past
       CI's 120 minutes, and far past it on two cores.
     - serious
     - KLU, shorter records, and a counter that holds at trapezoidal
       integration, trtol 7: the CIs of b64f21d and e6dd801 took 209 and
       233 CPU-minutes, 24 and 27 % of 876, still 9 and 33 above the
       200-minute budget before the model and the logic's checks are added
       (signoff/pending, cpu_budget).
     - CPU, time points and iterations before and after in
       doc/design_notes.rst.
   * - F3
     - owmeas/post.py had no tests of its own, and ten mutants of it passed
       the suite.
     - serious
     - Tests that run the wake, rejection, centre_gain, supply and phase
       checks on synthetic bench folders with known answers.
     - pytest (tests/test_post.py).
   * - F4
     - The threshold before trim was read while vmid was still settling, at
       one instant on a rippling vth.
     - moderate
     - Both thresholds are read after vmid has settled, averaged over whole
       clock periods, and printed against the quiet follower output too.
     - ``wake`` bench.
   * - F5
     - The carrier was locked 13.4 deg from a decision, so both tones were
       tested at 0.973 of their peak, and the guards accepted one cycle.
     - moderate
     - The 50 mV peak falls midway between two decisions and the 20 mV peak
       on one; the bench prints both phases, and every counted cycle must
       lie in the record.
     - ``wake`` bench and its post-processing tests.
   * - F6
     - The comparator strobe rose 0.2 to 0.6 ns before the read switch was
       off, and its kick pulled rd by 9 mV at tt.
     - moderate
     - strobe passes an RC delay (100 kOhm, 50 fF) and two inverters; at
       ff_hot it starts 2.2 ns (90 kHz) and 3.0 ns (10 kHz) after the read
       switch of path 0 is off (``path_transient`` at ff_hot).
     - ``path_transient`` bench (strobe_lead_90k_ns, strobe_lead_10k_ns).
   * - F7
     - A supply step after the trim moves the threshold by about half the
       step until the filter catches up.
     - serious for the product, no row
     - None in the circuit. At tt (commit d568f12) a step down and back
       during the 20 mV tone gave no fire up to 30 mV, one at 40 mV and 8
       at 50 mV; with no carrier 50 mV gave no wake. The datasheet limits
       steps to 30 mV.
     - ``supply_step`` runs of the wake bench, recorded in the datasheet.
   * - F8
     - Hot leakage of 11.9 pA from each of top1 and top2 against the 10 pA
       budget, and a pedestal of -9.0 mV at ff_hot and 10 kHz.
     - moderate
     - Shared diffusion on top1, top2 and rd; 4.7 pA at ff_hot in a static
       run. The transient path bench at ff_hot on the extracted array gives
       -4.99 pA (90 kHz) and -4.93 pA (10 kHz) from the droop of C2, and a
       pedestal of -0.21 and -2.98 mV.
     - ``path_transient`` bench at ff_hot, 10 and 90 kHz.
   * - F9
     - Trimmed at one supply and run at the other, the threshold moves with
       the chain's offset.
     - moderate
     - Trimmed at 1.62 V with +18 mV of offset and run at 1.98 V, the
       50 mV tone missed 3 cycles with the first comparator. With the
       two-stage preamplifier in front of its latch, all four cases detect
       the 50 mV tone and ignore the 20 mV tone. The 360 mV step down,
       made in 2 us, wakes the receiver by itself.
     - ``wake`` runs trimmed at 1.62 V and run at 1.98 V, and the reverse,
       with the chain offset at +-18 mV, in the design notes; the failing
       case as the rows cross_supply_*.
   * - F10
     - Block benches missed what the receiver does: a static path bench, a
       DAC loaded by one static gate, a comparator driven from ideal
       sources, and a clock bench that checked recovery only after the
       first legal state.
     - moderate
     - ``path_transient`` runs the real clock generator, follower and
       comparator; the ``dac`` bench loads vth with the clocked comparator;
       the ``comparator`` bench takes its inputs from the follower and the
       DAC; the ``clockgen`` bench checks recovery from all 16 states from
       the first clock.
     - Those benches.
   * - F11
     - The documents stated figures that no run had made.
     - minor
     - The README and the datasheet give only figures of named runs, with
       the commit and the verdict.
     - README, doc/datasheet.rst.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Halving the cost still leaves more than two cores can run in CI's
       120 minutes.
     - serious
     - A budget of 200 CPU-minutes for the whole CI, 140 of them for the
       receiver's configuration; cost counted in time points and Newton
       iterations too.
     - doc/design_notes.rst, CPU cost.
   * - P2
     - Once the array is drawn, a slip planted in the schematic never
       reaches a simulation.
     - serious
     - scripts/gen_path_array.py writes the C1 and C2 unit counts into both
       the path schematic and the Magic script.
     - The path fault that must move the model's Q comes with the model,
       which is not built yet.
   * - P3
     - A replica threshold path would give vth the filter's time constant,
       which an 8-clock trial cannot follow.
     - serious
     - No replica path. The datasheet states the largest supply step after
       the trim.
     - ``supply_step`` runs; datasheet.
   * - P4
     - A trim bench with a fixed trip point passes without the 256-clock
       wait.
     - serious
     - The trim bench will drive ow_trim through the real-number model.
     - trim_bench comes with the model, which is not built yet
       (signoff/pending).
   * - P5
     - Solver settings were compared only at tt and 50 % duty.
     - serious
     - Receiver benches run at 40 % duty. With the first comparator the
       setting matched a 0.2 ns reference in phase order and decisions in
       nine of twelve corner, clock and duty pairs. With the preamplifier,
       nine pairs (80 kHz, and 720 kHz at 40 %) matched in phase order,
       and in 126 of 128 decisions (the others were taken on 0.24 and
       0.14 mV), and a whole wake record at a 2.5 ns step gave the same
       trim and figures at tt. The 720 kHz pairs at 60 % and a trim at
       0.2 ns are open
       (signoff/pending, counter_setting_reference).
     - The setting comparison in doc/design_notes.rst.
