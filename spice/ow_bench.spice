* Supply, clock and reset of the receiver under test (bench part)
* The including deck sets fc, t_ramp and t_reset, and places xdut.

.param tclk = {1/(8*fc)}

* 40 % duty: the shortest phase for the follower, and the hardest case for the counter
.param duty = 0.4

* Supply change after the trim: none unless a run sets supply_step
.param supply_step = 0 t_step = 1 t_back = 2 step_time = 2u

* supply ramp, clock and reset through their source impedances
vsupply supply 0 pwl(0 0 {t_ramp} {vdd} {t_step} {vdd} {t_step + step_time} {vdd + supply_step}
+ {t_back} {vdd + supply_step} {t_back + step_time} {vdd})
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

* Integrate with gear at trtol 1, KLU, and a maximum step of tclk/56 but never
* above 20 ns. Above 20 ns, at 80 kHz, a latch of the counter that holds against
* its input flipped in the first step after a clock-source corner.
.param tmax = {min(tclk/56, 20n)}
.option method=gear trtol=1 reltol=2e-3 vntol=1e-5
.options klu
