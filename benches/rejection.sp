Rejection of a tone at 1.25 fc, fc = 90 kHz
.include $ROOT/spice/ortus_wake.spice
.include $ROOT/spice/ow_coil.spice
.include $ROOT/spice/ow_bench.spice

* analog core with the threshold held at code 20 by kit tie cells
xdut vdd 0 vin vmid clk_in rst_n fire low low low high low high ow_core
xtie 0 0 vdd vdd high low sky130_fd_sc_hd__conb_1
cfire fire 0 5f

* timing
.param fc = 90k q = 10
.param t_ramp = 20u t_reset = 30u
.param t_tone = 40u
.param t_window = {t_tone + 40/fc}
.param t_stop = {t_window + 16/fc}
.csparam t_window = {t_window}
.csparam t_stop = {t_stop}

* 20 mV at vin from each tone; the coil passes 1.25 fc at 1/|1 - 1.25^2 + j 1.25/q|
.param side = {1/sqrt((1 - 1.5625)**2 + (1.25/q)**2)}
vcentre emfc vmid sin(0 {0.020/q} {fc} {t_tone})
vside emf emfc sin(0 {0.020/side} {1.25*fc} {t_tone})
xcoil emf vin vmid ow_coil fc={fc} q={q}

.save v(vin) v(vmid) v(xdut.vout)
.tran {tclk/100} {t_stop} 0 {tclk/56}

.control
set num_threads=1
run
wrdata wave.txt v(vin) v(vmid) v(xdut.vout)
echo "fc $&fc" > plan.txt
echo "t_window $&t_window" >> plan.txt
echo "t_stop $&t_stop" >> plan.txt
quit
.endc
.end
