Follower loop gain into the comparator load

* Supplies, clock levels and the untrimmed threshold
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vclock_low clock_low 0 0
vclock_high clock_high 0 {vdd}
vthreshold threshold 0 {vdd/2 + 0.032}

* Each loop is broken at the follower's feedback wire, which vinject shorts, so every copy keeps
* its operating point. The voltage and current copies are the two injections of one loop, so one
* AC run gives the loop gain in each clock state. The read switch and C2 feed every input, and
* 1 Gohm only gives C2 its DC level. Every output carries a comparator and 10 fF of wire.

* Clock low, voltage injection
rread_low_voltage c2_low_voltage in_low_voltage 1meg
c2_low_voltage c2_low_voltage mid 1.75p
rhold_low_voltage c2_low_voltage mid 1g
xfollower_low_voltage vdd 0 in_low_voltage out_low_voltage ow_follower
vinject_low_voltage xfollower_low_voltage.fb out_low_voltage dc 0 ac 1
cwire_low_voltage out_low_voltage 0 10f
xcomparator_low_voltage vdd 0 out_low_voltage threshold clock_low decision_low_voltage ow_comparator

* Clock low, current injection
rread_low_current c2_low_current in_low_current 1meg
c2_low_current c2_low_current mid 1.75p
rhold_low_current c2_low_current mid 1g
xfollower_low_current vdd 0 in_low_current out_low_current ow_follower
vinject_low_current xfollower_low_current.fb out_low_current dc 0 ac 0
iinject_low_current 0 out_low_current dc 0 ac 1
cwire_low_current out_low_current 0 10f
xcomparator_low_current vdd 0 out_low_current threshold clock_low decision_low_current ow_comparator

* Clock high, voltage injection
rread_high_voltage c2_high_voltage in_high_voltage 1meg
c2_high_voltage c2_high_voltage mid 1.75p
rhold_high_voltage c2_high_voltage mid 1g
xfollower_high_voltage vdd 0 in_high_voltage out_high_voltage ow_follower
vinject_high_voltage xfollower_high_voltage.fb out_high_voltage dc 0 ac 1
cwire_high_voltage out_high_voltage 0 10f
xcomparator_high_voltage vdd 0 out_high_voltage threshold clock_high decision_high_voltage ow_comparator

* Clock high, current injection
rread_high_current c2_high_current in_high_current 1meg
c2_high_current c2_high_current mid 1.75p
rhold_high_current c2_high_current mid 1g
xfollower_high_current vdd 0 in_high_current out_high_current ow_follower
vinject_high_current xfollower_high_current.fb out_high_current dc 0 ac 0
iinject_high_current 0 out_high_current dc 0 ac 1
cwire_high_current out_high_current 0 10f
xcomparator_high_current vdd 0 out_high_current threshold clock_high decision_high_current ow_comparator

* Start the outputs at mid-rail and the clocked comparators decided, as they are after
* evaluation (inn above inp, so latch_n low). Without these hints the operating point needs
* gmin stepping and leaves the latches on their balanced point.
.nodeset v(out_low_voltage)={vdd/2} v(out_low_current)={vdd/2} v(out_input)={vdd/2}
.nodeset v(out_high_voltage)={vdd/2} v(xcomparator_high_voltage.latch_n)=0 v(xcomparator_high_voltage.latch_p)={vdd}
.nodeset v(out_high_current)={vdd/2} v(xcomparator_high_current.latch_n)=0 v(xcomparator_high_current.latch_p)={vdd}

* Closed loop, input admittance and supply current
vsource source_input 0 dc {vdd/2} ac 1
rread_input c2_input sense_input 1meg
c2_input c2_input source_input 1.75p
rhold_input c2_input source_input 1g
vsense sense_input in_input dc 0
vmeter vdd vdd_input dc 0
xfollower_input vdd_input 0 in_input out_input ow_follower
cwire_input out_input 0 10f
xcomparator_input vdd 0 out_input threshold clock_low decision_input ow_comparator

* Supply ramp, with the input at half the ramp
vramp ramp 0 pwl(0 0 10u {vdd})
eramp ramp_mid 0 ramp 0 0.5
rread_ramp ramp_mid in_ramp 1meg
xfollower_ramp ramp 0 in_ramp out_ramp ow_follower
cwire_ramp out_ramp 0 10f
xcomparator_ramp ramp 0 out_ramp ramp_mid 0 decision_ramp ow_comparator

.control
set num_threads=1

* Take the supply current, and check that the clocked comparators are decided
op
let idd_ua = i(vmeter)*1e6
let split_voltage_v = v(xcomparator_high_voltage.latch_p) - v(xcomparator_high_voltage.latch_n)
let split_current_v = v(xcomparator_high_current.latch_p) - v(xcomparator_high_current.latch_n)
let comparator_split_v = (split_voltage_v + split_current_v - abs(split_voltage_v - split_current_v))/2
print idd_ua comparator_split_v

* Sweep both clock states
ac dec 50 1 1g

* Combine the two injections of each state
let into_fb_low = -i(vinject_low_current)
let ti_low = (1 - into_fb_low)/into_fb_low
let tv_low = -v(out_low_voltage)/v(xfollower_low_voltage.fb)
let loop_low = (tv_low*ti_low - 1)/(tv_low + ti_low + 2)
let loop_low_db = db(loop_low)
let loop_low_phase = 180/pi*cph(loop_low)

let into_fb_high = -i(vinject_high_current)
let ti_high = (1 - into_fb_high)/into_fb_high
let tv_high = -v(out_high_voltage)/v(xfollower_high_voltage.fb)
let loop_high = (tv_high*ti_high - 1)/(tv_high + ti_high + 2)
let loop_high_db = db(loop_high)
let loop_high_phase = 180/pi*cph(loop_high)

* Measure each state
meas ac ugb_low_hz when loop_low_db=0 fall=1
meas ac phase_low_deg find loop_low_phase at=ugb_low_hz
meas ac gain_low_db find loop_low_db at=10
meas ac ugb_high_hz when loop_high_db=0 fall=1
meas ac phase_high_deg find loop_high_phase at=ugb_high_hz
meas ac gain_high_db find loop_high_db at=10
let margin_low_deg = 180 + phase_low_deg
let margin_high_deg = 180 + phase_high_deg
print margin_low_deg margin_high_deg

* Report the worse state
let phase_margin_deg = (margin_low_deg + margin_high_deg - abs(margin_low_deg - margin_high_deg))/2
let ugb_mhz = (ugb_low_hz + ugb_high_hz - abs(ugb_low_hz - ugb_high_hz))/2e6
let gain_db = (gain_low_db + gain_high_db - abs(gain_low_db - gain_high_db))/2
print phase_margin_deg ugb_mhz gain_db

* Read the input capacitance at 100 kHz
let input_femto = imag(i(vsense)/v(in_input))/(2*pi*frequency)*1e15
meas ac cin_ff find input_femto at=100k

* Ramp the supply and time the start-up
tran 20n 40u
let startup_error_mv = abs(v(out_ramp) - v(in_ramp))*1e3
meas tran startup_s when startup_error_mv=1 fall=last
meas tran settled_error_mv find startup_error_mv at=38u
let startup_us = startup_s*1e6
print startup_us
.endc
.end
