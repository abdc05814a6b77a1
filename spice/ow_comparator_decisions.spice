* ow_comparator step and ramp decisions, delay, current and kick (bench part)
* Read after the including deck's transient, on an even time grid.

.control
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
.endc
