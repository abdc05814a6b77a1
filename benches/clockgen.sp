ow_clockgen phases, reset, recovery and supply current

.param per = {1/720k}
.param duty = 0.4
.param first_edge = {per/4}
.param release_clocks = 10
.param release = {first_edge + release_clocks*per + duty*per + (1-duty)*per/2}
.param ramp_start = 0
.param reset_start = 0
.param preset = 0 start = 0
.param b0 = {floor(start) - 2*floor(start/2)}
.param b1 = {floor(start/2) - 2*floor(start/4)}
.param b2 = {floor(start/4) - 2*floor(start/8)}
.param b3 = {floor(start/8) - 2*floor(start/16)}

* Supply ramp; the comparator that loads strobe has its own source
vsupply vdd 0 pwl(0 {ramp_start*vdd} 10u {vdd})
vcomparator vdd_load 0 pwl(0 {ramp_start*vdd} 10u {vdd})
vground vss 0 0

* Clock and reset through 1 kOhm with 5 ns edges; rst_n rises in the middle of a low half
vclk clk_drive 0 pulse(0 {vdd} {first_edge} 5n 5n {duty*per-5n} {per})
rclk clk_drive clk_in 1k
vreset reset_drive 0 pwl(0 {reset_start*vdd} {release} {reset_start*vdd} {release+5n} {vdd})
rreset reset_drive rst_n 1k

xdut vdd vss clk_in rst_n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ phb0 phb1 phb2 phb3 phb4 phb5 phb6 phb7 strobe ow_clockgen

* Switch gates: 30 fF of MIM on every line
xload0 ph0 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xload1 ph1 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xload2 ph2 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xload3 ph3 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xload4 ph4 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xload5 ph5 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xload6 ph6 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xload7 ph7 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xloadb0 phb0 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xloadb1 phb1 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xloadb2 phb2 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xloadb3 phb3 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xloadb4 phb4 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xloadb5 phb5 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xloadb6 phb6 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xloadb7 phb7 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1

* Strobe drives the comparator clock
vloadp load_inp 0 {vdd/2+0.01}
vloadn load_inn 0 {vdd/2}
xstrobeload vdd_load vss load_inp load_inn strobe fire ow_comparator

* Counter start state q3 q2 q1 q0 = start for the recovery runs (all nodes at 0 for the supply-ramp runs)
.ic v(xdut.q0)={preset*b0*vdd} v(xdut.qb0)={preset*(1-b0)*vdd} v(xdut.slave_n0)={preset*(1-b0)*vdd}
.ic v(xdut.master0)={preset*b0*vdd} v(xdut.master_n0)={preset*(1-b0)*vdd}
.ic v(xdut.q1)={preset*b1*vdd} v(xdut.qb1)={preset*(1-b1)*vdd} v(xdut.slave_n1)={preset*(1-b1)*vdd}
.ic v(xdut.master1)={preset*b1*vdd} v(xdut.master_n1)={preset*(1-b1)*vdd}
.ic v(xdut.q2)={preset*b2*vdd} v(xdut.qb2)={preset*(1-b2)*vdd} v(xdut.slave_n2)={preset*(1-b2)*vdd}
.ic v(xdut.master2)={preset*b2*vdd} v(xdut.master_n2)={preset*(1-b2)*vdd}
.ic v(xdut.q3)={preset*b3*vdd} v(xdut.qb3)={preset*(1-b3)*vdd} v(xdut.slave_n3)={preset*(1-b3)*vdd}
.ic v(xdut.master3)={preset*b3*vdd} v(xdut.master_n3)={preset*(1-b3)*vdd}

* Time the 720 kHz edges and current with gear, a tight truncation error and a 7 ns step.
* The 80 kHz run and the recovery runs count at the receiver benches' setting, which is
* what the receiver's own records rely on, at a quarter of the cost.
.option method=gear trtol=1
.options klu

.control
set num_threads=1
save v(vdd) v(clk_in) v(strobe) i(vsupply)
+ v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
+ v(phb0) v(phb1) v(phb2) v(phb3) v(phb4) v(phb5) v(phb6) v(phb7)
+ v(xdut.q0) v(xdut.q1) v(xdut.q2) v(xdut.q3)

* Run each clock: 720 kHz at 40% duty, then 80 kHz at 60% duty
let run = 0
while run < 2
  if run eq 0
    let per = 1/720e3
    let duty = 0.4
    let release_clocks = 10
    echo "run 720 kHz, 40% duty, supply ramp and reset"
  else
    let per = 1/80e3
    let duty = 0.6
    let release_clocks = 1
    echo "run 80 kHz, 60% duty, supply ramp and reset"
    alterparam per = 12.5u
    alterparam duty = 0.6
    alterparam release_clocks = 1
    reset
    option method=trap trtol=7 reltol=2e-3 vntol=1e-5 bypass=1
  end
  let first_edge = per/4
  let release = first_edge + release_clocks*per + duty*per + (1-duty)*per/2
  let first_phase = first_edge + (release_clocks+1)*per
  let stop = first_phase + 24*per
  let step_max = per/200 + run*(200e-9 - per/200)
  tran 0.1n $&stop 0 $&step_max

  let vs = v(vdd)[length(time)-1]
  let vmid = vs/2
  let points = length(time)
  let step = time[1,points-1] - time[0,points-2]

  * Check every line during reset, after the supply has settled
  let window = (time ge 11e-6) * (time le release - 0.1*per)
  let reset_errors = 0
  let k = 0
  while k < 8
    let high = vecmin(v(ph$&k) + (1 - window)*10)
    let low = vecmax(v(phb$&k) * window)
    let reset_errors = reset_errors + (high lt 0.9*vs) + (low gt 0.1*vs)
    let k = k + 1
  end

  * Check the sequence in the middle of every high and low half
  let order_errors = 0
  let strobe_errors = 0
  let m = 0
  while m < 24
    let centre = first_phase + (m + duty/2)*per
    let window = (time ge centre - 0.1*duty*per) * (time le centre + 0.1*duty*per)
    let k = 0
    while k < 8
      let level = mean(v(ph$&k)*window)/mean(window)
      let inverse = mean(v(phb$&k)*window)/mean(window)
      let wanted = (k eq (m - 8*floor(m/8)))
      let order_errors = order_errors + ((level gt vmid) ne wanted) + ((inverse lt vmid) ne wanted)
      let k = k + 1
    end
    let strobe_errors = strobe_errors + ((mean(v(strobe)*window)/mean(window)) gt vmid)
    let centre = first_phase + (m + duty + (1-duty)/2)*per
    let window = (time ge centre - 0.1*(1-duty)*per) * (time le centre + 0.1*(1-duty)*per)
    let strobe_errors = strobe_errors + ((mean(v(strobe)*window)/mean(window)) lt vmid)
    let m = m + 1
  end

  * Add up the time that two or more phases are above mid-supply after release
  let count = 0*time
  let k = 0
  while k < 8
    let count = count + (v(ph$&k) gt vmid)
    let k = k + 1
  end
  let running = (time gt release + 10e-9)
  let overlap = mean(((count ge 2)*running)[0,points-2] * step) * (points-1)

  * Time the edges of the second counter cycle at 10, 50 and 90% of the supply
  let gap_least = 1
  let rise_worst = 0
  let fall_worst = 0
  let skew_worst = 0
  let k = 0
  while k < 8
    let edge_on = first_phase + (8 + k)*per - 20e-9
    let edge_off = first_phase + (8 + k + duty)*per - 20e-9
    let next_on = first_phase + (9 + k)*per - 20e-9
    let times = vector(8)
    let line = 0
    while line < 8
      * line 0 to 3: ph rise at 10/50/90% and ph fall at 50%; 4 to 7: phb fall and rise
      if line lt 3
        let signal = v(ph$&k)
        let start = edge_on
        let level = (0.1 + 0.4*line)*vs
      end
      if line eq 3
        let signal = -v(ph$&k)
        let start = edge_off
        let level = -0.5*vs
      end
      if (line ge 4) and (line lt 7)
        let signal = -v(phb$&k)
        let start = edge_on
        let level = -(0.9 - 0.4*(line - 4))*vs
      end
      if line eq 7
        let signal = -v(ph$&k)
        let start = edge_off
        let level = -0.9*vs
      end
      let above = (signal ge level) * (time gt start)
      let ta = vecmin(time + (1 - above))
      let tb = vecmax(time * (time lt ta))
      let va = mean(signal * (time eq ta)) * points
      let vb = mean(signal * (time eq tb)) * points
      let times[line] = tb + (level - vb) * (ta - tb) / (va - vb)
      let line = line + 1
    end
    let rise = times[2] - times[0]
    let fall = times[6] - times[4]
    let skew = abs(times[5] - times[1])
    let rise_worst = rise_worst + (rise gt rise_worst)*(rise - rise_worst)
    let fall_worst = fall_worst + (fall gt fall_worst)*(fall - fall_worst)
    let skew_worst = skew_worst + (skew gt skew_worst)*(skew - skew_worst)

    * Gap from this phase falling to the next one rising, both at 50%
    let following = k + 1 - 8*floor((k + 1)/8)
    let signal = v(ph$&following)
    let above = (signal ge vmid) * (time gt next_on)
    let ta = vecmin(time + (1 - above))
    let tb = vecmax(time * (time lt ta))
    let va = mean(signal * (time eq ta)) * points
    let vb = mean(signal * (time eq tb)) * points
    let gap = tb + (vmid - vb) * (ta - tb) / (va - vb) - times[3]
    let gap_least = gap_least - (gap lt gap_least)*(gap_least - gap)
    let k = k + 1
  end

  let overlap_ns = overlap*1e9
  let gap_ns = gap_least*1e9
  if run eq 0
    * Average supply current over one counter cycle
    let span = (time ge first_phase) * (time lt first_phase + 8*per)
    let charge = mean(i(vsupply)[0,points-2] * step * span[0,points-2]) * (points-1)
    let idd_ua = -charge/(8*per)*1e6
    let ph_rise_ns = rise_worst*1e9
    let ph_fall_ns = fall_worst*1e9
    let skew_ns = skew_worst*1e9
    echo "reset_errors = $&reset_errors"
    echo "order_errors = $&order_errors"
    echo "strobe_errors = $&strobe_errors"
    echo "overlap_ns = $&overlap_ns"
    echo "gap_ns = $&gap_ns"
    echo "ph_rise_ns = $&ph_rise_ns"
    echo "ph_fall_ns = $&ph_fall_ns"
    echo "ph_phb_skew_ns = $&skew_ns"
    echo "idd_ua = $&idd_ua"
  else
    echo "reset_errors_80k = $&reset_errors"
    echo "order_errors_80k = $&order_errors"
    echo "strobe_errors_80k = $&strobe_errors"
    echo "overlap_ns_80k = $&overlap_ns"
    echo "gap_ns_80k = $&gap_ns"
  end
  let run = run + 1
end

* Start from each of the 16 states with the supply up and rst_n high
alterparam per = 1.38888889u
alterparam duty = 0.5
alterparam ramp_start = 1
alterparam reset_start = 1
alterparam preset = 1
set start = 0
set recover_worst = 0
set recover_mismatch = 0
set recover_late = 0
repeat 16
  alterparam start = $start
  reset
  option method=trap trtol=7 reltol=2e-3 vntol=1e-5 bypass=1
  let per = 1/720e3
  let stop = 14*per
  let step_max = per/20
  tran 0.1n $&stop 0 $&step_max

  * Clocks to the legal cycle from each start, by the state walk of scripts/clockgen_states.py
  compose walk values 0 0 1 0 3 5 3 0 0 2 1 4 0 2 0 0

  * Count every wrong period from the first clock: an illegal state, other than one
  * phase high, or a phase that does not follow a legal previous one
  let vmid = v(vdd)[0]/2
  let wrong = 0
  let late = 0
  let previous = -1
  let m = 0
  while m < 12
    let centre = per/4 + (m + 0.25)*per
    let window = (time ge centre - 0.05*per) * (time le centre + 0.05*per)
    let q0 = (mean(v(xdut.q0)*window)/mean(window)) gt vmid
    let q1 = (mean(v(xdut.q1)*window)/mean(window)) gt vmid
    let q2 = (mean(v(xdut.q2)*window)/mean(window)) gt vmid
    let q3 = (mean(v(xdut.q3)*window)/mean(window)) gt vmid
    let legal = (abs(q0 - q1) + abs(q1 - q2) + abs(q2 - q3)) le 1
    let high = 0
    let phase = -1
    let k = 0
    while k < 8
      let on = (mean(v(ph$&k)*window)/mean(window)) gt vmid
      let high = high + on
      let phase = phase + on*(k + 1)
      let k = k + 1
    end
    let expected = previous + 1 - 8*floor((previous + 1)/8)
    let bad = ((legal eq 0) + (high ne 1) + ((previous ge 0) * (phase ne expected))) gt 0
    let wrong = wrong + bad
    let late = late + bad*(m ge 8)
    let previous = -1 + (bad eq 0)*(phase + 1)
    let m = m + 1
  end
  let walked = walk[$start]
  echo "start $start: $&wrong wrong periods, walk $&walked"
  let worst = $recover_worst + (wrong gt $recover_worst)*(wrong - $recover_worst)
  let mismatch = $recover_mismatch + abs(wrong - walked)
  let late_total = $recover_late + late
  let following = $start + 1
  set recover_worst = "$&worst"
  set recover_mismatch = "$&mismatch"
  set recover_late = "$&late_total"
  set start = "$&following"
end
echo "recover_worst_clocks = $recover_worst"
echo "recover_walk_mismatch = $recover_mismatch"
echo "recover_late_errors = $recover_late"
.endc

.end
