v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 420 {}
T {@symname} -70 -45 0 0 0.25 0.25 {}
T {@name} -70 425 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
T {vdd} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
T {vss} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=clk_in dir=in}
T {clk_in} -75 34 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=rst_n dir=in}
T {rst_n} -75 54 0 0 0.15 0.15 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=ph0 dir=out}
T {ph0} 75 -6 0 1 0.15 0.15 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=ph1 dir=out}
T {ph1} 75 14 0 1 0.15 0.15 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=ph2 dir=out}
T {ph2} 75 34 0 1 0.15 0.15 {}
L 4 100 60 80 60 {}
B 5 97.5 57.5 102.5 62.5 {name=ph3 dir=out}
T {ph3} 75 54 0 1 0.15 0.15 {}
L 4 100 80 80 80 {}
B 5 97.5 77.5 102.5 82.5 {name=ph4 dir=out}
T {ph4} 75 74 0 1 0.15 0.15 {}
L 4 100 100 80 100 {}
B 5 97.5 97.5 102.5 102.5 {name=ph5 dir=out}
T {ph5} 75 94 0 1 0.15 0.15 {}
L 4 100 120 80 120 {}
B 5 97.5 117.5 102.5 122.5 {name=ph6 dir=out}
T {ph6} 75 114 0 1 0.15 0.15 {}
L 4 100 140 80 140 {}
B 5 97.5 137.5 102.5 142.5 {name=ph7 dir=out}
T {ph7} 75 134 0 1 0.15 0.15 {}
L 4 100 180 80 180 {}
B 5 97.5 177.5 102.5 182.5 {name=phb0 dir=out}
T {phb0} 75 174 0 1 0.15 0.15 {}
L 4 100 200 80 200 {}
B 5 97.5 197.5 102.5 202.5 {name=phb1 dir=out}
T {phb1} 75 194 0 1 0.15 0.15 {}
L 4 100 220 80 220 {}
B 5 97.5 217.5 102.5 222.5 {name=phb2 dir=out}
T {phb2} 75 214 0 1 0.15 0.15 {}
L 4 100 240 80 240 {}
B 5 97.5 237.5 102.5 242.5 {name=phb3 dir=out}
T {phb3} 75 234 0 1 0.15 0.15 {}
L 4 100 260 80 260 {}
B 5 97.5 257.5 102.5 262.5 {name=phb4 dir=out}
T {phb4} 75 254 0 1 0.15 0.15 {}
L 4 100 280 80 280 {}
B 5 97.5 277.5 102.5 282.5 {name=phb5 dir=out}
T {phb5} 75 274 0 1 0.15 0.15 {}
L 4 100 300 80 300 {}
B 5 97.5 297.5 102.5 302.5 {name=phb6 dir=out}
T {phb6} 75 294 0 1 0.15 0.15 {}
L 4 100 320 80 320 {}
B 5 97.5 317.5 102.5 322.5 {name=phb7 dir=out}
T {phb7} 75 314 0 1 0.15 0.15 {}
L 4 100 360 80 360 {}
B 5 97.5 357.5 102.5 362.5 {name=strobe dir=out}
T {strobe} 75 354 0 1 0.15 0.15 {}
