* Receiver under test with its supply, clock and reset (bench part)
* The including deck sets fc, t_ramp and t_reset.

.param tclk = {1/(8*fc)}

* receiver
xdut vdd 0 vin vmid clk_in rst_n wake trim_done code0 code1 code2 code3 code4 ortus_wake

* supply ramp, clock and reset through their source impedances
vsupply supply 0 pwl(0 0 {t_ramp} {vdd})
rsupply supply vdd 1
vclock clock 0 pulse(0 {vdd} {t_ramp} 5n 5n {tclk/2 - 5n} {tclk})
rclock clock clk_in 1k
vreset reset 0 pwl(0 0 {t_reset} 0 {t_reset + 100n} {vdd})
rreset reset rst_n 1k

* logic outputs into their next stage
cwake wake 0 5f
cdone trim_done 0 5f
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f

.csparam fc = {fc}
.csparam tclk = {tclk}
.csparam t_clock = {t_ramp}
.csparam t_reset = {t_reset}

* Relax the solver a little to cut the run time of the whole receiver.
* Keep the maximum step at tclk/56 in every deck: at tclk/20 the counter's
* latches flipped between edges, which skipped phases.
.option reltol=2e-3 vntol=1e-5
