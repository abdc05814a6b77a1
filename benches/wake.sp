Wake-up after trim at fc = 90 kHz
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

* timing
.param fc = 90k q = 10
.param t_ramp = 20u t_reset = 80u
.param t_tone20 = {t_reset + 420/(8*fc)}
.param t_tone50 = {t_tone20 + 48/fc}
.param t_stop = {t_tone50 + 52/fc}
.csparam t_tone20 = {t_tone20}
.csparam t_tone50 = {t_tone50}
.csparam t_stop = {t_stop}

* coil with 20 mV then 50 mV at vin, cold end at vmid
vtone20 emf20 vmid sin(0 {0.020/q} {fc} {t_tone20})
vtone50 emf emf20 sin(0 {0.030/q} {fc} {t_tone50})
xcoil emf vin vmid ow_coil fc={fc} q={q}

.save v(vin) v(vmid) v(wake) v(xdut.xcore.vth) v(trim_done)
.tran {tclk/100} {t_stop} 0 {tclk/56}

.control
set num_threads=1
run
wrdata wave.txt v(vin) v(vmid) v(wake) v(xdut.xcore.vth) v(trim_done)
echo "fc $&fc" > plan.txt
echo "tclk $&tclk" >> plan.txt
echo "t_clock $&t_clock" >> plan.txt
echo "t_reset $&t_reset" >> plan.txt
echo "t_tone20 $&t_tone20" >> plan.txt
echo "t_tone50 $&t_tone50" >> plan.txt
echo "t_stop $&t_stop" >> plan.txt
quit
.endc
.end
