Path switches and read bus
.include $ROOT/spice/ow_wires.spice

* array with its read-out load
xdut vdd 0 vin rd ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phb0 phb1 phb2 phb3 phb4 phb5 phb6 phb7 ow_path_array
xfollower vdd 0 rd vout ow_follower
xcomparator vdd 0 vout vth strobe fire ow_comparator
xwires 0 vin rd vout vth vth strobe fire ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ phb0 phb1 phb2 phb3 phb4 phb5 phb6 phb7 ow_wires

* supplies and static phases
.param level = {vdd/2 + 0.076}
vdd vdd 0 {vdd}
vvth vth 0 {vdd/2}
vstrobe strobe 0 0
vvin vin 0 dc {level} ac 0
vrd rd 0 dc {level} ac 0
vph0 ph0 0 {vdd}
vphb0 phb0 0 0
vph1 ph1 0 0
vphb1 phb1 0 {vdd}
vph2 ph2 0 0
vphb2 phb2 0 {vdd}
vph3 ph3 0 0
vphb3 phb3 0 {vdd}
vph4 ph4 0 0
vphb4 phb4 0 {vdd}
vph5 ph5 0 0
vphb5 phb5 0 {vdd}
vph6 ph6 0 0
vphb6 phb6 0 {vdd}
vph7 ph7 0 0
vphb7 phb7 0 {vdd}

.control
set num_threads=1
let pi = 3.14159265358979
op
let supply = v(vdd)
let stepped = v(vin) + 0.001
set supply = $&supply
set stepped = $&stepped

* measure sample switch into C1
alter vvin acmag = 1
ac lin 1 300k 300k
let r_sample = real(1 / (-i(vvin)))
set r_sample = $&r_sample
ac lin 1 1k 1k
let c_ph0_vin = -imag(i(vvin)) / (2 * pi * 1k)
set c_ph0_vin = $&c_ph0_vin

* measure read switch into C2
alter vvin acmag = 0
alter vrd acmag = 1
ac lin 1 30k 30k
let r_read = real(1 / (-i(vrd)))
set r_read = $&r_read
ac lin 1 1k 1k
let c_ph0_rd = -imag(i(vrd)) / (2 * pi * 1k)
set c_ph0_rd = $&c_ph0_rd

* measure bus and input with every switch open
alter vph0 dc = 0
alter vphb0 dc = $supply
ac lin 1 1k 1k
let c_rd = -imag(i(vrd)) / (2 * pi * 1k)
set c_rd = $&c_rd
alter vrd acmag = 0
alter vvin acmag = 1
ac lin 1 1k 1k
let c_vin = -imag(i(vvin)) / (2 * pi * 1k)
set c_vin = $&c_vin
alter vvin acmag = 0

* measure sample, share and read in series
alter vph0 dc = $supply
alter vphb0 dc = 0
alter vph1 dc = $supply
alter vphb1 dc = 0
alter vvin dc = $stepped
op
let r_chain = 0.001 / (-i(vvin))
let r_share = r_chain - $r_sample - $r_read

* estimate centre gain from the capacitances
let c1 = $c_ph0_vin - $c_vin
let c2 = $c_ph0_rd - $c_rd
let k1 = c1 / (c1 + c2)
let k2 = c2 / (c1 + c2)
let eps = $c_rd / (c2 + $c_rd)
let re = 1 - eps * cos(pi / 4) - (1 - eps) * k2
let im = eps * sin(pi / 4)
let centre_gain = (1 - eps) * k1 / sqrt(re * re + im * im)

let r_sample_kohm = $r_sample / 1k
let r_share_kohm = r_share / 1k
let r_read_kohm = $r_read / 1k
let c1_ff = c1 / 1f
let c2_ff = c2 / 1f
let c_rd_ff = $c_rd / 1f
print r_sample_kohm r_share_kohm r_read_kohm c1_ff c2_ff c_rd_ff centre_gain
quit
.endc
.end
