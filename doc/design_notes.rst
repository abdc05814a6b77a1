Design notes
============

Each entry records a failure met while the receiver was built, with its cause
and the fix. Figures name the run that made them; all come from the schematic.

Tools and benches
-----------------

xschem netlist exits with code 10
  Cause: a pin direction in a symbol differed from the schematic's port
  (``dir=inout`` against an ``ipin``). xschem writes the netlist but returns 10.
  Fix: symbol pin directions follow the schematic ports; the Makefile treats
  any non-zero exit as a failure.

Trim logic stuck at code 20 in the first co-simulation
  Cause: d_cosim maps a vector port most significant bit first, so the first
  node of the input list is ``din[2]``, not ``din[0]``. The clock went to the
  fire input.
  Fix: the top level lists ``[fire rst_n clk]`` and
  ``[done trim code4 ... code0]``, and says so beside the instance.

Control-section results lost between analyses
  Cause: every ``ac``, ``op`` or ``tran`` in a ``.control`` block opens a new
  plot, and vectors of the previous plot are no longer visible.
  Fix: the path bench keeps each result in a shell variable
  (``set name = $&vector``) and computes the figures at the end.

Batch run simulated twice
  Cause: with ``ngspice -b``, the netlist's analyses run again after the
  ``.control`` block ends.
  Fix: every bench ends its ``.control`` block with ``quit``.

Whole-receiver run 2.3 times slower than its devices explain
  Cause: ngspice lowers ``trtol`` from 7 to 1 as soon as a deck holds an
  XSPICE A device. The trim bridges are A devices, so every edge of the
  receiver took about twice as many time points. On a 40-clock window the
  iterations fell from 31,612 to 13,888 with the default restored.
  Fix: ``set xtrtol=7`` in the configuration's ngspice start-up lines.

Wake bench timed out at 30 minutes
  Cause: about 1.2 CPU-seconds per clock period with the first blocks, against
  1,300 clock periods in the wake record. See the CPU cost section.
  Fix: the cuts listed there.

Blocks
------

Follower phase margin estimated from the closed loop
  Cause: the closed-loop response gave 88 degrees at tt against 71 degrees with
  the loop broken, because the 1 MOhm read switch lets ``in`` float at MHz.
  Fix: the feedback wire is a kit metal resistor (``fb``), and the bench
  breaks the loop there with a voltage and a current injection.

Follower right-half-plane zero
  Cause: with no nulling resistor and a 3 uA second stage, the margin at
  ff_hot was 47 degrees.
  Fix: 6 uA second stage and a 14 kOhm res_high_po nulling resistor, above
  1/gm6 at every corner; 68 degrees at ff_hot.

Follower mirror headroom at ss_cold
  Cause: pfet_01v8 has about 1.1 V threshold at ss and -40 C. With 4.7 uA and
  2/1 loads the mirror node sat at 0.40 V, near the edge of the input range.
  Fix: 1.5 uA bias with 4/2 loads; the follower error stays below 0.1 mV over
  0.71 to 0.91 V at 1.62 V.

Comparator load left balanced in the AC bench
  Cause: with clk high the operating point needed gmin stepping and left the
  StrongARM latch on its balanced point, so the follower saw a metastable
  load.
  Fix: ``.nodeset`` on the latch nodes; the bench prints the latch split to
  show a decided state.

DAC half step 7 % short
  Cause: a single switch shorting each half unit left its on-resistance in the
  string (1.87 mV against 2.00 mV at tt).
  Fix: at each end a matched pair, one switch in series with the half unit and
  one bypassing it, so the two on-resistances cancel (1.9995 mV at tt).

DAC mid tap 0.12 to 0.17 mV low at 125 C
  Cause: leakage of the 124 selector devices draws about 1 nA from the
  string's middle.
  Fix: none needed; it is well inside the 1 mV allowed.

DAC string too costly to simulate
  Cause: 455 identical res_high_po units each add an internal node, two
  parasitic capacitors and two model cards.
  Fix: eight long resistors of 25 units on each side of t12, so t12 stays at
  mid-rail by symmetry; 83 resistors in all. The step moves from 3.9991 to
  3.9993 mV at tt and stays within 0.3 % of vdd/450 at the corners
  (``dac`` bench).
