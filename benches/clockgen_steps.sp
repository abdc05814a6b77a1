ow_clockgen counting at coarse integration steps

* The clock generator alone, with 30 fF of MIM on every output, counting 200 clocks
* at each clock and duty under three integration settings: the receiver benches'
* setting, and trapezoidal and gear with no truncation-error control (trtol 10000),
* where every step is the maximum step, tclk/20 or 200 ns, unless Newton fails.

.param per = {1/80k}
.param duty = 0.4
.param first_edge = 5u

vsupply vdd 0 pwl(0 0 2u {vdd})
vground vss 0 0

* Clock and reset through 1 kOhm with 5 ns edges; rst_n rises in the middle of a low half
vclk clk_drive 0 pulse(0 {vdd} {first_edge} 5n 5n {duty*per-5n} {per})
rclk clk_drive clk_in 1k
vreset reset_drive 0 pwl(0 0 {first_edge + 2.5*per} 0 {first_edge + 2.5*per + 5n} {vdd})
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

xloadstrobe strobe vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1

* Receiver benches' tolerances; method and trtol are set per run below
.option reltol=2e-3 vntol=1e-5 bypass=1
.options klu

.control
set num_threads=1
save v(vdd) v(xdut.q0) v(xdut.q1) v(xdut.q2) v(xdut.q3)
set total = 0
set cases = 0

* Clock and duty: 80 kHz and 720 kHz at 40 and 60 %
foreach freq 80e3 720e3
  foreach duty 0.4 0.6
    let per = 1/$freq
    alterparam per = $&per
    alterparam duty = $duty
    reset

    * Setting: 0 benches', 1 trapezoidal free, 2 gear free
    foreach setting 0 1 2
      if $setting eq 0
        option method=trap trtol=7
      end
      if $setting eq 1
        option method=trap trtol=10000
      end
      if $setting eq 2
        option method=gear trtol=10000
      end
      let per = 1/$freq
      let stop = 5e-6 + 203*per
      let step_max = per/20 - (per/20 gt 200e-9)*(per/20 - 200e-9)
      tran $&step_max $&stop 0 $&step_max
      set tran = $curplot

      * Counter state in the middle of each low half, from the third clock on
      setplot new
      let per = 1/$freq
      let sample = 5e-6 + (vector(200) + 3 + $duty + (1 - $duty)/2)*per
      setscale sample
      let half = interpolate({$tran}.v(vdd))/2
      let b0 = interpolate({$tran}.v(xdut.q0)) gt half
      let b1 = interpolate({$tran}.v(xdut.q1)) gt half
      let b2 = interpolate({$tran}.v(xdut.q2)) gt half
      let b3 = interpolate({$tran}.v(xdut.q3)) gt half
      set low = $curplot

      * Legal Johnson successor: q0 = not q3, the others shift; an illegal state counts too
      let n0 = 1 - b3[0,198]
      let n1 = b0[0,198]
      let n2 = b1[0,198]
      let n3 = b2[0,198]
      let miss = (n0 ne b0[1,199]) + (n1 ne b1[1,199]) + (n2 ne b2[1,199]) + (n3 ne b3[1,199])

      * State again 10 ns before each falling edge: a latch that flips in the high
      * half and is written back at the next edge would pass the low-half samples
      setplot new
      let per = 1/$freq
      let sample = 5e-6 + (vector(199) + 4 + $duty)*per - 10e-9
      setscale sample
      let half = interpolate({$tran}.v(vdd))/2
      let h0 = interpolate({$tran}.v(xdut.q0)) gt half
      let h1 = interpolate({$tran}.v(xdut.q1)) gt half
      let h2 = interpolate({$tran}.v(xdut.q2)) gt half
      let h3 = interpolate({$tran}.v(xdut.q3)) gt half
      let held = (h0 ne {$low}.b0[0,198]) + (h1 ne {$low}.b1[0,198]) + (h2 ne {$low}.b2[0,198]) + (h3 ne {$low}.b3[0,198])
      let wrong = mean(({$low}.miss gt 0) + (held gt 0) gt 0)*199
      echo "clock $freq Hz, duty $duty, setting $setting: $&wrong wrong of 199 transitions"
      let sum_wrong = $total + wrong
      let sum_cases = $cases + 1
      set total = "$&sum_wrong"
      set cases = "$&sum_cases"
    end
  end
end
echo "step_cases = $cases"
echo "step_wrong_transitions = $total"
.endc

.end
