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

Model check fails at -40 C outside signoff
  Cause: a deck run by plain ``ngspice -b`` without ``set ngbehavior=hsa``
  reads the kit's binned models differently; the follower's 2 um PMOS bin
  then had a negative saturation velocity at -40 C and the run stopped in
  the model check. signoff's runs select that compatibility mode.
  Fix: scratch runs outside signoff put ``set ngbehavior=hsa`` in their
  ``.spiceinit``; no result of a run without it is used.

Run parameters not accepted by ``signoff sim --at``
  Cause: signoff sets a name only where the deck holds it alone in braces
  (``{step_end}``); the wake bench used its condition names inside
  expressions only.
  Fix: each such name passes through one ``.param`` line of its own
  (``amp20 = {a20}``), with a comment in the deck saying why.

Whole-receiver run 2.3 times slower than its devices explain
  Cause: ngspice lowers ``trtol`` from 7 to 1 as soon as a deck holds an
  XSPICE A device. The trim bridges are A devices, so every edge of the
  receiver took about twice as many time points. On a 40-clock window the
  iterations fell from 31,612 to 13,888 with the default restored.
  Fix: ``set xtrtol=7`` in the configuration's ngspice start-up lines.

``signoff sim --at`` also ran the rows' own conditions
  Seen: with the cross_supply rows in the configuration, ``signoff sim ...
  wake --at supply_step=-0.01`` started a second run, the rows' conditions
  with supply_step replaced, which took as long as the first.
  Cause: a ``--at`` setting applies to every combination that the rows ask
  for, the rows' ``at`` tables among them.
  Fix: none in the configuration. Stop the second run when only the first
  is wanted; the first run's figures are printed on their own line.

Co-simulation fell behind ngspice
  Seen: a ``wake`` run at tt printed "XSPICE time is behind vtime" and six
  "time reversal in Icarus Shim VPI" errors at 0.6756 ms, the edge on which
  trim_done rises.
  Cause: d_cosim advances Icarus only over accepted steps, and Icarus cannot
  step back. With the default output delay of 1 ns, an output change inside a
  24.8 ns step made d_cosim ask for a shorter step; ngspice shortened it again
  on convergence and ended it before the time that Icarus had reached.
  Fix: the trim logic's outputs follow the clock by 30 ns in simulation, more
  than the benches' longest step at 720 kHz, so d_cosim never cuts a step.
  The logic samples fire on the rising edge and the DAC has eight clocks to
  settle, so the delay changes no decision.

Wake bench timed out at 30 minutes
  Cause: about 1.2 CPU-seconds per clock period with the first blocks, against
  1,300 clock periods in the wake record. See the CPU cost section.
  Fix: the cuts listed there.

Threshold before trim read 89 mV instead of 32 mV
  Cause: at the end of a 20 us reset vmid was still settling, because the
  precharge hangs the 18 pF of the path array on it through the coil.
  Fix: the wake bench holds rst_n low until 80 us.

Counter skipped phases in the whole receiver
  Cause: with trapezoidal integration, trtol 7 or a maximum step of tclk/20,
  the counter's latch nodes rang and flipped between clock edges, so ph0 came
  after 5 or 7 clocks now and then. The filter's gain at fc read -15 dB.
  Fix: the receiver benches integrate with gear at trtol 1 and a maximum step
  of tclk/56 (spice/ow_bench.spice). This costs run time; see below.

Counter skipped phases at the benches' setting
  Cause: in a closed master latch that holds against its input, both the
  master and the slave of bit 2 flipped in the first time step after the
  rising corner of the clock source, 0.4 ns into the edge, before any internal
  clock had moved. The step into that corner was 82 ns (ff_hot, 80 kHz, 40 %
  duty, maximum step tclk/56 = 223 ns). The same clocks failed with reltol
  1e-3, vntol 1e-6, gmin 1e-15, trapezoidal integration and KLU, so the
  tolerances were not the cause.
  Fix: the maximum step is capped at 20 ns (spice/ow_bench.spice), which gave
  no error in 60 clocks of the clock generator at ff_hot and 80 kHz, where
  every other setting gave 6 to 11. The cap changes nothing at 720 kHz, where
  tclk/56 is 24.8 ns. Two circuit changes were tried and dropped: latch
  windows opened 25 to 50 ns after each clock edge (still 1 to 3 errors in 150
  clocks at ff_hot with the benches' setting, and 12 to 49 at tt and ss_cold
  with gear at trtol 7), and a clock source made of a sine through a kit
  buffer, which removed the source corner but made the counter count
  irregularly at the benches' setting.

Centre gain lost 1.3 dB on the first extraction of the path array
  Cause: the outermost phase lines coupled 0.35 to 0.6 fF across open metal2
  into the floating read bus, vin and top1, and kicked rd once per carrier
  cycle (-1.48 dB against -0.20 dB on the schematic).
  Fix: vss metal2 shields between the phase buses and the signal lines;
  -0.41 dB after the fix (``path_array`` bench, extracted).

Condition runs refused by signoff
  Cause: ``signoff sim --at NAME=...`` checks that the deck names
  ``{NAME}`` on its own; a parameter used only inside a longer expression is
  refused.
  Fix: the wake deck copies ``settle_periods`` into a parameter of its own.

Blocks
------

Counter raced through both latches
  Cause: the master and slave transmission gates took complementary clocks one
  inverter apart, so both were open for an instant at each edge and a bit took
  its neighbour's new value (period 6 instead of 8 at tt).
  Fix: non-overlapping latch clocks from two cross-coupled NOR gates, each
  waiting for the other clock to decay through 250 kOhm and 105 fF, and a
  separate inverter driving each slave input.

Comparator held its last decision
  Cause: the NAND SR latch loaded the two StrongARM nodes unequally, by state,
  which moved the trip point by over 10 mV.
  Fix: two equal inverters between each latch node and the SR latch.

Comparator showed false hysteresis
  Cause: at reltol 1e-3, decisions within a few mV were set by solver error.
  Fix: the comparator bench runs at reltol 1e-6. For the receiver benches,
  see the next entry.

Comparator decisions set by the integration step
  Seen: at ff_hot, sample 1 of ``wake`` (tuning capacitor to vmid, before
  the preamplifier), the comparator fired on most decisions of the trim
  trial at code 17, where vout stood 19.8 to 20.5 mV below vth, but in the
  50 mV tone it did not fire 9.8 mV below vth and fired at 13.6 mV below.
  The trim therefore set vth 52.9 mV above the quiet output, where the
  detection needed about 43 mV. The comparator bench at the receiver
  benches' setting (trapezoidal, trtol 7, reltol 2e-3, 24.8 ns maximum
  step) at ff_hot made 6 wrong decisions of 24 (every 2 mV step one way);
  with gear at the same setting it made 13, the 20 mV steps among them, and
  latch_p and latch_n stayed at 0.95 V for 300 ns. At reltol 1e-6 the same
  bench makes none.
  Cause: the latch regenerates with a time constant of tens of ps, far below
  the step. Over a step much longer than that, the trapezoidal rule turns the
  growing difference into one that changes sign at every step, and gear damps
  it, so the side on which the latch settles comes from the step sequence.
  An ideal gain of 10 in front of the latch (a controlled source in a copy of
  the bench) gave no wrong decision and no hysteresis at the coarse setting.
  Fix: a two-stage preamplifier in front of the latch: a low-Vt pair (W 8,
  L 2) and a standard-Vt pair (W 4, L 1), each with 300 um poly loads and a
  poly tail, 85 to 135 V/V across the corners and +-70 mV of input common
  mode, 6.7 to 11.5 uA. The latch now decides on about a hundred times the
  input, and both of its inputs see the same load, so its kick on vth fell
  from 3.5 to 0.8 mV. A first cut with one stage (gain 8 to 15) still made
  one wrong decision at ff_hot and 2 mV of hysteresis at ss_cold at the
  coarse setting. The ``comparator_step`` bench repeats the comparator
  bench at the receiver benches' setting, and two rows hold its wrong
  decisions at 0 and its hysteresis within 0.5 mV. Its input capacitance
  rose from 18 to 60 fF; the follower keeps 66.8 degrees of phase margin at
  ff_hot (``follower_pm``).

Comparator kickback offset
  Cause: the input pair's channel forms in the same nanosecond as the
  decision, which gave +4 mV with a 1 kOhm source.
  Fix: a long-channel standard-Vt pair, 20 fF on each drain and a low-Vt PMOS
  compensation device on each input; within 1.6 mV.

Comparator offset sigma 8.6 mV
  Cause: the kit's low-Vt mismatch is 5.46 mV um, higher than assumed.
  Fix: a 1.68 um2 standard-Vt pair; 4.9 mV sigma from 42 samples at tt.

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

Hot leakage into C1 and C2 above budget
  Cause: each of top1 and top2 had two full NMOS drains and two full PMOS
  drains, 11.9 pA each at ff_hot against the 10 pA budget.
  Fix: top1, top2 and rd each sit in diffusion shared by two gates, and the
  NMOS switches are 0.35 um long to share one gate pitch with the PMOS; 4.7 pA
  at ff_hot with every switch open (a static run on the schematic and on the
  extracted array).

Clock generator
---------------

Closed latches flipped in one time point
  Cause: every latch of the Johnson counter held its state through a minimum
  inverter and a transmission gate, on a bare node of a few fF. At a coarse
  step that holds a switching clock gate, Newton's iterations pass through
  states in which closed latches have flipped, and with one step many times a
  latch's regeneration time the flipped state is also a solution of the
  integration formula, so the run goes on from it. In a rejection run at
  ss_cold, 720 kHz and gear at trtol 7 (weak keepers, no storage capacitors),
  the slave of bit 1 and the master and slave of bit 2 changed in the step of
  580.96 to 584.47 ns after an edge, while both latch clocks were still off:
  the state went from 1000 to 1110, and the run made 28 phase errors in 384
  periods. At the benches' earlier setting (gear, trtol 1, steps up to 20 ns)
  the CI run of the drawn array made 1 to 3 phase errors in each centre-gain
  run and in 4 of 9 wake runs.
  Fix: each latch keeps its state through a weak keeper (0.42/2 um; the
  slave's from an inverter of its own), and each storage node carries 50 fF of
  MIM, written in about 0.5 ns. The table gives the rejection run at ss_cold,
  720 kHz and 40 % duty (``signoff sim``, extracted array), and the
  centre-gain runs, for each latch and setting.

  .. list-table::
     :header-rows: 1

     * - Latches
       - Setting (maximum step)
       - Phase errors
       - Figure
       - CPU-s
     * - weak keepers, bare nodes
       - gear, trtol 1 (min(tclk/56, 20 ns))
       - 0 of 384
       - rejection 21.963 dB
       - 952
     * - weak keepers, bare nodes
       - gear, trtol 7 (tclk/56)
       - 28 of 384
       - none printed
       - 373
     * - weak keepers, bare nodes
       - trapezoidal, trtol 7 (tclk/56)
       - 2 of 384; centre gain at ff_hot 475 of 768
       - none printed
       - 244
     * - weak keepers, 50 fF nodes
       - gear, trtol 7 (tclk/56)
       - 0 of 384
       - rejection 21.959 dB
       - 404
     * - weak keepers, 50 fF nodes
       - trapezoidal, trtol 7 (tclk/56)
       - 0 of 384; centre gain 0 of 768 at ss_cold and at ff_hot
       - rejection 21.966 dB; centre-gain spread 0.007 dB (ss_cold),
         0.033 dB (ff_hot)
       - 247

  The receiver benches now integrate with the trapezoidal rule at trtol 7,
  KLU, and a maximum step of tclk/56; ``set xtrtol=7`` keeps trtol at 7 in
  the decks with XSPICE bridges.
  The keepers were lengthened to 0.42/15 um later; see "Counter fell into
  three-hot states at ss_cold, 80 kHz".

Strobe rose before the read switch was off
  Cause: strobe was one inverter from clk, and the phase lines two gates and a
  30 fF load; at ff_hot the strobe started 0.3 ns before the read switch of
  path 0 was off (``path_transient``, three-cycle run).
  Fix: strobe passes through 100 kOhm of poly and 50 fF of MIM and two
  inverters. At ff_hot, where that delay is shortest, strobe now starts 2.2 ns
  after the read switch of path 0 is off at 90 kHz and 3.0 ns after it at
  10 kHz (``path_transient`` at ff_hot on the extracted array, 48 carrier
  cycles at each fc, with phase_errors 0 in both records; ``signoff sim``
  of the tree committed with the bench's phase check). The same run gives the pedestal left in C2 (-0.21 mV at
  90 kHz, -2.98 mV at 10 kHz), the injection into C1 (0.76 and 0.69 mV) and
  the hot leakage from C2 (-4.99 and -4.93 pA, inside the 10 pA budget).

Counter fell into three-hot states at ss_cold, 80 kHz
  Seen: in the CI run of 8d3b2a9, the 10 kHz record of ``centre_gain`` at
  ss_cold (80 kHz clock, 40 % duty, 382 periods) had 40 phase errors from
  its 67th period on. Three phases were high at once (2, 4 and 7, then
  shifting), about eight times, and the counter recovered to one phase
  within five clocks each time. The 90 kHz record of the same run, and
  every receiver run with the first comparator, had none. Eight-period
  runs of the core at 80 kHz against a 0.2 ns reference had none either.
  Cause: a scratch copy of that run with the counter's latches saved
  repeats the first error at the 67th period. One time point spans the
  whole rising edge of the internal clock (0 to 5.8 ns after the source's
  ramp starts; ngspice set no time point at the ramp's end), and in that
  one step closed latches flipped while their gates were off: master
  latch 2's node fell from 1.62 V to 0.47 V, pulled through its own
  keeper, whose input had already switched. The keeper of 0.42/2 um gives
  about 21 uA at ss_cold (one device at the ss model, -40 C, gate at
  1.62 V, drain at 0.9 V), enough to move the 50 fF node by a volt within
  one such step, so the flipped state is also a solution of the step.
  Before the edge the trapezoidal rule rang on the clock lines by +-1 mV
  from step to step, at the 223 ns maximum step of the 80 kHz clock.
  Fix: keepers of 0.42/15 um, about 3.1 uA in the same one-device test.
  An nfet of L = 20 um gave nan at ss, -40 C and zero bias, so the
  operating point failed; L = 15 does not. Two other changes were tried
  and dropped: keepers switched on only after the other latch clock, with
  and without a second delay (still 1 to 76 wrong transitions in a run at
  some of the settings below), and a dynamic counter without keepers
  (99 wrong of 199 transitions at ff_hot and 80 kHz, from leakage). The
  table counts wrong state transitions of the clock generator alone (30 fF loads,
  200 clocks; scratch runs of the schematic) at every corner, 80 and
  720 kHz, 40 and 60 % duty, 12 runs for each setting. "Free" means
  trtol 10000, so that nearly every step is the maximum step, tclk/56.

  .. list-table::
     :header-rows: 1

     * - Setting
       - Keepers 0.42/2 um
       - Keepers 0.42/15 um
     * - trapezoidal, trtol 7 (benches')
       - 24 (ss_cold: 17 at 80 kHz, 60 %; 7 at 720 kHz, 40 %)
       - 0
     * - trapezoidal, trtol 20
       - 30
       - 0
     * - trapezoidal, trtol 50
       - 9
       - 0
     * - gear, trtol 7
       - 0
       - 0
     * - trapezoidal, free
       - 219
       - 0
     * - gear, free
       - 148
       - 0

  ``make steps`` runs the committed form of these runs
  (benches/clockgen_steps.sp, with the benches' setting and both free
  settings, 30 fF of MIM on every output) at tt, ss_cold and ff_hot:
  0 wrong transitions in each corner's 12 runs of 199 (``signoff sim
  stress/ow_steps.toml clockgen_steps``). The bench counts a transition as
  wrong when it is not the legal Johnson successor, so an illegal state
  counts too, and it does not copy the drawn correction logic.
  The keepers load each latch output with about 110 fF of gate (12.6 um2
  at about 8.5 fF/um2, an estimate), which
  raised the clock generator's current at 720 kHz from 0.98 to 1.09 uA
  at tt (``signoff sim`` of the clockgen bench; 0.71 to 0.81 uA at
  ss_cold, 9.76 to 9.87 uA at ff_hot, where leakage dominates).
  The receiver's own record: ``signoff sim`` of centre_gain at ss_cold on
  this tree gives phase_errors 0 and a centre-gain spread of 0.027 dB
  (-0.459 dB at 10 kHz, -0.486 dB at 90 kHz). Against a 0.2 ns
  reference (scratch runs of ow_core on this tree with the extracted
  array: gear, trtol 1, reltol 1e-3, eight periods after the release with
  20 mV tones at fc and 1.25 fc), the six 80 kHz pairs, every corner at
  40 and 60 % duty, matched in phase order and in 47 of 48 decisions; the other was
  taken at vout - vth = +0.237 mV in the first period after the release,
  where the two runs' vout differ by 0.25 mV, as with the earlier keepers.
  The six 720 kHz pairs (40 periods each) matched in phase order and in
  234 of 240 decisions, the others taken at 0.08 to 0.49 mV from vth; the
  references of the 40 % pairs are those of the earlier keepers, which
  count without error at 0.2 ns.

Conditions after the trim
-------------------------

Supply steps during a carrier fire the comparator
  Seen: ``wake`` at tt (commit 031db06) with the supply stepped down and back
  100 and 200 clocks after trim_done, inside the 20 mV tone: 10 mV gave no
  fire, 20 mV gave 2 fires and 50 mV gave 10. With no carrier, a 50 mV step
  gave no wake. The cause is the one the review gives: vth follows the supply
  at once, the filter's output only with its 64-clock time constant.
  Fix: none in the circuit (a replica path would slow every trim trial to
  about 60 clocks). With the comparator's preamplifier (commit d568f12) the
  same runs gave no fire at 10, 20 and 30 mV, one at 40 mV and 8 at 50 mV.
  The datasheet limits supply steps after the trim to 30 mV while a carrier
  is present, and asks for a new trim after larger changes.

Trimmed at 1.62 V and run at 1.98 V, the 50 mV tone missed cycles
  Seen: ``wake`` at tt with the chain offset set to +18 mV (``offset``),
  trimmed at 1.62 V and the supply raised to 1.98 V 12 clocks after
  trim_done, the tones 500 clocks later: 3 cycles of the 50 mV tone after the
  40th did not fire. With -18 mV, and trimmed at 1.98 V and run at 1.62 V with
  either offset, the 20 mV tone never fired and no 50 mV cycle was missed;
  the 360 mV step itself woke the receiver 124 and 132 times in the runs
  going down, none going up.
  Cause (an estimate from the run's figures, not a separate run): the DAC's
  taps scale with the supply. The trim left vth 46.8 mV above vmid at 1.62 V
  against a trip point 16.2 mV above it; at 1.98 V the tap is about 22 % larger,
  57.2 mV, while the offset does not scale, so vth stands about 41 mV above the
  trip point. The 50 mV tone reaches the decisions at about 0.95 x 0.924 of
  its peak (centre gain, and the peak midway between two decisions), 44 mV,
  which leaves about 3 mV for the comparator's offset and kick.
  Fix, in part: the comparator's preamplifier (see "Comparator decisions set
  by the integration step"). The taps still scale with the supply. The same
  four runs with it (``signoff sim``, tree of
  d568f12) missed no 50 mV cycle and had no fire in the 20 mV tone. In the
  failing case the threshold stood 41.5 mV above the quiet output at
  1.98 V, averaged over the 100 clocks before the tones, against about
  44 mV of tone at the decisions, so about 2 mV of margin is left. The
  360 mV step down woke the receiver 129 times (+18 mV) and 113 times
  (-18 mV); the step up woke it none. The failing case is kept as the rows
  cross_supply_50mv, cross_supply_20mv, cross_supply_quiet and
  cross_supply_phase_errors at tt. The datasheet still asks for a new trim
  after a supply change.

A 25 mV field at fc during the trim
  Seen: ``wake`` at tt with ``trim_field=0.025``: the post-processing
  stopped because vmid still rang by 0.135 mV over the threshold window
  after the field ended (the limit is 0.1 mV). Counted on that run's
  waveforms with the post-processing's own decision sampling, the run had no
  wake before the tones, no fire in the 20 mV tone and no missed 50 mV cycle;
  vth four clocks after trim_done was 31.6 mV above vmid, against a
  28.0 mV average without the field, one code higher. With the
  comparator's preamplifier (commit d568f12) the run stopped in the same
  place. Run again by the same post-processing with its vmid limit raised
  to 1 mV, it gave no wake before the tones, no fire in the 20 mV tone and
  no missed 50 mV cycle, with the threshold 26.3 mV above the quiet output
  against 34.3 mV without the field, two codes lower.

Wake runs stopped with "Timestep too small" on voffset
  Seen: runs stopped at clock edges with the worst error on the branch
  current of voffset: in the CI run of the drawn array at tt (0.681 ms) and at
  ss_cold (samples 1 and 3), and at tt with a 2.5 ns maximum step (0.526 ms,
  ``--at tmax=2.5e-9``). No run at the present setting has stopped (the ten
  wake runs of the CI run of 031db06 and nine condition runs).
  Cause, suspected: voffset sits between the coil's cold end and vmid, so its
  branch current carries the tuning capacitor's current, whose spikes at every
  switch edge must converge to 1 pA.
  Fix: the tuning capacitor returns to vmid, and the offset and field
  sources stay in the EMF chain, which carries only the inductor's current.
  A tt run with that change, a 2.5 ns maximum step and the record cut at
  0.56 ms passed the point where the bench had stopped, with no phase error
  in 308 periods. The whole record at tt with a 2.5 ns maximum step then
  ran to its end (tree of d568f12, see "The wake record at a 2.5 ns step").

Trims spread more widely than the step allows
  Seen: in the CI run of 031db06 the threshold after the trim stood 26.9 to
  52.8 mV above the quiet follower output across the wake runs, against 29.2
  to 33.5 mV in the runs of 7dbe137 that finished. At ff_hot, sample 1, it
  stood at 52.8 mV (33.5 mV in the earlier run of the same sample), and two
  cycles of the 50 mV tone after the 40th did not fire (wake_50mv).
  Cause: comparator decisions taken on a few mV at the coarse step were set
  by the solver (see "Comparator decisions set by the integration step"):
  at ff_hot, sample 1, the trim trial at code 17 fired with vout about 20 mV
  below vth, while the 50 mV tone needed vout within about 12 mV of it.
  Fix: the comparator's two-stage preamplifier (same entry). With it,
  ``wake`` at tt and ff_hot, without mismatch and with samples 1 and 2
  (``signoff sim --samples 2``, extracted array, tree of d568f12), left the
  threshold 31.6 to 39.9 mV above the quiet output (32.3 mV at ff_hot,
  sample 1), met every row, and had no phase error and no solver message.

Crossing corners
----------------

``make crossings`` ran each block's bench at the four crossing corners of
crossings/ow_crossings.toml on commit 301f8d4 (``signoff sim``, schematics,
54 CPU-minutes). Every project row of those benches was met at every crossing
corner; nothing failed.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, -40 C, 1.98 V
     - ff, 125 C, 1.62 V
     - ss, -40 C, 1.62 V, passives low
     - ff, 125 C, 1.98 V, passives high
   * - follower phase margin (deg)
     - 74.5
     - 68.3
     - 67.6
     - 75.2
   * - sample / share / read switch (kOhm)
     - 11.5 / 15.6 / 13.0
     - 11.7 / 16.6 / 13.6
     - 42.1 / 61.5 / 49.0
     - 7.5 / 10.0 / 8.4
   * - read bus (fF), centre gain G
     - 28.3, 0.968
     - 28.1, 0.960
     - 31.8, 0.954
     - 27.3, 0.969
   * - DAC tap to vth (kOhm), settling (mV), current (uA)
     - 83, 0.114, 3.11
     - 51, 0.061, 3.14
     - 366, 0.113, 3.40
     - 26, 0.083, 3.02
   * - clock: order errors, worst recovery (periods), walk mismatch
     - 0, 5, 0
     - 0, 5, 0
     - 0, 5, 0
     - 0, 5, 0
   * - comparator: errors, delay (ns), offset (mV)
     - 0, 8.1, 1.75
     - 0, 8.1, -0.25
     - 0, 18.0, 0.25
     - 0, 5.6, -0.25

With the keepers of 0.42/15 um, the clock generator's bench was run again
at the four crossing corners (``signoff sim crossings/ow_crossings.toml
clockgen`` on commit 12f792f): order errors 0, worst recovery 5 periods,
walk mismatch 0 at each, as above; its current at 720 kHz was 1.12, 5.24,
0.67 and 11.04 uA in the table's order.

CPU cost
--------

The cost of the whole receiver per clock period was measured on 100-period
runs at tt (``signoff sim`` on a copy of the wake bench cut to 100 clocks after
reset), and on the receiver benches of the CI run.

.. list-table::
   :header-rows: 1

   * - State of the design
     - CPU-s per clock period
   * - First cut: 455-resistor DAC string, nrd and nrs on every device,
       trtol forced to 1 by the XSPICE bridges, trapezoidal
     - 1.35
   * - 83-resistor string, nrd and nrs at 0 in the clock generator, DAC and
       path array, reltol 2e-3, maximum step tclk/20
     - 0.68
   * - The same with trtol 7 restored by xtrtol (a wake run of 1,300 clock
       periods, four runs sharing the cores; the counter skipped phases)
     - 0.62
   * - Gear at trtol 1, needed for a counter that never skips (CI run, eight
       ngspice runs sharing eight cores)
     - 1.54

The last figure is above the 0.6 limit of the plan. The transistor count of
the digital parts was cut first as the plan asks (DAC string 467 to 83
resistors, two internal nodes fewer on every logic device), but the clock
generator's latches need gear at trtol 1, which took back more than those cuts
gave. The wake record is 1,340 clock periods, so a wake run takes about 35
minutes in CI. The next cuts are a clock generator that is robust at trtol 7
and a shorter ramp and reset in the wake bench.

CI wall time
------------

``HOME=$(mktemp -d) bash .ci/run`` in a fresh clone, on eight cores, took 79
minutes (00:54 to 02:13; the spec check alone 4,466 s) against the 30-minute
aim. Ten wake runs of about 37 minutes each dominate it. That run ended
SIGNOFF FAIL on one item: centre_gain_match printed no value, because the tone
window ended a rounding error past the record. Every other failing item was
on signoff/pending, and the follower fault was caught. The measurement was
fixed afterwards (its post-processing, rerun on that run's own waveforms, gives
0.62, 0.01 and 1.45 dB); the whole CI was not run again.

CI of the drawn array and the phase checks
------------------------------------------

``HOME=$(mktemp -d) bash .ci/run`` in a fresh clone on eight cores took
1 h 19 min wall and 29,945 s user time (499 CPU-minutes, ``/usr/bin/time -v``),
against 876 CPU-minutes for the first circuit's CI. Five other ngspice runs
shared the machine for part of that time. It ended SIGNOFF FAIL: the centre-gain,
wake and supply runs showed phase errors, so they printed no other figure. Those
rows are now in signoff/pending.

CI after the counter fix
------------------------

``HOME=$(mktemp -d) bash .ci/run`` in a fresh clone of 031db06, on eight
cores, took 1 h 19 min wall and 17,619 s user time (294 CPU-minutes,
``/usr/bin/time -v``). Nine other ngspice runs (the condition runs, the
crossings and the 0.2 ns references) shared the machine for most of it, so
the wall time is longer than the CI alone would take. The first circuit's
fresh-clone CI took 876 CPU-minutes, and the CI of the drawn array (7dbe137)
499; this one takes 34 % of the first. The budget is 200 CPU-minutes for the
whole CI once everything is built, 140 of them for the receiver's
configuration: this CI is 94 CPU-minutes above the whole budget before the
model and the logic's checks are added, and on two cores it would take about
2 h 27 min (294 / 2 minutes), past CI's 120 minutes (signoff/pending,
cpu_budget). Ten wake runs of about 20 CPU-minutes each are two thirds of it.

That run ended SIGNOFF FAIL on one item, wake_50mv at ff_hot, sample 1 (see
Trims spread more widely than the step allows); it is now on signoff/pending.
Every other row of the receiver was met, with no phase error in any run. The
layout configuration did not run, because make stops at the first failing
``signoff run``.

The next fresh-clone CI, of e923e69 (the same circuits and benches, with that
item on signoff/pending), ran both configurations: 41 min 20 s wall with
three other ngspice runs on the machine, and 14,919 s user time
(249 CPU-minutes, 28 % of the first circuit's 876). It ended SIGNOFF OPEN on
signoff/ortus_wake.toml, with the same figures as the run of 031db06, and
SIGNOFF PASS on signoff/ow_path_array.toml: drc clean, lvs matched, the
layout fault caught, and path_array_rejection 21.58, 21.57 and 21.58 dB at
tt, ss_cold and ff_hot on the extracted array. That CI is 49 CPU-minutes above
the 200-minute budget, and on two cores it would take about 2 h 5 min
(249 / 2 minutes), still past CI's 120 minutes.

The fresh-clone CI of 8d3b2a9 (the comparator's preamplifier and the
cross_supply rows) took 1 h 43 min wall and 22,340 s user time
(372 CPU-minutes) with up to ten other ngspice runs on the eight cores, and
ended SIGNOFF FAIL on centre_gain at ss_cold (phase errors, see "Counter fell
into three-hot states at ss_cold, 80 kHz") and on the DAC settling error,
which now reads 0 to 0.001 mV and is declared as printed in mV. The CI of
e54d9d7, with those items on signoff/pending, took 51 min 25 s wall and
15,457 s user time (258 CPU-minutes), with three 0.2 ns reference runs
sharing the machine for its first 20 minutes. It ended SIGNOFF OPEN on
signoff/ortus_wake.toml and SIGNOFF PASS on signoff/ow_path_array.toml.
That is 58 CPU-minutes above the 200-minute budget, about 2 h 9 min on two
cores (258 / 2 minutes), past CI's 120 minutes (signoff/pending,
cpu_budget). The time points and iterations per bench at tt did not grow
with the preamplifier (wake 119,596 and 549,788 against 125,887 and
567,294; rejection 39,934 and 180,689; centre_gain 86,540 and 392,734;
supply 42,647 and 193,683). The cross_supply run adds 172,840 points and
804,703 iterations, the longest single run of the CI.
The fresh-clone CI of d015433 (the same circuits, benches and rows as
e54d9d7), alone on the eight cores, took 40 min 36 s wall and 13,765 s user
time (229 CPU-minutes), about 1 h 55 min on two cores, and ended SIGNOFF
OPEN and SIGNOFF PASS with exit 0.
The fresh-clone CI of b64f21d (keepers of 0.42/15 um; centre_gain at
ss_cold back on its rows), alone on the eight cores, took 37 min 19 s wall
and 12,529 s user time (209 CPU-minutes), about 1 h 45 min on two cores
(209 / 2 minutes), and ended SIGNOFF OPEN on signoff/ortus_wake.toml (31 of
39 spec items passed, every other one on signoff/pending) and SIGNOFF PASS
on signoff/ow_path_array.toml, with exit 0. It is 9 CPU-minutes above the
200-minute budget, with the model and the logic's checks still to add. The
weaker keepers cost the receiver benches 2 to 3 % more time points and
iterations at tt (wake 122,367 and 566,468; rejection 40,908 and 185,269;
centre_gain 88,539 and 402,236; supply 43,690 and 201,258; cross_supply
177,533 and 829,295), so the lower user time comes from the machine, not
the circuit. Against the CI of e54d9d7 (the circuits of d015433), the
rejection moved by at most 0.005 dB (21.961, 21.965 and 21.956 dB at tt,
ss_cold and ff_hot), the centre-gain spread not at all in its third
decimal (0.029 and 0.033 dB at tt and ff_hot), the thresholds of the wake
runs by at most 0.003 mV, and the supply current rose by 0.1 uA;
centre_gain at ss_cold now prints 0.027 dB.
The fresh-clone CI of e6dd801 (the same circuits, benches and rows; only
documents and pending reasons changed) took 41 min 39 s wall and 13,968 s
user time (233 CPU-minutes), alone on the same machine, and ended SIGNOFF
OPEN (31 of 39 spec items) and SIGNOFF PASS with exit 0. Two CIs of one
circuit thus took 209 and 233 CPU-minutes, 9 and 33 above the budget,
about 1 h 45 min and 1 h 57 min on two cores.

A looser truncation error does not pay. With the 0.42/15 um keepers the
counter held at trtol 15 and 30 in the same twelve reference pairs (no
phase error), but the pairs took only 14 and 21 % fewer time points in
all, and the comparator's decisions left the reference: 37 of 288
differed at trtol 15 (at up to 0.61 mV from vth) and 32 at trtol 30 (up
to 2.7 mV), against 7 at trtol 7 (up to 0.49 mV). The receiver benches
stay at trtol 7.

Time points and Newton iterations of the receiver benches at tt, from
ngspice's ``rusage`` (before: 4596a6e, gear at trtol 1, maximum step tclk/56,
50 % duty, ``signoff sim``; after: the CI run of 031db06, trapezoidal at
trtol 7, KLU, tclk/56, 40 % duty, extracted array):

.. list-table::
   :header-rows: 1

   * - Bench
     - Clock periods, before / after
     - Time points, before / after
     - Iterations, before / after
     - Per clock period, before / after
   * - rejection
     - 477 / 406
     - 151,717 / 41,633
     - 589,932 / 185,573
     - 318 and 1,237 / 103 and 457
   * - centre_gain (two runs)
     - 832 / 817
     - 270,347 / 89,969
     - 1,035,469 / 390,983
     - 325 and 1,245 / 110 and 479
   * - supply
     - 503 / 430
     - 160,726 / 44,701
     - 633,334 / 201,819
     - 320 and 1,259 / 104 and 469
   * - wake
     - 1,340 / 1,201
     - 414,696 / 125,887
     - 1,634,700 / 567,294
     - 309 and 1,220 / 105 and 472

The figures of the same benches, side by side (schematic array before,
extracted array after; the before column is the landing's CI run of
4596a6e, 50 % duty, and the CI run of 7dbe137 where it gave a value):

.. list-table::
   :header-rows: 1

   * - Row
     - Before (tt / ss_cold / ff_hot)
     - After (tt / ss_cold / ff_hot)
   * - rejection (dB)
     - 21.95 / 21.94 / 21.93 (7dbe137)
     - 21.94 / 21.97 / 21.94
   * - centre-gain spread (dB)
     - no value (phase errors, 7dbe137)
     - 0.030 / 0.007 / 0.033
   * - threshold after trim above the quiet output, tt without mismatch (mV)
     - no value (the run stopped, 7dbe137)
     - 30.35

Setting against a 0.2 ns reference
----------------------------------

Short whole-core runs (the analog core with tones of 20 mV at fc and
1.25 fc, 40 clock periods at 720 kHz and 8 at 80 kHz after the release of
rst_n) at the benches' setting and with gear, trtol 1, reltol 1e-3 and a
0.2 ns maximum step, at each corner and at 40 and 60 % duty.

With the first comparator (schematic array, DAC code 20), nine pairs were
compared: every corner at 720 kHz and both duties, tt at 80 kHz and both
duties, and ss_cold at 80 kHz and 40 %. The phase order and every comparator
decision were the same in each pair; vout differed by at most 0.69 mV just
before the read switch opened, and by up to 3 mV while rd floats after it,
where the trapezoidal rule rings on the follower's output (``xmu=0.4``
halved that at 7 % more time points).

With the comparator's preamplifier (tree of d568f12, extracted array, DAC
code 12 so that vth sits near vmid and decisions go both ways), nine pairs
were run: every corner at 80 kHz and both duties, and every corner at
720 kHz and 40 %. The phase order was the same in all nine, with no phase
error in either run, and 126 of the 128 decisions were the same. The two
that differed were taken on 0.24 mV (tt, 80 kHz, 60 %, the first period
after the release) and 0.14 mV (ss_cold, 720 kHz, 40 %) in the reference,
where vout differed by 0.23 and 0.15 mV; vout differed by at most 0.50 mV
in any pair. The 80 kHz references took 1.14 million time points and 3,500
to 4,100 CPU-seconds each, the 720 kHz ones 0.90 million and about 4,100,
against 2,000 and 12,000 points and 14 to 90 CPU-seconds at the benches'
setting. The three pairs at 720 kHz and 60 % were not run with this
comparator, and the trimmed code was compared only against a 2.5 ns wake
run (see below); both stay on signoff/pending (counter_setting_reference).

The wake record at a 2.5 ns step
--------------------------------

``signoff sim signoff/ortus_wake.toml wake --corner tt --samples 0 --at
tmax=2.5e-9`` on the tree of d568f12 (extracted array, the time-out raised in
a scratch copy of the configuration) ran the whole record, 696,269 time
points and 1,928,372 iterations against 119,596 and 549,788 at the benches'
24.8 ns, with no solver message and no phase error. trim_done rose on the
same edge (675.625 us), the thresholds matched the run at the benches'
setting within 0.003 mV, and every count was the same:

.. list-table::
   :header-rows: 1

   * - Figure
     - 24.8 ns (benches)
     - 2.5 ns
   * - vth after trim above vmid (mV)
     - 31.980
     - 31.980
   * - quiet output above vmid (mV)
     - -2.355
     - -2.352
   * - fires in the 20 mV tone, missed 50 mV cycles, false wakes
     - 0, 0, 0
     - 0, 0, 0
   * - samples of wake high (40 a clock period)
     - 3,080
     - 3,080

With the keepers of 0.42/15 um the record was run again at a 2.5 ns step
(``signoff sim ... wake --at tmax=2.5e-9`` on commit 12f792f, time-out raised
in a scratch copy of the configuration): at tt without mismatch, and samples
1 and 2 at ss_cold and ff_hot. Every run had no phase error and no solver
message, and every count (fires in the 20 mV tone, missed 50 mV cycles,
false wakes) was 0 in both settings. Four runs trimmed to the same code as
the CI run of b64f21d, with thresholds within 0.005 mV. At ff_hot,
sample 1, the 2.5 ns run trimmed one code higher: vth after trim 37.186 mV
against 32.882 mV (36.58 against 32.28 mV above the trip point). The code
rests on a comparator decision during the trim, and the benches' setting
moves vout by up to about 0.5 mV against a fine step (the reference pairs
above), so a trip point that close to a decision level can land either
way. Both thresholds meet every wake row; the difference stays on
signoff/pending (counter_setting_reference).

