Rejection of a tone at 1.25 fc, fc = 90 kHz
.include $ROOT/spice/ortus_wake.spice
.include $ROOT/spice/ow_coil.spice
.include $ROOT/spice/ow_bench.spice

* analog core with the threshold held at code 20 by kit tie cells
xdut vdd 0 vin vmid clk_in rst_n fire low low low high low high ow_core
xtie 0 0 vdd vdd high low sky130_fd_sc_hd__conb_1
cfire fire 0 5f

* timing: both tones from the release of rst_n, 40 cycles to settle, 8 to measure
.param fc = 90k q = 10
.param t_ramp = 20u
.param t_reset = {t_ramp + (7 + (1 + duty)/2)*tclk}
.param t_tone = {t_reset}
.param t_window = {t_tone + 40/fc}
.param t_stop = {t_window + 8/fc}
.csparam t_tone = {t_tone}
.csparam t_window = {t_window}
.csparam t_stop = {t_stop}

* 20 mV at vin from each tone; the coil passes 1.25 fc at 1/|1 - 1.25^2 + j 1.25/q|
.param side = {1/sqrt((1 - 1.5625)**2 + (1.25/q)**2)}
vcentre emfc vmid sin(0 {0.020/q} {fc} {t_tone})
vside emf emfc sin(0 {0.020/side} {1.25*fc} {t_tone})
xcoil emf vin vmid ow_coil fc={fc} q={q}

.save v(vin) v(vmid) v(xdut.vout)
.save v(xdut.ph0) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3) v(xdut.ph4) v(xdut.ph5) v(xdut.ph6) v(xdut.ph7)
.tran {tclk/100} {t_stop} 0 {tmax}

.control
set num_threads=1
run
rusage traniter tranpoints
set tran = $curplot
wrdata wave.txt v(vin) v(vmid) v(xdut.vout)

* Write the phases at 10 points per clock period
let ph0 = v(xdut.ph0)
let ph1 = v(xdut.ph1)
let ph2 = v(xdut.ph2)
let ph3 = v(xdut.ph3)
let ph4 = v(xdut.ph4)
let ph5 = v(xdut.ph5)
let ph6 = v(xdut.ph6)
let ph7 = v(xdut.ph7)
setplot new
set polydegree = 1
let phase_time = t_clock + tclk/10*vector(floor((t_stop - t_clock)*10/tclk) + 1)
setscale phase_time
let ph0 = interpolate({$tran}.ph0)
let ph1 = interpolate({$tran}.ph1)
let ph2 = interpolate({$tran}.ph2)
let ph3 = interpolate({$tran}.ph3)
let ph4 = interpolate({$tran}.ph4)
let ph5 = interpolate({$tran}.ph5)
let ph6 = interpolate({$tran}.ph6)
let ph7 = interpolate({$tran}.ph7)
wrdata phases.txt ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7

echo "fc $&fc" > plan.txt
echo "tclk $&tclk" >> plan.txt
echo "duty $&duty" >> plan.txt
echo "t_clock $&t_clock" >> plan.txt
echo "t_reset $&t_reset" >> plan.txt
echo "t_tone $&t_tone" >> plan.txt
echo "t_window $&t_window" >> plan.txt
echo "t_stop $&t_stop" >> plan.txt
quit
.endc
.end
