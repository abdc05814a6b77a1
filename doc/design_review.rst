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
     - Open. The offset budget must hold the chain within about 16 mV for
       the 1.98 V margin to survive; the wake run that trims at one supply
       and detects at the other is not built yet.
     - signoff/pending (supply_step_wake).
