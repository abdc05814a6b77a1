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

* timing in clock periods from the first edge at t_ramp
.param fc = 90k q = 10
.param t_ramp = 20u

* Hold rst_n low for 80 periods, until vmid has settled through the precharged
* array (within 0.01 mV over the last eight at tt, ss_cold and ff_hot), and
* release it mid-way through a low phase, away from both clock edges.
.param reset_periods = 80
.param t_reset = {t_ramp + (reset_periods + (1 + duty)/2)*tclk}

* trim_done rises on the 392nd edge after the release (256 wait, 5 x 24 trial, 16 hold)
.param done_period = {reset_periods + 392}

* The tuned coil's vin lags its EMF by a quarter cycle at fc, where
* 1/(1 - w^2 LC + jwRC) = -jQ, and each sine peaks a quarter cycle after its start.
* The follower's output at the decisions lags vin by out_lag degrees of the carrier
* (the read-bus sharing), so each tone starts that much earlier. The 20 mV tone
* then peaks at vout on a decision and the 50 mV tone midway between two.
.param coil_lag = {0.25/fc}
.param out_lag = 4.5
.param settle_periods = 9
.param settle = {settle_periods}
.param t_peak20 = {t_ramp + (done_period + settle + 4 + duty)*tclk}
.param t_tone20 = {t_peak20 - 0.25/fc - coil_lag - out_lag/(360*fc)}
.param t_end20 = {t_tone20 + 40/fc}
.param t_tone50 = {t_end20 + 0.5*tclk}
.param t_stop = {t_tone50 + 48/fc + 0.5*tclk}
.csparam vdd = {vdd}
.csparam t_tone20 = {t_tone20}
.csparam t_end20 = {t_end20}
.csparam t_tone50 = {t_tone50}
.csparam t_stop = {t_stop}

* coil with 20 mV, then 50 mV at vin, its capacitor to vmid
* vend20 cancels the 20 mV tone from t_end20, a whole number of cycles after its start.
* A name that a run sets with `signoff sim --at` must appear alone in braces, so
* a20, a50, trim_field, step_start, step_end and supply_step pass through one
* such line each before they are used in expressions.
.param a20 = 0.020 a50 = 0.050
.param amp20 = {a20} amp50 = {a50}
vtone20 emf20 field_off sin(0 {amp20/q} {fc} {t_tone20})
vend20 emf50 emf20 sin(0 {-amp20/q} {fc} {t_end20})
vtone50 emf emf50 sin(0 {amp50/q} {fc} {t_tone50})
xcoil emf vin vmid ow_coil fc={fc} q={q}

* Conditions for single runs, all zero in sign-off: an input offset in place of
* the chain's, and a field at fc at vin during the trim, ended on a whole cycle.
* Both sit in the EMF chain with the tones, which carries only the inductor's
* current; with them between the tuning capacitor and vmid, the capacitor's
* spikes at every switch edge stopped runs with "Timestep too small".
.param offset = 0 trim_field = 0
.param field_amp = {trim_field}
.param t_field_end = {t_reset + floor((done_period - reset_periods - 16)/8)/fc}
voffset cold vmid {offset}

* Supply change after the trim, none in sign-off: supply_step volts from step_start
* to step_end, in clock periods after the edge that raises trim_done
.param step_start = 100 step_end = 200
.param supply_step = 0
.param step_on = {step_start} step_off = {step_end}
.csparam supply_step = {supply_step}
.param t_step = {t_ramp + (done_period + step_on)*tclk}
.param t_back = {t_ramp + (done_period + step_off)*tclk}
vfield field cold sin(0 {field_amp/q} {fc} {t_reset})
vfieldend field_off field sin(0 {-field_amp/q} {fc} {t_field_end})

.save v(vin) v(vmid) v(wake) v(xdut.xcore.vth) v(xdut.xcore.vout) v(trim_done)
.save v(xdut.xcore.ph0) v(xdut.xcore.ph1) v(xdut.xcore.ph2) v(xdut.xcore.ph3)
.save v(xdut.xcore.ph4) v(xdut.xcore.ph5) v(xdut.xcore.ph6) v(xdut.xcore.ph7)
.tran {tclk/100} {t_stop} 0 {tmax}

.control
set num_threads=1
run
rusage traniter tranpoints
set tran = $curplot
let vth = v(xdut.xcore.vth)
let vout = v(xdut.xcore.vout)
let ph0 = v(xdut.xcore.ph0)
let ph1 = v(xdut.xcore.ph1)
let ph2 = v(xdut.xcore.ph2)
let ph3 = v(xdut.xcore.ph3)
let ph4 = v(xdut.xcore.ph4)
let ph5 = v(xdut.xcore.ph5)
let ph6 = v(xdut.xcore.ph6)
let ph7 = v(xdut.xcore.ph7)

* Write the figures' waveforms at 40 points per clock period, on the edges
setplot new
set polydegree = 1
let wave_time = t_clock + tclk/40*vector(floor((t_stop - t_clock)*40/tclk) + 1)
setscale wave_time
let vin = interpolate({$tran}.v(vin))
let vmid = interpolate({$tran}.v(vmid))
let wake = interpolate({$tran}.v(wake))
let vth = interpolate({$tran}.vth)
let vout = interpolate({$tran}.vout)
let trim_done = interpolate({$tran}.v(trim_done))
wrdata wave.txt vin vmid wake vth vout trim_done

* Write the phases at 10 points per clock period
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
wrdata phases.txt ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7

echo "fc $&fc" > plan.txt
echo "vdd $&vdd" >> plan.txt
echo "tclk $&tclk" >> plan.txt
echo "duty $&duty" >> plan.txt
echo "t_clock $&t_clock" >> plan.txt
echo "t_reset $&t_reset" >> plan.txt
echo "t_tone20 $&t_tone20" >> plan.txt
echo "t_end20 $&t_end20" >> plan.txt
echo "t_tone50 $&t_tone50" >> plan.txt
echo "t_stop $&t_stop" >> plan.txt
echo "supply_step $&supply_step" >> plan.txt
quit
.endc
.end
