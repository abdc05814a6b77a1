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
     - Design notes, CPU cost.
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
     - Corrected in the plan. The datasheet states the no-field condition
       with the run that measured it.
     - Datasheet. The wake run with a 25 mV field at fc during the trim was
       made at tt (design notes, "A 25 mV field at fc during the trim"). The
       noise estimates are on signoff/pending (noise_estimate).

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
       three corners (design notes, Clock generator).
     - Project rows ``*_phase_errors`` on rejection, centre_gain, wake and
       supply at every corner; the ``clockgen`` bench at 80 and 720 kHz,
       40 and 60 % duty.
   * - F2
     - A whole CI cost 876 CPU-minutes (2 h 09 min on eight cores), past
       CI's 120 minutes, and far past it on two cores.
     - serious
     - KLU, shorter records, a counter that holds at trapezoidal
       integration, trtol 7, and later a maximum step of tclk/20 (200 ns at
       most) with device bypass. The CI of 087ed5e took 123 CPU-minutes for
       both configurations, within the 140 left before the model and the
       logic's checks.
     - CPU, time points and iterations before and after in the design notes
       (CPU cost, CI records).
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
     - Design notes, CPU cost and CI records.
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
       nine of twelve corner, clock and duty pairs. With the preamplifier and
       the 0.42/15 um keepers all twelve pairs matched in phase order, and
       47 of 48 and 234 of 240 decisions matched (the others taken 0.08 to
       0.49 mV from vth). Whole wake records at a 2.5 ns step trimmed to the
       same code in four of five runs, and one code higher at ff_hot,
       sample 1. A trim at 0.2 ns is not run (signoff/pending,
       counter_setting_reference).
     - Design notes, "Setting against a 0.2 ns reference" and "The wake
       record at a 2.5 ns step".

Review of the drawn core
------------------------

The receiver with its path array drawn and extracted, the 0.42/15 um keepers
and the comparator's preamplifier was reviewed by reading its netlists, the
extraction, the benches and the measurement code, and by short runs at one
corner at a time.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - rejection_db was a DFT of the whole vout waveform, though for 60 % of
       each period rd floats after the comparator has decided. At tt and
       90 kHz the printed 21.96 dB was 20.2 to 20.5 dB from vout sampled
       just before the decisions, so the stretch row had about 0.5 dB of
       margin.
       path_array.rejection_db used the same function.
     - serious
     - Every gain (rejection, centre gain, the array alone) is taken from
       vout sampled 2 ns before each decision, against vin by a DFT over
       whole cycles (owmeas/post.py).
     - Synthetic records in tests/test_post.py whose vout holds another
       level after each read. rejection, centre_gain and path_array rerun,
       with their figures in the design notes.
   * - E2
     - The vin bus ran beside the floating read bus over 41 um of metal2
       with no shield (2.56 fF extracted), so rd followed about 12 % of vin
       while it floated, a path around the filter. The array alone gave
       21.58 dB extracted against 20.49 dB on the schematic, and the
       coupling lowered the rejection at 0.75 fc from 19.95 to 19.31 dB.
     - serious
     - A vss metal2 shield between rd and vin along the array
       (scripts/gen_path_array.py). The extracted rd-to-vin capacitance fell
       from 2.56 to 0.61 fF. Rejection is measured on both sides of fc.
     - Row rejection_low (centre_gain.rejection_low_db at least 14 dB,
       every corner) and row path_array_sides in signoff/ow_path_array.toml
       (rejection at 1.25 fc less rejection at 0.75 fc within +-0.5 dB,
       every corner).
   * - E3
     - The 50 mV tone's worst phase was set at vin, but vout at the
       decisions lags vin by 4.1 degrees at fc, so its peak landed
       18.4 degrees from a decision instead of 22.5 and the 50 mV rows were
       1.2 mV easier than intended.
     - moderate
     - Both tones are placed by the phase of vout at the decisions (the
       wake bench's out_lag), and the post-processing refuses a tone more
       than 1 degree from its place at vout.
     - The wake bench and tests/test_post.py.
   * - E4
     - The trip point was vout - vmid averaged over whole periods, which
       takes in the step at read-off (-2.91 mV at tt against -0.20 mV at
       the decisions), so the threshold above the trip point read about
       2.7 mV high.
     - moderate
     - The trip point is vout - vmid sampled at the decisions of the quiet
       window.
     - The wake bench's trip_point_mv and tests/test_post.py.
   * - E5
     - Three slips passed the tests: rejection as a ratio of outputs with
       vin ignored, a rejection window opening at the tone's start, and
       centre gain from the output alone. The synthetic records held steady
       tones from t = 0 at the nominal amplitude, and the plans carried no
       tone start.
     - moderate
     - Plans write each tone's start, and a gain window that opens fewer
       than 40 cycles after its tone is refused. Synthetic records build up
       from the tone's start with unequal vin amplitudes.
     - pytest (tests/test_post.py).
   * - E6
     - The counter's 0.42/15 um keepers and 50 fF storage nodes take about
       500 um2 against about 100 um2 for four PDK flip-flops, and load each
       latch output with about 76 fF (the design notes said 110 fF). L =
       15 um sits near the model's edge.
     - moderate
     - None now. The keepers hold the counter at every setting tried, and
       the clock generator is not drawn yet. The reason, the area and the
       corrected load are in the design notes. Revisit when the clock
       generator is drawn.
     - Design notes, Clock generator.
   * - E7
     - The preamplifier's first stage has a poly tail, so a vout step moves
       its source and couples onto vth through the DAC tap. The design
       notes gave the whole kick on vth to the latch.
     - minor
     - None in this work. It is stated as a signal-dependent threshold
       error of -0.45 to +0.24 mV per 20 mV step at ss_cold, recovering in
       about 1.2 us, below the 0.5 mV that the setting's decisions are held
       to.
     - The comparator bench prints its offset. No row.
   * - E8
     - Both counting checks sample once per period (clockgen_steps in the
       low half, phase_errors in the high half), so a slave latch that
       flips and is rewritten before the next sample is never seen.
     - minor
     - benches/clockgen_steps.sp also reads the counter 10 ns before each
       falling edge and counts a transition as wrong when that state differs
       from the low half before it. The receiver benches' phase_errors still
       sample once per period, in the high half.
     - ``make steps`` (0 wrong of 12 x 199 transitions at each of tt,
       ss_cold and ff_hot on 92aa5d3; a scratch copy with one sample set a
       period off counts 49).
   * - E9
     - Each path's C1 units sat in rows 0 and 1, 38 to 82 um from their C2
       centroid, so a linear gradient moves each path's ratio differently.
       Both this and the 0.64 % spread of K1 from wiring lie below the
       random mismatch unless the gradient exceeds about 0.3 % per 100 um.
     - minor
     - The eight C1 units sit in the middle rows (columns 2 to 5), and each
       path's C2 units in two outer columns on its C1's row. The C1 and C2
       centroids coincide for four paths and lie 9.1 um apart for the other
       four, against 38 to 82 um before.
     - The layout script and LVS.
   * - E10
     - Smaller points. Magic adds 11.8 fF of pad capacitance to each MIM
       unit (about 4.7 %), which does not follow the MIM corners. The
       metal3 risers from the switches crossed the phb buses unshielded.
       The layout script printed about 9,000 lines in each CI log. R7 still
       listed the field-during-trim run as not made, and the design notes
       ran to 812 lines.
     - minor
     - The MIM pad is noted in the design notes. The risers cross the phb
       buses in metal4 over a small vss metal3 plate on each switch pair,
       and top1 and top2 to the phb lines fell from about 0.6 fF to 0.05 to
       0.13 fF. The layout script prints about 40 lines. R7 is corrected,
       and the design notes are cut to short entries.
     - The layout script, the design notes and this table.

Review of the plan changed after the drawn core
-----------------------------------------------

The plan's changes after that review (gains at the decisions, both sides of
fc, the CPU levers) were read again by arithmetic on the project's figures,
without simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The levers left about 165 CPU-minutes at the idle rate against the
       140 asked for. KLU and trapezoidal integration were already in the
       cost, trtol 15 and 30 moved decisions, tclk/28 removes at most a
       quarter of the time points, and a 128-clock wait about 9.5 % of the
       iterations. The acceptance rule also asked for trimmed codes
       against a 0.2 ns reference, about 20 CPU-hours a trim, which the
       setting already missed by one code at ff_hot, sample 1.
     - serious
     - Cost is stated in CPU-minutes measured alone and in Newton
       iterations, and the clock generator's own bench is added to the
       levers. A setting is accepted on phase order, on decisions more than
       0.5 mV from vth, and on wake counts at a 2.5 ns step. A trimmed code
       may differ by one only within 0.5 mV of a code boundary. The supply
       bench, the clock generator's counting runs, tclk/20 and device bypass
       took the CI from 236 to 123 CPU-minutes (9.02 to 7.23 million
       iterations). Every setting tried, the earlier one too, takes one
       decision at ff_hot 0.59 mV from vth the other way (signoff/pending,
       setting_reference_ff_hot).
     - The CI records and the setting's comparison in the design notes.
   * - G2
     - No check could see a shortened trim wait. The locked trim_bench row
       runs once at tt, where the leakage is about a thousand times below
       ff_hot, and the wake rows at 90 kHz see about 0.1 mV, so the 10 kHz,
       ff_hot case never reaches a bench.
     - serious
     - The wait stays at 256 clocks. trim_bench_hot comes with the trim
       logic's bench, which is not built yet (signoff/pending,
       trim_logic_checks).
     - That later work (trim_bench_hot and the trim fault).
   * - G3
     - Refusing every window that opens fewer than 40 cycles after its tone
       would void the wake bench, whose 20 mV vin window opens at cycle 32
       of a 40-cycle tone.
     - moderate
     - The 40-cycle rule applies to gain windows only. The wake bench's vin
       windows keep their place.
     - tests/test_post.py.
   * - G4
     - With tones at 0.75 fc, fc and 1.25 fc in one run, 2fc - 0.75fc and
       the mismatch image of 0.75 fc both land on 1.25 fc, so the rejection
       rows would no longer measure one tone. A 14 dB bar on the lower side
       also cannot catch a lost shield (19.31 against 19.95 dB).
     - moderate
     - centre_gain runs hold tones at fc and 0.75 fc only, and the array's
       second run holds fc and 0.75 fc. Row path_array_sides holds the two
       sides within 0.5 dB.
     - Rows rejection_low and path_array_sides.
   * - G5
     - The trip point moved to decision samples while vth was still
       averaged over whole periods, though it carries the comparator's kick
       (up to about 1 mV), and the 20 mV tone was still placed by vin.
     - moderate
     - vth is sampled at the same instants as vout, and both tones are
       placed by the phase of vout at the decisions.
     - The wake bench and tests/test_post.py.
