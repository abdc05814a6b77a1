ortus-wake datasheet
====================

ortus-wake detects a 10 to 90 kHz carrier at the output of a tuned LF coil and
raises ``wake`` once the carrier at the filter input exceeds a threshold that
the IP trims at power-up. Its filter tracks the clock: the centre is
clk_in / 8, so you set fc by choosing the clock between 80 and 720 kHz.

Operation
---------

The eight-path charge-sharing filter samples ``vin`` onto C1 of path k on phase
k and shares that charge with C2 on phase k + 1, so each path obeys
v2[n] = K1 vin[n] + K2 v2[n-1] with K1 = 1/8 and K2 = 7/8. A tone at fc is DC to
every path; a tone at fc + df is attenuated by
K1 / sqrt(1 + K2^2 - 2 K2 cos(2 pi df / fc)), 20.5 dB at df = fc/4. The
follower reads C2 of path k on phase k, and the comparator decides at the
falling edge of clk_in and holds its decision for a clock period.

Power-up sequence
-----------------

1. Hold ``rst_n`` low while the supply and clock start. Every switch is closed,
   which precharges the capacitors to ``vin``, and the threshold code is 20.
2. Release ``rst_n``. The trim waits 256 clocks, then resolves the code nearest
   the comparator's trip point in five steps of 24 clocks, with every tap half
   a step low.
3. The trim adds eight codes (32 mV at 1.8 V), waits 16 clocks and raises
   ``trim_done``. The whole sequence takes 392 clocks, 545 us at 720 kHz.
   ``wake`` stays low until ``trim_done`` is high.

The trim needs the input at mid-rail. Keep the field away during the 545 us:
a carrier of about 25 mV at fc during the trim lowers the threshold enough to
let a 20 mV tone fire.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - vin
     - input
     - filter input from the coil's hot end
   * - vmid
     - output
     - mid-rail from its own divider, 5 pF decoupled; tie the coil's cold end here
   * - clk_in
     - input
     - 80 to 720 kHz, 40 to 60 % duty
   * - rst_n
     - input
     - active-low reset and precharge
   * - wake
     - output
     - comparator decision gated by trim_done
   * - trim_done
     - output
     - high once the trim has finished
   * - code0 to code4
     - output
     - trimmed threshold code

Results
-------

See the table of results in the README, which gives each figure with its run.

Not measured yet
----------------

Noise has not been estimated. ngspice devices are silent in transient, so the
margins in the table hold in simulation exactly; the noise of the follower,
kT/C and the comparator will be estimated from ``.noise`` and labelled as an
estimate. The loaded Q and the model's agreement wait for the real-number
model, and the drawn path array for its layout.
