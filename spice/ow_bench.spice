* Supply, clock and reset of the receiver under test (bench part)
* The including deck sets fc, t_ramp and t_reset, and places xdut.

.param tclk = {1/(8*fc)}

* 40 % duty: the shortest phase for the follower, and the hardest case for the counter
.param duty = 0.4

* Supply change: none unless the including deck sets supply_step, t_step and t_back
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

* Integrate with the trapezoidal rule at trtol 7, KLU, device bypass and a maximum step
* of tclk/20, at most 200 ns. The counter's weak keepers and 50 fF storage nodes hold their
* state at this setting. With truncation control off, steps of 450 ns flipped them at
* ff_hot and 80 kHz, which sets the cap.
* Against 0.2 ns references the decisions differ only within 0.6 mV of vth, as at
* tclk/56 without bypass, at about half the CPU (design notes, Setting against a
* 0.2 ns reference).
.param tmax = {min(tclk/20, 200n)}
.include $ROOT/spice/ow_integration.spice
