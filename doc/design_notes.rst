Design notes
============

Each entry gives a failure met while the receiver was built, its cause and its
fix. Figures name the run that made them, on the schematic unless the
extracted path array is named.

Tools and benches
-----------------

xschem netlist exits with code 10
  Cause: a symbol pin's direction differed from the schematic's port
  (``dir=inout`` against an ``ipin``).
  Fix: symbol pins follow the ports, and make fails on any non-zero exit.

Trim logic stuck at code 20 in the first co-simulation
  Cause: d_cosim maps a vector port most significant bit first, so the clock
  went to the fire input.
  Fix: the top level lists ``[fire rst_n clk]`` and
  ``[done trim code4 ... code0]``.

Control-section results lost, and batch runs simulated twice
  Cause: each analysis in ``.control`` opens a new plot, and ``ngspice -b``
  runs the netlist's analyses again after the block.
  Fix: results are kept in shell variables (``set name = $&vector``), and
  every ``.control`` block ends with ``quit``.

Model check fails at -40 C outside signoff
  Cause: without ``set ngbehavior=hsa``, which signoff sets, the follower's
  2 um PMOS bin gets a negative saturation velocity at -40 C.
  Fix: scratch runs set it in ``.spiceinit``, and no run without it is used.

Run parameters and ``signoff sim --at``
  Cause: signoff sets a name only where the deck holds it alone in braces
  (``{step_end}``), and applies ``--at`` to the rows' own conditions too, so
  ``wake --at supply_step=-0.01`` also reran the cross_supply case.
  Fix: each wake condition has a ``.param`` line of its own
  (``amp20 = {a20}``). Stop the second run when only the first is wanted.

Whole-receiver run 2.3 times slower than its devices explain
  Cause: ngspice lowers ``trtol`` from 7 to 1 when a deck holds an XSPICE A
  device, such as the trim bridges. On a 40-clock window the iterations fell
  from 31,612 to 13,888 with the default restored.
  Fix: ``set xtrtol=7`` in the configuration's ngspice start-up lines.

Co-simulation fell behind ngspice
  Seen: ``wake`` at tt printed "time reversal in Icarus Shim VPI" six times at
  0.6756 ms, where trim_done rises.
  Cause: Icarus cannot step back, and an output change 1 ns after the clock
  made d_cosim and ngspice end a 24.8 ns step before Icarus's time.
  Fix: the trim logic's outputs follow the clock by 30 ns in simulation, which
  moves no decision.

Shortened supply bench refused its own window
  Seen: the first run of the supply bench without the trim stopped with "the
  averaging window ... lies outside the record".
  Cause: t_stop fell on a clock edge, and the last edge of the window lay a
  rounding error past the record's end.
  Fix: the record ends half a period after its last whole period.

Threshold before trim read 89 mV instead of 32 mV
  Cause: at the end of a 20 us reset vmid was still settling with the array's
  18 pF hung on it through the coil.
  Fix: the wake bench holds rst_n low until 80 us.

Counter skipped phases at coarse steps
  Seen: ph0 came after 5 or 7 clocks now and then at trapezoidal, trtol 7
  (gain at fc -15 dB), and at gear, trtol 1 and tclk/56 when bit 2's closed
  latches flipped in the 82 ns step into the clock source's corner (ff_hot,
  80 kHz), whatever the tolerances.
  Fix at the time: gear at trtol 1 with a 20 ns step cap, since replaced by
  the latches under Clock generator.

Path array layout
-----------------

Centre gain lost 1.3 dB on the first extraction
  Seen: ``path_array`` gave -1.48 dB at fc, against -0.20 dB unextracted.
  Cause: the outer phase lines coupled 0.35 to 0.6 fF into rd, vin and top1
  and kicked the floating read bus once per cycle.
  Fix: vss metal2 shields between the phase buses and the signal lines
  (-0.41 dB).

MIM units carry pad capacitance in the extraction
  Magic adds 11.8 fF from the metal4 pad to the bottom plate on top of each
  MIM device, about 4.7 % of a 250 fF unit. C2/C1 is kept, but that part does
  not follow the MIM corners, so keep it in mind when you compare extracted
  figures across corners.

Switch risers coupled to the phb buses
  Seen: top1 and top2 held about 0.6 fF to the phb lines that their metal3
  risers crossed.
  Fix: the risers cross in metal4 over a small vss metal3 plate on each switch
  pair (0.05 to 0.13 fF).

C1 not centred with its C2
  Seen: the C1 units sat in rows 0 and 1, 38 to 82 um from their C2 centroids,
  so a gradient moved each path's ratio differently.
  Fix: C1 units in the middle rows (columns 2 to 5), each path's C2 units in
  two outer columns on its C1's row. The centroids coincide for four paths and
  lie 9.1 um apart for the other four.

Layout script flooded the CI log
  Cause: Magic reports "Root cell box" for every ``box`` command, about 9,000
  lines a run.
  Fix: the script uses ``box values`` and prints about 40 lines.

Magic's DRC crashed on a notched bottom plate
  Seen: Magic 8.3.629's full DRC inside signoff stopped on signal 11 after
  "Loading DRC CIF style." in 5 of 16 and 6 of 14 runs while the metal3 bottom
  plate had a cut under each C1 wire open to its edge. Without the cut 0 of 24
  crashed, and on the earlier tree 0 of 18.
  Fix: scripts/gen_path_array.py cuts enclosed holes 1 um from the plate's
  edge instead, with no crash in 30 runs. The cause inside Magic is not known.

Blocks
------

Counter raced through both latches
  Cause: master and slave took clocks one inverter apart, so both were open at
  each edge (period 6 at tt).
  Fix: non-overlapping latch clocks from two cross-coupled NOR gates, each
  waiting for the other through 250 kOhm and 105 fF.

Comparator held its last decision
  Cause: the NAND SR latch loaded the StrongARM nodes unequally by state,
  which moved the trip point by over 10 mV.
  Fix: two equal inverters between each latch node and the SR latch.

Comparator decisions set by the solver
  Seen: the comparator bench showed false hysteresis at reltol 1e-3, and made
  6 wrong decisions of 24 at ff_hot at the receiver benches' setting. In
  ``wake`` at ff_hot, sample 1, that trimmed vth to 52.9 mV above the quiet
  output instead of about 43 mV.
  Cause: the latch regenerates in tens of ps, and over a far longer step the
  integration rule picks the side.
  Fix: the comparator bench runs at reltol 1e-6, and a two-stage preamplifier
  (85 to 135 V/V, 6.7 to 11.5 uA) drives the latch, which cut its kick on vth
  from 3.5 to 0.8 mV. The input load rose from 18 to 60 fF (``follower_pm``
  66.8 degrees at ff_hot), and ``comparator_step`` holds the wrong decisions
  at the benches' setting at 0.

  Note that the first stage's poly tail couples a vout step onto vth through
  the DAC tap, by -0.45 to +0.24 mV per 20 mV step at ss_cold (fine step), for
  about 1.2 us.

Comparator offset
  Cause: kickback as the input channel forms (+4 mV from 1 kOhm), and the
  PDK's low-Vt mismatch of 5.46 mV um (8.6 mV sigma).
  Fix: a 1.68 um2 standard-Vt pair, 20 fF on each drain and a compensation
  device on each input, within 1.6 mV and 4.9 mV sigma (42 samples, tt).

Follower phase margin
  Cause: the closed loop read 88 degrees at tt against 71 broken, because
  ``in`` floats at MHz. With a 3 uA second stage and no nulling resistor
  ff_hot had 47 degrees.
  Fix: the bench breaks the loop at a metal resistor (``fb``). A 6 uA second
  stage and a 14 kOhm nulling resistor give 68 degrees at ff_hot.

Follower mirror headroom at ss_cold
  Cause: with pfet_01v8 at about 1.1 V threshold the mirror node sat at 0.40 V
  (4.7 uA, 2/1 loads).
  Fix: 1.5 uA with 4/2 loads, below 0.1 mV of error over 0.71 to 0.91 V.

Comparator load left balanced in the AC bench
  Cause: with clk high the operating point left the StrongARM latch balanced.
  Fix: ``.nodeset`` on the latch nodes, and the bench prints the latch split.

DAC half step 7 % short
  Cause: the switch shorting each half unit stayed in the string (1.87 mV).
  Fix: a matched series and bypass switch at each end (1.9995 mV at tt).

DAC mid tap 0.12 to 0.17 mV low at 125 C
  Cause: selector leakage of about 1 nA.
  Fix: none, because 1 mV is allowed.

DAC string too costly to simulate
  Cause: 455 res_high_po units, each with a node and two model cards.
  Fix: eight 25-unit resistors on each side of t12. The step moves from 3.9991
  to 3.9993 mV at tt, within 0.3 % of vdd/450 (``dac``).

Hot leakage into C1 and C2 above budget
  Cause: four full drains each on top1 and top2, 11.9 pA at ff_hot.
  Fix: top1, top2 and rd in shared diffusion, 4.7 pA at ff_hot (static run,
  schematic and extracted).

Clock generator
---------------

Closed latches flipped in one time point
  Seen: in a rejection run at ss_cold, 720 kHz, gear at trtol 7, three closed
  latches changed 580.96 to 584.47 ns after an edge, 28 phase errors in 384
  periods. The CI run of 7dbe137 made 1 to 3 in each centre-gain run and in 4
  of 9 wake runs.
  Cause: each latch held on a bare node of a few fF, and at a step far above
  the regeneration time a flipped state also solves the integration formula.
  Fix: 0.42/2 um keepers and 50 fF of MIM on each storage node. The benches
  moved to trapezoidal, trtol 7, KLU and tclk/56. The table gives rejection at
  ss_cold, 720 kHz, 40 % duty (``signoff sim``, extracted array), at a maximum
  step of tclk/56, capped at 20 ns in the first row. In the centre-gain runs,
  trapezoidal at trtol 7 made 475 phase errors in 768 periods at ff_hot with
  bare nodes, and none at ss_cold and ff_hot with 50 fF (spread 0.007 and
  0.033 dB).

  =====  ========================  ============  ==========  =====
  Nodes  Setting                   Phase errors  Rejection   CPU-s
  =====  ========================  ============  ==========  =====
  bare   gear, trtol 1, 20 ns cap  0 of 384      21.963 dB   952
  bare   gear, trtol 7             28 of 384     none        373
  bare   trapezoidal, trtol 7      2 of 384      none        244
  50 fF  gear, trtol 7             0 of 384      21.959 dB   404
  50 fF  trapezoidal, trtol 7      0 of 384      21.966 dB   247
  =====  ========================  ============  ==========  =====

Strobe rose before the read switch was off
  Cause: strobe was one inverter from clk and started 0.3 ns early at ff_hot
  (``path_transient``).
  Fix: an RC delay (100 kOhm, 50 fF) and two inverters. ``path_transient`` at
  ff_hot, extracted, puts it 2.2 and 3.0 ns after the read switch at 90 and
  10 kHz, with a C2 pedestal of -0.21 and -2.98 mV, C1 injection of 0.76 and
  0.69 mV and C2 leakage of -4.99 and -4.93 pA.

The datasheet gave the decision 2 to 3 ns after clk_in fell
  Cause: 2.2 and 3.0 ns are the strobe's lead over the read switch of path 0
  at ff_hot (``path_transient``), not a delay from clk_in; the read switch
  opens after clk_in falls, and the comparator's own delay from strobe to
  decision (5.6 to 18.0 ns, crossing corners) comes on top.
  Fix: the datasheet gives no decision time and tells you to sample ``wake``
  just before a falling edge of clk_in.

Counter fell into three-hot states at ss_cold, 80 kHz
  Seen: the 10 kHz ``centre_gain`` record at ss_cold in the CI run of 8d3b2a9
  had 40 phase errors from its 67th period on.
  Cause: one time point spanned the internal clock's rising edge, and in it a
  master latch's node fell from 1.62 to 0.47 V through its own keeper (about
  21 uA at ss_cold), whose input had already switched.
  Fix: keepers of 0.42/15 um, about 3.1 uA (L = 20 um gives nan at ss, -40 C).
  Keepers switched on after the other latch clock still made 1 to 76 wrong
  transitions, and a dynamic counter 99 of 199 at ff_hot from leakage. The
  table counts wrong transitions of the clock generator alone in 12 scratch
  runs per setting (every corner, 80 and 720 kHz, 40 and 60 % duty). Free
  means trtol 10000. At the benches' setting 17 of the 24 came at ss_cold,
  80 kHz, 60 % and 7 at ss_cold, 720 kHz, 40 %.

  ===============================  ==================  ==================
  Setting                          Keepers 0.42/2 um   Keepers 0.42/15 um
  ===============================  ==================  ==================
  trapezoidal, trtol 7 (benches')  24                  0
  trapezoidal, trtol 20            30                  0
  trapezoidal, trtol 50            9                   0
  gear, trtol 7                    0                   0
  trapezoidal, free                219                 0
  gear, free                       148                 0
  ===============================  ==================  ==================

``make steps`` (``signoff sim stress/ow_steps.toml clockgen_steps``) counts 0
transitions off the legal Johnson successor in each corner's 12 runs of 199 at
tt, ss_cold and ff_hot, at the benches' setting and both free settings. Since
92aa5d3 it also reads the counter 10 ns before each falling edge, so that a
latch that flips in the high half and is written back at the next edge
counts too, and it still counts 0 at every corner.

The keepers load each latch output with about 76 fF of gate. They raised the
current at 720 kHz from 0.98 to 1.09 uA at tt, 0.71 to 0.81 uA at ss_cold and
9.76 to 9.87 uA at ff_hot (``clockgen``). They and the storage nodes take
about 500 um2, against about 100 um2 for four PDK flip-flops, and L = 15 um
sits near the model's edge. They stay because they hold the counter at every
setting tried and the clock generator is not drawn yet. Weigh that area again
when it is drawn.

Conditions after the trim
-------------------------

Supply steps during a carrier fire the comparator
  Seen: ``wake`` at tt, stepped down and back inside the 20 mV tone, fired 2
  times at 20 mV (031db06), and with the preamplifier none up to 30 mV, once
  at 40 mV and 8 times at 50 mV (d568f12).
  Cause: vth follows the supply at once, the filter's output with its 64-clock
  time constant.
  Fix: none in the circuit, because a replica path would slow every trim trial
  to about 60 clocks. The datasheet limits steps after the trim to 30 mV while
  a carrier is present.

Trimmed at 1.62 V and run at 1.98 V, the 50 mV tone missed cycles
  Seen: ``wake`` at tt with +18 mV of chain offset, raised to 1.98 V after the
  trim, missed 3 cycles of the 50 mV tone.
  Cause: the taps scale with the supply and the offset does not, which left
  about 3 mV for the comparator (an estimate from the run's figures).
  Fix, in part: the preamplifier. The four cases (d568f12) missed no cycle and
  never fired in the 20 mV tone, with about 2 mV of margin left. The 360 mV
  step down wakes the receiver by itself (129 and 113 times). The case is kept
  as the cross_supply rows at tt.

A 25 mV field at fc during the trim
  Seen: ``wake`` at tt with ``trim_field=0.025`` stopped because vmid still
  rang by 0.135 mV in the threshold window (limit 0.1 mV). Counted with that
  limit raised to 1 mV, the run of d568f12 had every count 0, with the
  threshold 26.3 mV above the quiet output against 34.3 mV without the field,
  two codes lower.
  Fix: none needed. The datasheet states the no-field condition.

Wake runs stopped with "Timestep too small" on voffset
  Seen: in the CI run of 7dbe137 at tt and ss_cold, and at a 2.5 ns step.
  Cause, suspected: voffset carried the tuning capacitor's spikes at every
  switch edge.
  Fix: the tuning capacitor returns to vmid, and the offset and field sources
  carry only the inductor's current. None of the ten wake runs of 031db06
  stopped.

Trims spread more widely than the step allows
  Seen: in the CI run of 031db06 the trimmed threshold stood 26.9 to 52.8 mV
  above the quiet output, and at ff_hot, sample 1, two 50 mV cycles were
  missed.
  Cause: the solver set decisions taken on a few mV (see "Comparator decisions
  set by the solver").
  Fix: the preamplifier. ``wake`` at tt and ff_hot, without mismatch and with
  samples 1 and 2 (d568f12), gave 31.6 to 39.9 mV and met every row.

Crossing corners
----------------

``make crossings`` ran each block's bench at the crossing corners of
crossings/ow_crossings.toml on 301f8d4 (schematics, 54 CPU-minutes), and every
project row was met. ss runs at -40 C and ff at 125 C, and the switches are
sample, share and read. The clock generator's figures come from the 0.42/15 um
keepers (12f792f). At every crossing corner the clock generator made no order
error, recovered within 5 periods and had no walk mismatch, and the comparator
made no error.

=====================  ============  ============  ============  ============
Figure                 ss, 1.98 V    ff, 1.62 V    ss, 1.62 V,   ff, 1.98 V,
                                                   low           high
=====================  ============  ============  ============  ============
phase margin (deg)     74.5          68.3          67.6          75.2

switches (kOhm)        11.5, 15.6,   11.7, 16.6,   42.1, 61.5,   7.5, 10.0,
                       13.0          13.6          49.0          8.4

read bus (fF)          28.3          28.1          31.8          27.3
centre gain G          0.968         0.960         0.954         0.969
DAC tap to vth (kOhm)  83            51            366           26
DAC settling (mV)      0.114         0.061         0.113         0.083
DAC current (uA)       3.11          3.14          3.40          3.02
clock current (uA)     1.12          5.24          0.67          11.04
comparator delay (ns)  8.1           8.1           18.0          5.6
offset (mV)            1.75          -0.25         0.25          -0.25
=====================  ============  ============  ============  ============

CPU cost
--------

The cost per clock period came from 100-period runs at tt (the wake bench cut
to 100 clocks after reset) and from a CI run.

======  =======================================================================
CPU-s   State of the design (CPU-seconds a clock period)
======  =======================================================================
1.35    first cut, 455 resistors, nrd and nrs everywhere, trapezoidal, trtol 1
0.68    83 resistors, no nrd/nrs in clockgen, DAC, array, reltol 2e-3, tclk/20
0.62    the same, trtol 7 by xtrtol (four runs sharing cores, counter skipping)
1.54    gear at trtol 1 for a counter that never skips (CI, eight runs)
======  =======================================================================

The digital parts were cut first, but gear at trtol 1 took back more than
those cuts gave. The latches with keepers then allowed trapezoidal
integration. The table gives time points and Newton iterations of the receiver
benches at tt (ngspice's ``rusage``). 4596a6e ran gear, trtol 1, tclk/56 and
50 % duty, the next three columns are CI runs at trapezoidal, trtol 7, KLU,
tclk/56 and 40 % duty on the extracted array (b32b62c made the same points
and iterations as b64f21d), and 087ed5e is the CI run at tclk/20 (200 ns at
most) with device bypass and the supply bench without the trim.

============  ==========  =========  =========  =========  =========  =======
Bench         Figure      4596a6e    031db06    e54d9d7    b64f21d    087ed5e
============  ==========  =========  =========  =========  =========  =======
rejection     periods     477        406                              406
rejection     points      151,717    41,633     39,934     40,908     30,105
rejection     iterations  589,932    185,573    180,689    185,269    154,355
centre_gain   periods     832        817                              817
centre_gain   points      270,347    89,969     86,540     88,539     79,930
centre_gain   iterations  1,035,469  390,983    392,734    402,236    375,906
supply        periods     503        430                              120
supply        points      160,726    44,701     42,647     43,690     7,949
supply        iterations  633,334    201,819    193,683    201,258    39,612
wake          periods     1,340      1,201                            1,201
wake          points      414,696    125,887    119,596    122,367    90,297
wake          iterations  1,634,700  567,294    549,788    566,468    470,241
cross_supply  points                            172,840    177,533    131,366
cross_supply  iterations                        804,703    829,295    696,817
============  ==========  =========  =========  =========  =========  =======

That is 309 to 325 points and 1,220 to 1,259 iterations per clock period
before, and 103 to 110 and 457 to 479 in 031db06. The preamplifier added none,
and the 0.42/15 um keepers 2 to 3 %.

A looser truncation error does not pay. At trtol 15 and 30 the counter held in
the twelve reference pairs, but they took only 14 and 21 % fewer time points,
and 37 and 32 of 288 decisions left the reference (up to 0.61 and 2.7 mV from
vth), against 7 at trtol 7 (up to 0.49 mV).

The rows moved little with the drawn array and the keepers. The figures are at
tt, ss_cold and ff_hot. 7dbe137 (schematic array) printed no spread because of
phase errors and no threshold because its run stopped, and the threshold of
b64f21d (tt, no mismatch) is within 0.003 mV of e54d9d7.

================  =================  =================  ====================
Row               7dbe137            031db06            b64f21d
================  =================  =================  ====================
rejection (dB)    21.95/21.94/21.93  21.94/21.97/21.94  21.961/21.965/21.956
spread (dB)       no value           0.030/0.007/0.033  0.029/0.027/0.033
vth at tt (mV)    no value           30.35              within 0.003
================  =================  =================  ====================

CI records
----------

Each run is ``HOME=$(mktemp -d) bash .ci/run`` in a fresh clone on eight
cores, with user time from ``/usr/bin/time -v``. The verdicts are those of
signoff/ortus_wake.toml and signoff/ow_path_array.toml.

=============  ===========  =======  ==========  ==========================
Commit         Wall time    CPU-min  Verdicts    Other runs on the machine
=============  ===========  =======  ==========  ==========================
first circuit  79 min                FAIL
first circuit  2 h 09 min   876                  another machine
7dbe137        1 h 19 min   499      FAIL        five, for part of it
031db06        1 h 19 min   294      FAIL        nine
e923e69        41 min 20 s  249      OPEN, PASS  three
8d3b2a9        1 h 43 min   372      FAIL        up to ten
e54d9d7        51 min 25 s  258      OPEN, PASS  three, for 20 minutes
d015433        40 min 36 s  229      OPEN, PASS  none
b64f21d        37 min 19 s  209      OPEN, PASS  none
e6dd801        41 min 39 s  233      OPEN, PASS  none
b32b62c        46 min 34 s  236      OPEN, PASS  pytest and short Magic runs
087ed5e        22 min 17 s  123      OPEN, PASS  none
bef829a        19 min 55 s  108      OPEN, PASS  none
f84c0ee        38 min 59 s  200      OPEN, PASS  none (slower host)
54f3c50        47 min 22 s  271      OPEN, PASS  none (slower host)
=============  ===========  =======  ==========  ==========================

The first CI failed on centre_gain_match, a measurement fault (0.62, 0.01 and
1.45 dB rerun on its waveforms), 7dbe137 on phase errors in centre_gain, wake
and supply, 031db06 on wake_50mv at ff_hot, sample 1, and 8d3b2a9 on
centre_gain at ss_cold and the DAC settling unit. Every OPEN verdict has its
failing items on signoff/pending (31 of 39 spec items passed for b64f21d and
e6dd801), and every PASS includes a clean DRC, a matched LVS and the caught
layout fault. The path array of e923e69 gave path_array_rejection 21.58, 21.57
and 21.58 dB at tt, ss_cold and ff_hot.

The budget is 200 CPU-minutes for the whole CI, 140 of them for today's two
configurations, so that the model, the logic's benches and the flow have 60.
On two cores a CI lasts about half as many minutes as it takes CPU-minutes,
against CI's 120 minutes. Two CIs of one circuit (b64f21d, e6dd801) differ by
24 CPU-minutes, so compare time points and iterations when the machine's load
differs.

The CIs of f84c0ee and 54f3c50 ran on a slower host (AMD EPYC, eight cores):
their receiver benches made the same 7,231,056 iterations as 087ed5e and
bef829a and gave the same figures, yet the whole CI took 200 and 271
CPU-minutes (12,012 and 16,240 s user), above the 140 of today's two
configurations; at 271, two cores would need about 2 h 15 min, past CI's
120 minutes. cpu_budget is on the pending list.

The CIs of b32b62c and 087ed5e were measured the same way, the second alone on
the machine. Their receiver benches made 9.02 and 7.23 million Newton
iterations in 1.94 and 1.40 million time points. Taking the block benches' run
times, the pytest run and the builds (about 1,700 and 600 CPU-seconds) out of
the user time leaves about 1.38 and 0.94 CPU-ms an iteration. 087ed5e took
7,390 s of user time and 54 s of system time, 123 CPU-minutes, about 1 h 3 min
on two cores. The CI of bef829a (the same circuits and benches, documents
changed) made the same 7.23 million iterations and every figure the same in
6,472 s, 108 CPU-minutes, the machine's rate moving by 12 %. Four changes made
the difference:

- The supply bench measures the running core with the code tied, after 80
  periods of reset and one carrier cycle, instead of after the whole trim
  (201,258 against 39,612 iterations at tt; 22.40 uA in the CI of b32b62c,
  22.42 uA in that of 087ed5e).
- The clock generator bench counts its 80 kHz and recovery runs at the
  receiver benches' setting, keeping gear only for the 720 kHz edge times and
  current (about 1,360 against 318 CPU-seconds for three corners, every
  figure the same).
- The maximum step is tclk/20, at most 200 ns, instead of tclk/56 (19 % fewer
  iterations in the twelve reference records).
- Device bypass, which cut the CPU per iteration by about a third.

The two largest figures moved little with the last two: at tt the wake record's
thresholds by 0.005 mV (31.990 mV at 2.5 ns, 31.995 mV at the new setting,
31.991 mV at the old), and rejection and centre gain by up to 0.034 dB
(rejection 20.43 against 20.46 dB, on this tree at the old setting).

Setting against a 0.2 ns reference
----------------------------------

Short whole-core runs at the benches' setting are compared with gear, trtol 1,
reltol 1e-3 and a 0.2 ns step, with 20 mV tones at fc and 1.25 fc, over 40
clock periods at 720 kHz or 8 at 80 kHz after the release of rst_n. The phase
order was the same in every pair.

==================  =====  ====================  ==============================
Design              Pairs  Same decisions        vout difference
==================  =====  ====================  ==============================
first comparator    9      all                   up to 0.69 mV
preamplifier        9      126 of 128            up to 0.50 mV

keepers 0.42/15 um  12     47 of 48, 234 of 240  0.25 mV at the 80 kHz decision
                                                 that differed
==================  =====  ====================  ==============================

The first comparator's nine pairs (schematic array, code 20) were every corner
at 720 kHz and both duties, tt at 80 kHz and both duties, and ss_cold at
80 kHz and 40 %. The preamplifier's nine (d568f12, extracted array, code 12)
were every corner at 80 kHz and both duties and at 720 kHz and 40 %, and the
keepers' twelve every corner at 80 and 720 kHz and both duties (the 720 kHz,
40 % ones against references of the 0.42/2 um keepers). Decisions that
differed were taken 0.08 to 0.49 mV from vth. While rd floats the first
comparator's vout differed by up to 3 mV, from the trapezoidal rule ringing on
the follower's output (``xmu=0.4`` halved it at 7 % more time points).

A reference takes 0.90 to 1.14 million time points and 3,500 to
4,100 CPU-seconds, against 2,000 to 12,000 points and 14 to 90 CPU-seconds at
the benches' setting. A trim at 0.2 ns is not run.

For the present setting, twelve new references (tree of b32b62c, every corner,
80 and 720 kHz, 40 and 60 % duty, code 12, rst_n released after 44 periods at
720 kHz so that vmid has settled) were compared with candidate settings, and a
case passes only when every differing decision lies within 0.5 mV of vth 2 ns
before the falling edge, 2 ns before the strobe and at the strobe. The phase
order matched in every pair. The iterations and points are those of the
twelve records against tclk/56.

====================================  ============  ==========  ======
Setting (trapezoidal, trtol 7)        Cases passed  Iterations  Points
====================================  ============  ==========  ======
tclk/56 (the earlier setting)         10 of 12      0           0
tclk/40                               10 of 12      -7.9 %      -13 %
tclk/28                               10 of 12      -15 %       -24 %
tclk/20                               11 of 12      -19 %       -30 %
tclk/20, 200 ns at most, bypass       11 of 12      as tclk/20  at 720 kHz
====================================  ============  ==========  ======

Every failing decision is one that tclk/56 also takes the other way, all at
ff_hot and 720 kHz. At 40 % duty the first read after the release of rst_n
carries a 0.53 mV error on path 0 at the benches' tolerances, at every step
from 2 ns to tclk/20 and with trtol 1, gear, reltol 1e-3 or vntol 1e-6 alone;
it decays by 7/8 a carrier cycle and leaves about 0.007 mV by the end of the
trim's wait. At 60 % duty, period 81 has the same vout in both records within
0.006 mV, but the decision differs at -0.36 mV 2 ns before the falling edge
and -0.59 mV at the strobe: the benches' tolerances move the comparator's trip
point by about 0.5 mV at ff_hot. That is past the 0.5 mV of the acceptance rule
for the earlier setting and the present one alike, and it stays on
signoff/pending (setting_reference_ff_hot).

Device bypass (``.option bypass=1``) keeps the same decisions at 720 kHz at
tclk/56 and tclk/20, and cuts the CPU of a record by about a third at the same
iterations (53.4 against 34.7 CPU-s at tt, 720 kHz, tclk/56, both on this tree
at one time). It widens the largest vout difference from the reference from
0.33 to 0.50 mV at tt. With truncation control off (``make steps``'s free
settings) the counter flipped at ff_hot and 80 kHz at steps of 446 and 625 ns
(tclk/28 and tclk/20: 85 and 90 wrong transitions of 2,388) and held at 312 ns
(tclk/40), so the receiver benches cap the step at 200 ns, which binds only
at 80 kHz, where the capped setting passes all six cases.

The wake record at a 2.5 ns step
--------------------------------

``signoff sim signoff/ortus_wake.toml wake --corner tt --samples 0 --at
tmax=2.5e-9`` on d568f12 (time-out raised in a scratch copy) ran the whole
record in 696,269 time points and 1,928,372 iterations, against 119,596 and
549,788 at 24.8 ns, with no solver message and no phase error. trim_done rose
on the same edge (675.625 us).

==================================  ==================  ========
Figure                              24.8 ns (benches)   2.5 ns
==================================  ==================  ========
vth after trim above vmid (mV)      31.980              31.980
quiet output above vmid (mV)        -2.355              -2.352
fires, missed cycles, false wakes   0, 0, 0             0, 0, 0
samples of wake high                3,080               3,080
==================================  ==================  ========

With the 0.42/15 um keepers (12f792f) the record ran again at 2.5 ns at tt and
with samples 1 and 2 at ss_cold and ff_hot, every count 0. Four runs trimmed
to the code of the CI of b64f21d, within 0.005 mV, and ff_hot, sample 1,
trimmed one code higher (vth 37.186 against 32.882 mV).

On the shielded array (tree of 0226e53, the wake deck with the comparator's
output and the code saved) the same five records ran at 2.5 ns and at the
present setting (tclk/20 with bypass). Every run had no phase error, and every
count (fires in the 20 mV tone, missed 50 mV cycles, false wakes) was 0 in
both. The figures are vth after trim and the trip point, above vmid, in mV.

====================  ================  ================
Run                   2.5 ns            present setting
====================  ================  ================
tt                    31.990, 0.305     31.995, 0.333
ss_cold, sample 1     27.212, 1.009     27.217, 1.021
ss_cold, sample 2     35.995, 4.292     35.987, 4.280
ff_hot, sample 1      37.189, 0.920     32.881, 0.929
ff_hot, sample 2      43.483, 4.099     43.484, 4.128
====================  ================  ================

At ff_hot, sample 1, the runs part at the trim's third trial, code 12, whose
tap (half a step low) is the boundary between the codes that end at 19 and
20. At 2.5 ns 10 of its 16 decisions fired, with vout - vth between +0.56 and
+0.99 mV 2 ns before them; at the present setting none fired, at +0.56 to
+1.07 mV. The trip point therefore lies within about 0.5 mV of that boundary,
inside the 0.5 mV by which the setting moves the comparator's trip point at
ff_hot, and the code may land either way, as any comparator with noise would
land it. Both codes meet every wake row (the threshold 36.27 and 31.95 mV
above the trip point), so this difference is not kept as an open item. The
2.5 ns records took 2.03 to 2.15 million iterations each, the present setting
0.47 million.

Gains at the decisions and the shielded read bus
------------------------------------------------

Rejection read where the comparator does not look
  Seen: the CI of b32b62c printed rejection_db 21.96, 21.97 and 21.96 dB at
  tt, ss_cold and ff_hot, a DFT of the whole follower output. Its own records
  sampled 2 ns before each decision give 20.51, 20.55 and 20.46 dB (scratch
  resampling with the present owmeas).
  Cause: for 60 % of each period the read switch is open, rd floats and
  follows vin through the wiring, and the comparator has already decided.
  Fix: every gain is taken from vout 2 ns before each decision against vin by
  a DFT over whole cycles, and a gain window that opens under 40 carrier
  cycles after its tone is refused. The synthetic records of the tests build
  up from the tone's start through the eight-path recursion, and each of four
  slips fails pytest: a continuous DFT of vout (14 tests), a rejection without
  vin (8), a window from the tone's start (16), a centre gain from the output
  alone (2).

Read bus coupled to vin
  Seen: the extracted array held 2.56 fF from rd to vin. At the decisions its
  two sides differed by 0.21 dB at tt (20.21 dB at 1.25 fc, 20.01 dB at
  0.75 fc; ``path_array`` on a scratch build of b32b62c's layout).
  Cause: 41 um of unshielded metal2, 0.8 um apart. While rd floats it follows
  vin, and the next read shares that with C2.
  Fix: a vss metal2 shield between the buses: 0.61 fF, with rd's own wiring at
  12.6 fF (10.9 fF before). The sides are 20.15 and 20.08 dB at tt. Row
  path_array_rd_vin holds the extracted capacitance at 1 fF, because the
  0.5 dB row on the two sides would not see a lost shield at the decisions.

C1 centred with its C2 raised K1
  Seen: with the C1 units in the middle rows, each C1 wire runs beside its own
  path's C2 wire, and that coupling acts as extra C1. Counting it, the
  effective K1 rose from 0.1289 to 0.1304 on average, while its spread
  between paths fell from 1.2 to 0.45 % (sums of the extracted capacitances,
  250 fF a unit). A first placement, with C1 wires beside other paths' wires,
  gave +3.9 % and a 3.6 % spread.
  Fix: none beyond that placement. The rise costs about 0.1 dB of rejection.

The 50 mV tone 18 degrees from a decision at vout
  Seen: in the CI of b32b62c the 50 mV tone peaked at vout 17.99 to 18.48
  degrees from the nearest decision, and the 20 mV tone 3.8 to 4.4 degrees
  off, so the 50 mV rows were about 1.2 mV easier than meant.
  Cause: the tones were placed at vin, and vout at the decisions lags vin by
  about 4.4 degrees at fc (the read-bus sharing).
  Fix: both tones start out_lag = 4.5 degrees earlier, and the post-processing
  refuses a tone that lies more than 1 degree from its place at vout.

The figures before and after, at tt, ss_cold and ff_hot. The first column is
the CI of b32b62c as it printed them, the second the same records sampled at
the decisions by the present owmeas (the array alone from a scratch build of
b32b62c's layout, at tt only), and the third the CI of 087ed5e. Every wake
count was 0 in both CIs.

=============================  ====================  ====================  ====================
Figure                         b32b62c, printed      b32b62c, decisions    087ed5e
=============================  ====================  ====================  ====================
rejection (dB)                 21.96/21.96/21.96     20.51/20.55/20.46     20.46/20.49/20.34
centre-gain spread (dB)        0.029/0.027/0.033     0.037/0.032/0.040     0.050/0.040/0.064
rejection at 0.75 fc (dB)      not measured          not measured          20.02/20.10/19.97
array alone, 1.25 fc (dB)      21.58/21.57/21.58     20.21                 20.17/20.22/20.11
array alone, 0.75 fc (dB)      not measured          20.01                 20.11/20.16/20.01
array, sides apart (dB)        not measured          0.21                  0.058/0.062/0.094
threshold above trip, tt (mV)  34.34                 31.64                 31.66
the same, samples (mV)         31.5-38.2/30.0-35.6/  29.0-35.5/26.2-31.7/  29.1-35.5/26.2-31.7/
                               32.3-39.9             31.9-39.3             32.0-39.4
20 mV tone at vout (deg)       not measured          3.8 to 4.4            0.01 to 0.46
50 mV tone at vout (deg)       not measured          18.0 to 18.5          21.8 to 22.4
=============================  ====================  ====================  ====================

The rejection at 0.75 fc is the smaller of the 90 and 10 kHz runs, the tone
phases are the distance of the peak from the nearest decision over every wake
run, and the array alone at 087ed5e is ``signoff run
signoff/ow_path_array.toml`` on the extracted layout.

Trip point read over whole periods
  Seen: the wake bench averaged vout and vth over whole clock periods, which
  holds the step at read-off and the comparator's kick. In the records of
  b32b62c the threshold stood 34.34 mV above the trip point at tt by that
  average and 31.64 mV at the decisions (29.97 against 26.17 mV at ss_cold,
  sample 1).
  Fix: vout - vmid and vth - vmid are sampled 2 ns before the decisions of
  the quiet window.
