ow_dac taps, half step, selector resistance and settling under the clocked comparator
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Supplies
vdd vdd 0 {vdd}
vlogic logic 0 {vdd}
vprobe probe 0 {vdd}

* Code sequence
* 0 until 20 us, 12 until 40 us, 12 with trim until 60 us, 31 until 80 us,
* 12 until 100 us, 20 until 160 us, then 12 until 220 us.
vc0 c0 0 pwl(0 0  60u 0  60.002u {vdd}  80u {vdd}  80.002u 0)
vc1 c1 0 pwl(0 0  60u 0  60.002u {vdd}  80u {vdd}  80.002u 0)
vc2 c2 0 pwl(0 0  20u 0  20.002u {vdd})
vc3 c3 0 pwl(0 0  20u 0  20.002u {vdd}  100u {vdd}  100.002u 0  160u 0  160.002u {vdd})
vc4 c4 0 pwl(0 0  60u 0  60.002u {vdd}  80u {vdd}  80.002u 0  100u 0  100.002u {vdd}
+ 160u {vdd}  160.002u 0)
vtr tr 0 pwl(0 0  40u 0  40.002u {vdd}  60u {vdd}  60.002u 0)

* Drive the inputs through kit buffers
xb0 c0 0 0 logic logic code0 sky130_fd_sc_hd__buf_1
xb1 c1 0 0 logic logic code1 sky130_fd_sc_hd__buf_1
xb2 c2 0 0 logic logic code2 sky130_fd_sc_hd__buf_1
xb3 c3 0 0 logic logic code3 sky130_fd_sc_hd__buf_1
xb4 c4 0 0 logic logic code4 sky130_fd_sc_hd__buf_1
xbt tr 0 0 logic logic trim sky130_fd_sc_hd__buf_1

xdut vdd 0 code0 code1 code2 code3 code4 trim vth vmid ow_dac

* Load vth with the clocked comparator, its other input from the follower at vmid;
* both have their own supply, so that idd_ua is the string and divider alone
.param per = {1/720k}
vclk clk_drive 0 pulse(0 {vdd} {per/4} 5n 5n {0.6*per - 5n} {per})
rclk clk_drive clk_buffered 1k
xstrobe clk_buffered 0 0 logic logic strobe sky130_fd_sc_hd__buf_2
vload load 0 {vdd}
xfollower load 0 vmid vout ow_follower
xcomparator load 0 vout vth strobe fire ow_comparator
cvout vout 0 10f
cvth vth 0 10f
cstrobe strobe 0 15f
cfire fire 0 5f

* Hold a second copy at code 31 and push a small current into vth
xsel probe 0 probe probe probe probe probe 0 vth_probe vmid_probe ow_dac
iprobe 0 vth_probe 5n

.control
set num_threads=1
option noinit

* Measure selector resistance at code 31
op
let r_select_kohm = (v(vth_probe) - v(xsel.t31)) / 5e-9 / 1e3
print r_select_kohm

* Step through the codes
tran 20n 220u 0 100n

* Average each code over the last whole clock period of its hold, because the
* comparator's kickback leaves a ripple on vth at every strobe
let per = 1/720e3
meas tran vdd_v find v(vdd) at=1u
let t0 = 20u - per
meas tran vth_code0_v avg v(vth) from=$&t0 to=20u
let t0 = 40u - per
meas tran vth_code12_v avg v(vth) from=$&t0 to=40u
meas tran vmid_code12_v avg v(vmid) from=$&t0 to=40u
let t0 = 60u - per
meas tran vth_code12_trim_v avg v(vth) from=$&t0 to=60u
let t0 = 80u - per
meas tran vth_code31_v avg v(vth) from=$&t0 to=80u
let t0 = 160u - per
meas tran vth_code20_v avg v(vth) from=$&t0 to=160u
let t0 = 220u - per
meas tran vth_code12_end_v avg v(vth) from=$&t0 to=220u
meas tran idd_a avg i(vdd) from=30u to=39.5u

* Average the eighth clock period after each 8-code step
let t0 = 100u + 7*per
let t1 = 100u + 8*per
meas tran vth_rise_early_v avg v(vth) from=$&t0 to=$&t1
let t0 = 160u + 7*per
let t1 = 160u + 8*per
meas tran vth_fall_early_v avg v(vth) from=$&t0 to=$&t1

* Kickback ripple and offset of vth against its tap, code 12
let t0 = 40u - 4*per
meas tran vth_ripple_max max v(vth) from=$&t0 to=40u
meas tran vth_ripple_min min v(vth) from=$&t0 to=40u
meas tran tap12_v avg v(xdut.t12) from=$&t0 to=40u
meas tran vth12_v avg v(vth) from=$&t0 to=40u

* Report against vdd/2
let half = vdd_v / 2
let tap0_mv = (vth_code0_v - half) * 1e3
let tap12_mv = (vth_code12_v - half) * 1e3
let tap20_mv = (vth_code20_v - half) * 1e3
let tap31_mv = (vth_code31_v - half) * 1e3
let step_mv = (vth_code31_v - vth_code0_v) / 31 * 1e3
let half_step_mv = (vth_code12_v - vth_code12_trim_v) * 1e3
let vmid_error_mv = (vmid_code12_v - half) * 1e3
let idd_ua = -idd_a * 1e6
let settle_rise_mv = abs(vth_rise_early_v - vth_code20_v) * 1e3
let settle_fall_mv = abs(vth_fall_early_v - vth_code12_end_v) * 1e3
let settle_error_mv = (settle_rise_mv + settle_fall_mv + abs(settle_rise_mv - settle_fall_mv)) / 2
print tap0_mv tap12_mv tap20_mv tap31_mv step_mv half_step_mv
let vth_ripple_mv = (vth_ripple_max - vth_ripple_min) * 1e3
let vth_kick_mv = (vth12_v - tap12_v) * 1e3
print vmid_error_mv idd_ua settle_rise_mv settle_fall_mv settle_error_mv
print vth_ripple_mv vth_kick_mv
quit
.endc
.end
