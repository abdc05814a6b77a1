Centre gain and lower-side rejection at fc = 90 kHz and 10 kHz
.include $ROOT/spice/ortus_wake.spice
.include $ROOT/spice/ow_coil.spice
.include $ROOT/spice/ow_bench.spice

* analog core with the threshold held at code 20 by kit tie cells
xdut vdd 0 vin vmid clk_in rst_n fire low low low high low high ow_core
xtie 0 0 vdd vdd high low sky130_fd_sc_hd__conb_1
cfire fire 0 5f

* timing in carrier cycles, so one deck serves both centres; the tone starts at
* the release of rst_n, 40 cycles to settle, 8 to measure
.param fc = 90k q = 10
.param t_ramp = {2/fc}
.param t_reset = {t_ramp + (8 + (1 + duty)/2)*tclk}
.param t_tone = {t_reset}
.param t_window = {t_tone + 40/fc}
.param t_stop = {t_window + 8/fc}
.csparam t_tone = {t_tone}
.csparam t_window = {t_window}
.csparam t_stop = {t_stop}

* 20 mV at vin from each tone; the coil passes 0.75 fc at 1/|1 - 0.75^2 + j 0.75/q|.
* No tone at 1.25 fc here: 2 fc - 0.75 fc and the mismatch image of 0.75 fc land on it.
.param coil_low = {1/sqrt((1 - 0.5625)**2 + (0.75/q)**2)}
vcentre emfc vmid sin(0 {0.020/q} {fc} {t_tone})
vlow emf emfc sin(0 {0.020/coil_low} {0.75*fc} {t_tone})
xcoil emf vin vmid ow_coil fc={fc} q={q}

.save v(vin) v(vmid) v(xdut.vout)
.save v(xdut.ph0) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3) v(xdut.ph4) v(xdut.ph5) v(xdut.ph6) v(xdut.ph7)
.tran {tclk/100} {t_stop} 0 {tmax}

.control
set num_threads=1
set polydegree = 1

* 90 kHz, with the phases at 10 points per clock period
run
rusage traniter tranpoints
set tran = $curplot
wrdata wave90.txt v(vin) v(vmid) v(xdut.vout)
let ph0 = v(xdut.ph0)
let ph1 = v(xdut.ph1)
let ph2 = v(xdut.ph2)
let ph3 = v(xdut.ph3)
let ph4 = v(xdut.ph4)
let ph5 = v(xdut.ph5)
let ph6 = v(xdut.ph6)
let ph7 = v(xdut.ph7)
setplot new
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
wrdata phases90.txt ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
echo "fc $&fc" > plan90.txt
echo "tclk $&tclk" >> plan90.txt
echo "duty $&duty" >> plan90.txt
echo "t_clock $&t_clock" >> plan90.txt
echo "t_reset $&t_reset" >> plan90.txt
echo "t_tone $&t_tone" >> plan90.txt
echo "t_window $&t_window" >> plan90.txt
echo "t_stop $&t_stop" >> plan90.txt

* 10 kHz
setplot {$tran}
alterparam fc = 10k
reset
run
rusage traniter tranpoints
set tran = $curplot
wrdata wave10.txt v(vin) v(vmid) v(xdut.vout)
let ph0 = v(xdut.ph0)
let ph1 = v(xdut.ph1)
let ph2 = v(xdut.ph2)
let ph3 = v(xdut.ph3)
let ph4 = v(xdut.ph4)
let ph5 = v(xdut.ph5)
let ph6 = v(xdut.ph6)
let ph7 = v(xdut.ph7)
setplot new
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
wrdata phases10.txt ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
echo "fc $&fc" > plan10.txt
echo "tclk $&tclk" >> plan10.txt
echo "duty $&duty" >> plan10.txt
echo "t_clock $&t_clock" >> plan10.txt
echo "t_reset $&t_reset" >> plan10.txt
echo "t_tone $&t_tone" >> plan10.txt
echo "t_window $&t_window" >> plan10.txt
echo "t_stop $&t_stop" >> plan10.txt
quit
.endc
.end
