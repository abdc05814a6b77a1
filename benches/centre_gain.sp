Centre gain at fc = 90 kHz and 10 kHz
.include $ROOT/spice/ortus_wake.spice
.include $ROOT/spice/ow_coil.spice
.include $ROOT/spice/ow_bench.spice

* analog core with the threshold held at code 20 by kit tie cells
xdut vdd 0 vin vmid clk_in rst_n fire low low low high low high ow_core
xtie 0 0 vdd vdd high low sky130_fd_sc_hd__conb_1
cfire fire 0 5f

* timing in carrier cycles, so one deck serves both centres
.param fc = 90k q = 10
.param t_ramp = {2/fc} t_reset = {3/fc}
.param t_tone = {4/fc}
.param t_window = {t_tone + 40/fc}
.param t_stop = {t_window + 8/fc}
.csparam t_window = {t_window}
.csparam t_stop = {t_stop}

* 20 mV at vin
vcentre emf vmid sin(0 {0.020/q} {fc} {t_tone})
xcoil emf vin vmid ow_coil fc={fc} q={q}

.save v(vin) v(vmid) v(xdut.vout)
.tran {tclk/100} {t_stop} 0 {tclk/56}

.control
set num_threads=1
run
wrdata wave90.txt v(vin) v(vmid) v(xdut.vout)
echo "fc $&fc" > plan90.txt
echo "t_window $&t_window" >> plan90.txt
echo "t_stop $&t_stop" >> plan90.txt
alterparam fc = 10k
reset
run
wrdata wave10.txt v(vin) v(vmid) v(xdut.vout)
echo "fc $&fc" > plan10.txt
echo "t_window $&t_window" >> plan10.txt
echo "t_stop $&t_stop" >> plan10.txt
quit
.endc
.end
