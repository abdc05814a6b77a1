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

* timing
.param fc = 90k q = 10
.param t_ramp = 20u t_reset = 40u
.param t_start = {t_reset + 410/(8*fc)}
.param t_stop = {t_start + 64/(8*fc)}

* quiet coil, cold end at vmid
vquiet emf vmid 0
xcoil emf vin vmid ow_coil fc={fc} q={q}

.save v(trim_done) i(vsupply)
.tran {tclk/100} {t_stop} 0 {tclk/56}

.csparam t_start = {t_start}
.csparam t_stop = {t_stop}

.control
set num_threads=1
run
set start = $&t_start
set stop = $&t_stop
meas tran done find v(trim_done) at=$start
meas tran supply_avg avg i(vsupply) from=$start to=$stop
let idd_ua = -supply_avg * 1e6
if done > 0.9
  print idd_ua
else
  echo "error: trim_done is still low when the current is measured"
end
quit
.endc
.end
