Supply current after trim at fc = 90 kHz
.include $ROOT/spice/ortus_wake.spice
.include $ROOT/spice/ow_coil.spice
.include $ROOT/spice/ow_bench.spice

* receiver, its logic outputs into their next stage
xdut vdd 0 vin vmid clk_in rst_n wake trim_done code0 code1 code2 code3 code4 ortus_wake
cwake wake 0 5f
cdone trim_done 0 5f
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f

* timing in clock periods from the first edge at t_ramp: rst_n released mid-way
* through a low phase, trim_done on the 392nd edge after it, then 8 whole periods
.param fc = 90k q = 10
.param t_ramp = 20u
.param reset_periods = 14
.param t_reset = {t_ramp + (reset_periods + (1 + duty)/2)*tclk}
.param t_stop = {t_ramp + (reset_periods + 392 + 9.5)*tclk}
.csparam vdd = {vdd}
.csparam t_stop = {t_stop}

* quiet coil, cold end at vmid
vquiet emf vmid 0
xcoil emf vin vmid ow_coil fc={fc} q={q}

.save v(trim_done) i(vsupply)
.save v(xdut.xcore.ph0) v(xdut.xcore.ph1) v(xdut.xcore.ph2) v(xdut.xcore.ph3)
.save v(xdut.xcore.ph4) v(xdut.xcore.ph5) v(xdut.xcore.ph6) v(xdut.xcore.ph7)
.tran {tclk/100} {t_stop} 0 {tmax}

.control
set num_threads=1
run
rusage traniter tranpoints
set tran = $curplot
wrdata wave.txt i(vsupply) v(trim_done)

* Write the phases at 10 points per clock period
let ph0 = v(xdut.xcore.ph0)
let ph1 = v(xdut.xcore.ph1)
let ph2 = v(xdut.xcore.ph2)
let ph3 = v(xdut.xcore.ph3)
let ph4 = v(xdut.xcore.ph4)
let ph5 = v(xdut.xcore.ph5)
let ph6 = v(xdut.xcore.ph6)
let ph7 = v(xdut.xcore.ph7)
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
echo "t_stop $&t_stop" >> plan.txt
quit
.endc
.end
