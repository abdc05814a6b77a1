ow_comparator decisions at the receiver benches' integration, driven by the follower and the DAC
.include $ROOT/spice/ow_comparator_bench.spice

* The receiver benches' setting at 720 kHz
.include $ROOT/spice/ow_integration.spice

.control
set num_threads=1
save v(vdd) v(clk) v(inp) v(inn) v(out) i(vsupply)
let per = 1/720e3
let stop = 122.5*per
let tmax = per/20
tran 0.5n $&stop 0 $&tmax
linearize
.endc
.include $ROOT/spice/ow_comparator_decisions.spice

.end
