Rejection at 1.25 fc and 0.75 fc by the path array alone, fc = 90 kHz
.include $ROOT/spice/ow_coil.spice
.include $ROOT/build/netlist/ow_follower.spice

* supply ramp and integration of the receiver benches (their clock and reset are not used here)
.include $ROOT/spice/ow_bench.spice

* array read by the follower
xdut vdd 0 vin rd ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phb0 phb1 phb2 phb3 phb4 phb5 phb6 phb7 ow_path_array
xfollower vdd 0 rd vout ow_follower

* estimated wires outside the array: rd to the follower, vout to the comparator with its input
crd rd 0 5f
cvout vout 0 20f

* timing
.param fc = 90k q = 10
.param t_ramp = 1u t_reset = 10u
.param t_phase = {t_reset + tclk}
.param t_tone = {t_phase + 8*tclk}
.param t_window = {t_tone + 40/fc}
.param t_stop = {t_window + 16/fc}
.param high = {duty*tclk - 5n}
.csparam t_phase = {t_phase}
.csparam t_tone = {t_tone}
.csparam t_window = {t_window}
.csparam t_stop = {t_stop}

* mid-rail for the coil's cold end, from the ramped supply so that no junction
* is forward biased while vdd rises
rvmidtop vdd vmid 100k
rvmidbottom vmid 0 100k
cvmid vmid 0 20p

* 20 mV at vin from each tone; the coil passes the side tone at 1/|1 - r^2 + j r/q|.
* One run at each side (r = 1.25, then 0.75): with tones at 0.75 fc, fc and 1.25 fc
* together, 2 fc - 0.75 fc and the mismatch image of 0.75 fc land on 1.25 fc.
.param side_ratio = 1.25
.param side = {1/sqrt((1 - side_ratio**2)**2 + (side_ratio/q)**2)}
vcentre emfc vmid sin(0 {0.020/q} {fc} {t_tone})
vside emf emfc sin(0 {0.020/side} {side_ratio*fc} {t_tone})
xcoil emf vin vmid ow_coil fc={fc} q={q}

* Hold every switch closed until t_reset, as the clock generator does in reset, so that
* the capacitors start at vin. Each phase is a precharge source in series with its pulse.
vprecharge precharge 0 pwl(0 0 {t_ramp} {vdd} {t_reset} {vdd} {t_reset + 5n} 0)
vprechargeb prechargeb 0 pwl(0 0 {t_reset} 0 {t_reset + 5n} {vdd})

* eight phases, ph k high in the high part of clock period k, through 1 kOhm
vph0 drive0 precharge pulse(0 {vdd} {t_phase + 0*tclk} 5n 5n {high} {8*tclk})
vph1 drive1 precharge pulse(0 {vdd} {t_phase + 1*tclk} 5n 5n {high} {8*tclk})
vph2 drive2 precharge pulse(0 {vdd} {t_phase + 2*tclk} 5n 5n {high} {8*tclk})
vph3 drive3 precharge pulse(0 {vdd} {t_phase + 3*tclk} 5n 5n {high} {8*tclk})
vph4 drive4 precharge pulse(0 {vdd} {t_phase + 4*tclk} 5n 5n {high} {8*tclk})
vph5 drive5 precharge pulse(0 {vdd} {t_phase + 5*tclk} 5n 5n {high} {8*tclk})
vph6 drive6 precharge pulse(0 {vdd} {t_phase + 6*tclk} 5n 5n {high} {8*tclk})
vph7 drive7 precharge pulse(0 {vdd} {t_phase + 7*tclk} 5n 5n {high} {8*tclk})
rph0 drive0 ph0 1k
rph1 drive1 ph1 1k
rph2 drive2 ph2 1k
rph3 drive3 ph3 1k
rph4 drive4 ph4 1k
rph5 drive5 ph5 1k
rph6 drive6 ph6 1k
rph7 drive7 ph7 1k

* complements
vphb0 driveb0 prechargeb pulse(0 {-vdd} {t_phase + 0*tclk} 5n 5n {high} {8*tclk})
vphb1 driveb1 prechargeb pulse(0 {-vdd} {t_phase + 1*tclk} 5n 5n {high} {8*tclk})
vphb2 driveb2 prechargeb pulse(0 {-vdd} {t_phase + 2*tclk} 5n 5n {high} {8*tclk})
vphb3 driveb3 prechargeb pulse(0 {-vdd} {t_phase + 3*tclk} 5n 5n {high} {8*tclk})
vphb4 driveb4 prechargeb pulse(0 {-vdd} {t_phase + 4*tclk} 5n 5n {high} {8*tclk})
vphb5 driveb5 prechargeb pulse(0 {-vdd} {t_phase + 5*tclk} 5n 5n {high} {8*tclk})
vphb6 driveb6 prechargeb pulse(0 {-vdd} {t_phase + 6*tclk} 5n 5n {high} {8*tclk})
vphb7 driveb7 prechargeb pulse(0 {-vdd} {t_phase + 7*tclk} 5n 5n {high} {8*tclk})
rphb0 driveb0 phb0 1k
rphb1 driveb1 phb1 1k
rphb2 driveb2 phb2 1k
rphb3 driveb3 phb3 1k
rphb4 driveb4 phb4 1k
rphb5 driveb5 phb5 1k
rphb6 driveb6 phb6 1k
rphb7 driveb7 phb7 1k

.options klu
.save v(vin) v(vmid) v(vout)
.tran {tclk/100} {t_stop} 0 {tclk/56}

.control
set num_threads=1

* upper side
run
rusage traniter tranpoints
wrdata wave.txt v(vin) v(vmid) v(vout)
echo "fc $&fc" > plan.txt
echo "tclk $&tclk" >> plan.txt
echo "duty $&duty" >> plan.txt
echo "t_clock $&t_phase" >> plan.txt
echo "t_tone $&t_tone" >> plan.txt
echo "t_window $&t_window" >> plan.txt
echo "t_stop $&t_stop" >> plan.txt

* lower side
alterparam side_ratio = 0.75
reset
run
rusage traniter tranpoints
wrdata wave_low.txt v(vin) v(vmid) v(vout)
echo "fc $&fc" > plan_low.txt
echo "tclk $&tclk" >> plan_low.txt
echo "duty $&duty" >> plan_low.txt
echo "t_clock $&t_phase" >> plan_low.txt
echo "t_tone $&t_tone" >> plan_low.txt
echo "t_window $&t_window" >> plan_low.txt
echo "t_stop $&t_stop" >> plan_low.txt
quit
.endc
.end
