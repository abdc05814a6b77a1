ow_comparator decisions, delay, offset, current and input capacitance, driven by the follower and the DAC
.include $ROOT/spice/ow_comparator_bench.spice

* Decisions 2 mV from the trip point need tight tolerances; at the default reltol the
* solver's own error shows up as millivolts of false hysteresis.
.option reltol=1e-6 vntol=1e-8 abstol=1e-14

.control
set num_threads=1
save v(vdd) v(clk) v(inp) v(inn) v(out) i(vsupply)
let per = 1/720e3
let stop = 122.5*per
tran 0.5n $&stop 0 5n
linearize
.endc
.include $ROOT/spice/ow_comparator_decisions.spice

.control
* Input capacitance of inp in reset and, latched high, in evaluation
echo "input capacitance in reset"
alterparam ac_inp = 1
reset
ac lin 1 1meg 1meg
let cin_reset_ff = abs(imag(i(vprobe)))/(2*pi*1e6)*1e15
echo "cin_reset_ff = $&cin_reset_ff"
echo "input capacitance in evaluation"
alterparam clk_dc = 1
alterparam inp_dc_mv = 20
reset
ac lin 1 1meg 1meg
let cin_eval_ff = abs(imag(i(vprobe)))/(2*pi*1e6)*1e15
echo "cin_eval_ff = $&cin_eval_ff"
.endc

.end
