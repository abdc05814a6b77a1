* Supply, clock and reset of the receiver under test (bench part)
* The including deck sets fc, t_ramp and t_reset, and places xdut.

.param tclk = {1/(8*fc)}

* 40 % duty: the shortest phase for the follower, and the hardest case for the counter
.param duty = 0.4

* supply ramp, clock and reset through their source impedances
vsupply supply 0 pwl(0 0 {t_ramp} {vdd})
rsupply supply vdd 1
vclock clock 0 pulse(0 {vdd} {t_ramp} 5n 5n {duty*tclk - 5n} {tclk})
rclock clock clk_in 1k
vreset reset 0 pwl(0 0 {t_reset} 0 {t_reset + 100n} {vdd})
rreset reset rst_n 1k

.csparam fc = {fc}
.csparam tclk = {tclk}
.csparam duty = {duty}
.csparam t_clock = {t_ramp}
.csparam t_reset = {t_reset}

* Integrate with gear at trtol 1 and keep the maximum step at tclk/56.
* With trapezoidal steps, trtol 7 or a step of tclk/20, the counter's latch
* nodes rang and flipped now and then, which skipped phases. reltol and vntol
* are relaxed a little to win back part of the run time.
.option method=gear trtol=1 reltol=2e-3 vntol=1e-5
