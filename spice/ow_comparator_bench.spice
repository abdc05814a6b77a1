* ow_comparator driven by the follower and the DAC (bench part)
* The including deck sets the integration and runs the transient.

.param per = {1/720k}
.param vcm = {vdd/2}
.param clk_dc = 0
.param inp_dc_mv = 0
.param ac_inp = 0
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* Follower and DAC on a supply of their own, so that idd_ua is the comparator's
vreference ref 0 {vdd}

* Strobe from a 1 kOhm driver with 1 ns edges, high for half a period
vclk clk_drive 0 dc {clk_dc*vdd} pulse(0 {vdd} {per/2} 1n 1n {per/2-1n} {per})
rclk clk_drive clk 1k

* Follower input: steps of +-2 and +-20 mV held for two decisions each, then a ramp up and down
* of 0.5 mV per decision.
* Every step lands in the middle of the reset half, a quarter period before the next decision.
vinp inp_drive 0 dc {vcm+inp_dc_mv*1m} ac {ac_inp}
+ pwl(0 {vcm+20m}
+ {2.25*per} {vcm+20m} {2.25*per+5n} {vcm-20m}
+ {4.25*per} {vcm-20m} {4.25*per+5n} {vcm+2m}
+ {6.25*per} {vcm+2m} {6.25*per+5n} {vcm-2m}
+ {8.25*per} {vcm-2m} {8.25*per+5n} {vcm+20m}
+ {10.25*per} {vcm+20m} {10.25*per+5n} {vcm+2m}
+ {12.25*per} {vcm+2m} {12.25*per+5n} {vcm-20m}
+ {14.25*per} {vcm-20m} {14.25*per+5n} {vcm-2m}
+ {16.25*per} {vcm-2m} {16.25*per+5n} {vcm+2m}
+ {18.25*per} {vcm+2m} {18.25*per+5n} {vcm+20m}
+ {20.25*per} {vcm+20m} {20.25*per+5n} {vcm-2m}
+ {22.25*per} {vcm-2m} {22.25*per+5n} {vcm-20m}
+ {24.25*per} {vcm-20m} {24.25*per+5n} {vcm-12.125m}
+ {73*per} {vcm+12.25m}
+ {122*per} {vcm-12.25m})
rinp inp_drive follower_in 1k
xfollower ref vss follower_in inp ow_follower
cinp inp vss 10f

* Threshold from the DAC at code 12 (mid-rail tap), trim low, with its own decoupling
xtie vss vss ref ref high low sky130_fd_sc_hd__conb_1
xdac ref vss low low high high low low inn vmid ow_dac
cinn inn vss 10f

* Probe the input current for the capacitance
vprobe inp inp_pin 0
xdut vdd vss inp_pin inn clk out ow_comparator

* Start the SR latch set, and in the latched evaluation state start latch_p low
.nodeset v(xdut.out_q)={vdd} v(xdut.out_qb)=0 v(xdut.latch_p)={(1-clk_dc)*vdd} v(xdut.latch_n)={vdd}
