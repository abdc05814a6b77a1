Supply current of the running receiver at fc = 90 kHz
.include $ROOT/spice/ortus_wake.spice
.include $ROOT/spice/ow_coil.spice
.include $ROOT/spice/ow_bench.spice

* analog core with the threshold held at code 20 by kit tie cells
* The trim logic runs in Icarus and draws nothing here, and the code does not
* change the string's current, so the core alone carries the receiver's current.
xdut vdd 0 vin vmid clk_in rst_n fire low low low high low high ow_core
xtie 0 0 vdd vdd high low sky130_fd_sc_hd__conb_1
cfire fire 0 5f

* timing in clock periods from the first edge at t_ramp: rst_n held low until vmid
* has settled through the precharged array, as in the wake bench, then one carrier
* cycle of running before two carrier cycles of measurement
.param fc = 90k q = 10
.param t_ramp = 20u
.param reset_periods = 80
.param t_reset = {t_ramp + (reset_periods + (1 + duty)/2)*tclk}
.param t_measure = {t_ramp + (reset_periods + 9)*tclk}
.param t_stop = {t_measure + 16.5*tclk}
.csparam vdd = {vdd}
.csparam t_measure = {t_measure}
.csparam t_stop = {t_stop}

* quiet coil, cold end at vmid
vquiet emf vmid 0
xcoil emf vin vmid ow_coil fc={fc} q={q}

.save i(vsupply)
.save v(xdut.ph0) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3) v(xdut.ph4) v(xdut.ph5) v(xdut.ph6) v(xdut.ph7)
.tran {tclk/100} {t_stop} 0 {tmax}

.control
set num_threads=1
run
rusage traniter tranpoints
set tran = $curplot
wrdata wave.txt i(vsupply)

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
echo "vdd $&vdd" >> plan.txt
echo "tclk $&tclk" >> plan.txt
echo "duty $&duty" >> plan.txt
echo "t_clock $&t_clock" >> plan.txt
echo "t_reset $&t_reset" >> plan.txt
echo "t_measure $&t_measure" >> plan.txt
echo "t_stop $&t_stop" >> plan.txt
quit
.endc
.end
