ow_comparator decisions, delay, offset, current and input capacitance, driven by the follower and the DAC

.param per = {1/720k}
.param vcm = {vdd/2}
.param clk_dc = 0
.param inp_dc_mv = 0
.param ac_inp = 0
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* Follower and DAC on a supply of their own, so that idd_ua is the comparator's
vreference ref 0 {vdd}

* Strobe from a 1 kOhm driver with 1 ns edges, high for half a period
vclk clk_drive 0 dc {clk_dc*vdd} pulse(0 {vdd} {per/2} 1n 1n {per/2-1n} {per})
rclk clk_drive clk 1k

* Follower input: steps of +-2 and +-20 mV held for two decisions each, then a ramp up and down
* of 0.5 mV per decision.
* Every step lands in the middle of the reset half, a quarter period before the next decision.
vinp inp_drive 0 dc {vcm+inp_dc_mv*1m} ac {ac_inp}
+ pwl(0 {vcm+20m}
+ {2.25*per} {vcm+20m} {2.25*per+5n} {vcm-20m}
+ {4.25*per} {vcm-20m} {4.25*per+5n} {vcm+2m}
+ {6.25*per} {vcm+2m} {6.25*per+5n} {vcm-2m}
+ {8.25*per} {vcm-2m} {8.25*per+5n} {vcm+20m}
+ {10.25*per} {vcm+20m} {10.25*per+5n} {vcm+2m}
+ {12.25*per} {vcm+2m} {12.25*per+5n} {vcm-20m}
+ {14.25*per} {vcm-20m} {14.25*per+5n} {vcm-2m}
+ {16.25*per} {vcm-2m} {16.25*per+5n} {vcm+2m}
+ {18.25*per} {vcm+2m} {18.25*per+5n} {vcm+20m}
+ {20.25*per} {vcm+20m} {20.25*per+5n} {vcm-2m}
+ {22.25*per} {vcm-2m} {22.25*per+5n} {vcm-20m}
+ {24.25*per} {vcm-20m} {24.25*per+5n} {vcm-12.125m}
+ {73*per} {vcm+12.25m}
+ {122*per} {vcm-12.25m})
rinp inp_drive follower_in 1k
xfollower ref vss follower_in inp ow_follower
cinp inp vss 10f

* Threshold from the DAC at code 12 (mid-rail tap), trim low, with its own decoupling
xtie vss vss ref ref high low sky130_fd_sc_hd__conb_1
xdac ref vss low low high high low low inn vmid ow_dac
cinn inn vss 10f

* Probe the input current for the capacitance
vprobe inp inp_pin 0
xdut vdd vss inp_pin inn clk out ow_comparator

* Start the SR latch set, and in the latched evaluation state start latch_p low
.nodeset v(xdut.out_q)={vdd} v(xdut.out_qb)=0 v(xdut.latch_p)={(1-clk_dc)*vdd} v(xdut.latch_n)={vdd}

* Decisions 2 mV from the trip point need tight tolerances; at the default reltol the
* solver's own error shows up as millivolts of false hysteresis.
.option reltol=1e-6 vntol=1e-8 abstol=1e-14

.control
set num_threads=1
save v(vdd) v(clk) v(inp) v(inn) v(out) i(vsupply)
let per = 1/720e3
let stop = 122.5*per
tran 0.5n $&stop 0 5n

let vs = v(vdd)[0]
let vmid = vs/2
let points = length(time)
let out_level = v(out)
let out_inverse = -v(out)

* Expected sign of each step decision
compose overdrive values 20 20 (-20) (-20) 2 2 (-2) (-2) 20 20 2 2 (-20) (-20) (-2) (-2) 2 2 20 20 (-2) (-2) (-20) (-20)

* Check the step decisions and time each change of out
echo "checking 24 step decisions"
let errors = 0
let delay_worst = 0
let previous = 0
let n = 0
while n < 24
  let window = (time ge (n+0.75)*per) * (time le (n+1.4)*per)
  let decided = (mean(out_level*window)/mean(window)) gt vmid
  let wanted = overdrive[n] gt 0
  if decided ne wanted
    let errors = errors + 1
    echo "wrong decision $&n"
  end
  if (n gt 0) and (wanted ne previous)
    let start = (n+0.5)*per - 2e-9
    let above = (v(clk) ge vmid) * (time gt start)
    let ta = vecmin(time + (1 - above))
    let tb = vecmax(time * (time lt ta))
    let va = mean(v(clk) * (time eq ta)) * points
    let vb = mean(v(clk) * (time eq tb)) * points
    let clk_edge = tb + (vmid - vb) * (ta - tb) / (va - vb)
    if wanted
      let signal = out_level
      let level = 0.9*vs
    else
      let signal = out_inverse
      let level = -0.1*vs
    end
    let above = (signal ge level) * (time gt clk_edge)
    let ta = vecmin(time + (1 - above))
    let tb = vecmax(time * (time lt ta))
    let va = mean(signal * (time eq ta)) * points
    let vb = mean(signal * (time eq tb)) * points
    let settled = tb + (level - vb) * (ta - tb) / (va - vb)
    let delay = settled - clk_edge
    if delay gt delay_worst
      let delay_worst = delay
    end
  end
  let previous = wanted
  let n = n + 1
end

* Count ramp decisions on each side of the trip point
echo "counting 98 ramp decisions"
let low_rising = 0
let high_falling = 0
let n = 24
while n < 122
  let window = (time ge (n+0.75)*per) * (time le (n+1.4)*per)
  let decided = (mean(out_level*window)/mean(window)) gt vmid
  if n lt 73
    let low_rising = low_rising + (1 - decided)
  else
    let high_falling = high_falling + decided
  end
  let n = n + 1
end
let trip_rising = -12 + (low_rising - 0.5)*0.5
let trip_falling = 12 - (high_falling - 0.5)*0.5

* Average supply current and peak kickback on the threshold over the steps
let span = (time ge per) * (time lt 24*per)
let step = time[1,points-1] - time[0,points-2]
let charge = mean(i(vsupply)[0,points-2] * step * span[0,points-2]) * (points-1)
let idd = -charge/(23*per)
let kick = vecmax(abs(v(inn) - vmid)*span)

let delay_ns = delay_worst*1e9
let idd_ua = idd*1e6
let offset_mv = (trip_rising + trip_falling)/2
let hysteresis_mv = trip_rising - trip_falling
let inn_kick_mv = kick*1e3
echo "errors = $&errors"
echo "delay_ns = $&delay_ns"
echo "idd_ua = $&idd_ua"
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "inn_kick_mv = $&inn_kick_mv"

* Input capacitance of inp in reset and, latched high, in evaluation
echo "input capacitance in reset"
alterparam ac_inp = 1
reset
ac lin 1 1meg 1meg
let cin_reset_ff = abs(imag(i(vprobe)))/(2*pi*1e6)*1e15
echo "cin_reset_ff = $&cin_reset_ff"
echo "input capacitance in evaluation"
alterparam clk_dc = 1
alterparam inp_dc_mv = 20
reset
ac lin 1 1meg 1meg
let cin_eval_ff = abs(imag(i(vprobe)))/(2*pi*1e6)*1e15
echo "cin_eval_ff = $&cin_eval_ff"
.endc

.end
