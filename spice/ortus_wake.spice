* ortus-wake receiver top level
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/ow_wires.spice

.subckt ortus_wake vdd vss vin vmid clk_in rst_n wake trim_done code0 code1 code2 code3 code4
xcore vdd vss vin vmid clk_in rst_n fire trim code0 code1 code2 code3 code4 ow_core

* trim logic in Icarus
* The vector ports map most significant bit first: din = {fire, rst_n, clk}.
* Outputs follow the clock by 30 ns, longer than the benches' longest step
* (24.8 ns at 720 kHz). Icarus cannot step back, and with the default 1 ns
* an output change inside a step made ngspice cut the step, cut it again on
* convergence, and fall behind Icarus (time reversal).
.model ow_trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ow_trim_cosim.vvp"]
+ delay=30n
.model ow_to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1n fall_delay=1n
.model ow_from_logic dac_bridge out_low=0 out_high={vdd} t_rise=5n t_fall=5n
xfirebuf fire vss vss vdd vdd fire_logic sky130_fd_sc_hd__buf_1
atobridge [fire_logic rst_n clk_in] [dfire drst dclk] ow_to_logic
atrim [dfire drst dclk] [ddone dtrim dcode4 dcode3 dcode2 dcode1 dcode0] ow_trim_logic
afrombridge [ddone dtrim dcode4 dcode3 dcode2 dcode1 dcode0]
+ [done_raw trim_raw code4_raw code3_raw code2_raw code1_raw code0_raw] ow_from_logic

* kit buffers between the bridges and the analog blocks
xbufdone done_raw vss vss vdd vdd trim_done sky130_fd_sc_hd__buf_2
xbuftrim trim_raw vss vss vdd vdd trim sky130_fd_sc_hd__buf_2
xbufcode4 code4_raw vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xbufcode3 code3_raw vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xbufcode2 code2_raw vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xbufcode1 code1_raw vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xbufcode0 code0_raw vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2

* wake only once the trim is done
xwakegate fire trim_done vss vss vdd vdd wake sky130_fd_sc_hd__and2_1
.ends

* Analog core without the trim logic, so that filter benches hold no XSPICE device
.subckt ow_core vdd vss vin vmid clk_in rst_n fire trim code0 code1 code2 code3 code4

* phases and comparator strobe
xclockgen vdd vss clk_in rst_n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ phb0 phb1 phb2 phb3 phb4 phb5 phb6 phb7 strobe ow_clockgen

* filter, read-out and decision
xpaths vdd vss vin rd ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ phb0 phb1 phb2 phb3 phb4 phb5 phb6 phb7 ow_path_array
xfollower vdd vss rd vout ow_follower
xcomparator vdd vss vout vth strobe fire ow_comparator
xdac vdd vss code0 code1 code2 code3 code4 trim vth vmid ow_dac
xwires vss vin rd vout vth vmid strobe fire ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ phb0 phb1 phb2 phb3 phb4 phb5 phb6 phb7 ow_wires
.ends
