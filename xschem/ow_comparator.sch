v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ow_comparator: StrongARM latch with NAND SR latch} -400 -640 0 0 0.5 0.5 {}
T {reset: precharge all four nodes} -420 -440 0 0 0.25 0.25 {}
T {minimum size} -420 -410 0 0 0.2 0.2 {}
T {cross-coupled latch} 0 -440 0 0 0.25 0.25 {}
T {L 0.5: matching} 0 -410 0 0 0.2 0.2 {}
T {latch input pair, standard Vt} -100 180 0 0 0.25 0.25 {}
T {WL 1.7 um2: offset sigma 5 mV, 14 fF} -100 210 0 0 0.2 0.2 {}
T {Drain caps of 20 fF slow the integration to several ns,
so that the kickback current into inp is over before the decision.} -520 -20 0 0 0.2 0.2 {}
T {tail} 220 300 0 0 0.25 0.25 {}
T {Both latch nodes see the same inverter load. Driving the SR latch
directly loads them by its state and favours the last decision.} 960 -440 0 0 0.2 0.2 {}
T {SR latch holds for a whole period} 1500 -440 0 0 0.25 0.25 {}
T {minimum logic} 1500 -410 0 0 0.2 0.2 {}
T {output buffer} 2000 -440 0 0 0.25 0.25 {}
T {kickback compensation, low Vt} -420 430 0 0 0.25 0.25 {}
T {These channels form as clk rises and hand back
about half the charge that the input pair draws.} -420 460 0 0 0.2 0.2 {}
C {iopin.sym} -700 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -220 0 0 {name=p3 lab=inp}
C {ipin.sym} -700 -180 0 0 {name=p4 lab=inn}
C {ipin.sym} -700 -140 0 0 {name=p5 lab=clk}
C {opin.sym} -700 -100 0 0 {name=p6 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} -400 -300 0 0 {name=MRDP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -380 -270 0 1 {name=l2 lab=drain_p}
C {lab_pin.sym} -420 -300 0 0 {name=l3 lab=clk}
C {lab_pin.sym} -380 -300 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 0 {name=MRLP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -180 -270 0 1 {name=l6 lab=latch_p}
C {lab_pin.sym} -220 -300 0 0 {name=l7 lab=clk}
C {lab_pin.sym} -180 -300 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MLPP L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l10 lab=latch_p}
C {lab_pin.sym} -20 -300 0 0 {name=l11 lab=latch_n}
C {lab_pin.sym} 20 -300 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MLPN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 320 -270 0 1 {name=l14 lab=latch_n}
C {lab_pin.sym} 280 -300 0 0 {name=l15 lab=latch_p}
C {lab_pin.sym} 320 -300 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MRLN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 520 -270 0 1 {name=l18 lab=latch_n}
C {lab_pin.sym} 480 -300 0 0 {name=l19 lab=clk}
C {lab_pin.sym} 520 -300 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=MRDN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 720 -270 0 1 {name=l22 lab=drain_n}
C {lab_pin.sym} 680 -300 0 0 {name=l23 lab=clk}
C {lab_pin.sym} 720 -300 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MLNP L=0.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l25 lab=latch_p}
C {lab_pin.sym} 20 -70 0 1 {name=l26 lab=drain_p}
C {lab_pin.sym} -20 -100 0 0 {name=l27 lab=latch_n}
C {lab_pin.sym} 20 -100 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MLNN L=0.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l29 lab=latch_n}
C {lab_pin.sym} 320 -70 0 1 {name=l30 lab=drain_n}
C {lab_pin.sym} 280 -100 0 0 {name=l31 lab=latch_p}
C {lab_pin.sym} 320 -100 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MINP L=2 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l33 lab=drain_p}
C {lab_pin.sym} 20 130 0 1 {name=l34 lab=tail}
C {lab_pin.sym} -20 100 0 0 {name=l35 lab=amp_p}
C {lab_pin.sym} 20 100 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MINN L=2 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l37 lab=drain_n}
C {lab_pin.sym} 320 130 0 1 {name=l38 lab=tail}
C {lab_pin.sym} 280 100 0 0 {name=l39 lab=amp_n}
C {lab_pin.sym} 320 100 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 300 0 0 {name=MTAIL L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 270 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 170 330 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 130 300 0 0 {name=l43 lab=clk}
C {lab_pin.sym} 170 300 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MDPP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1020 -270 0 1 {name=l46 lab=decide_p}
C {lab_pin.sym} 980 -300 0 0 {name=l47 lab=latch_p}
C {lab_pin.sym} 1020 -300 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MDPN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l49 lab=decide_p}
C {lab_pin.sym} 1020 -70 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 980 -100 0 0 {name=l51 lab=latch_p}
C {lab_pin.sym} 1020 -100 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MSPP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1220 -270 0 1 {name=l54 lab=set_n}
C {lab_pin.sym} 1180 -300 0 0 {name=l55 lab=decide_p}
C {lab_pin.sym} 1220 -300 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MSPN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l57 lab=set_n}
C {lab_pin.sym} 1220 -70 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1180 -100 0 0 {name=l59 lab=decide_p}
C {lab_pin.sym} 1220 -100 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MDNP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1020 230 0 1 {name=l62 lab=decide_n}
C {lab_pin.sym} 980 200 0 0 {name=l63 lab=latch_n}
C {lab_pin.sym} 1020 200 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MDNN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l65 lab=decide_n}
C {lab_pin.sym} 1020 430 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 980 400 0 0 {name=l67 lab=latch_n}
C {lab_pin.sym} 1020 400 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MCNP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1220 230 0 1 {name=l70 lab=clear_n}
C {lab_pin.sym} 1180 200 0 0 {name=l71 lab=decide_n}
C {lab_pin.sym} 1220 200 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MCNN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l73 lab=clear_n}
C {lab_pin.sym} 1220 430 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l75 lab=decide_n}
C {lab_pin.sym} 1220 400 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=MQPS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1520 -270 0 1 {name=l78 lab=out_q}
C {lab_pin.sym} 1480 -300 0 0 {name=l79 lab=set_n}
C {lab_pin.sym} 1520 -300 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=MQPB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -330 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1720 -270 0 1 {name=l82 lab=out_q}
C {lab_pin.sym} 1680 -300 0 0 {name=l83 lab=out_qb}
C {lab_pin.sym} 1720 -300 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -100 0 0 {name=MQNS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=l85 lab=out_q}
C {lab_pin.sym} 1520 -70 0 1 {name=l86 lab=nand_p}
C {lab_pin.sym} 1480 -100 0 0 {name=l87 lab=set_n}
C {lab_pin.sym} 1520 -100 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MQNB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l89 lab=nand_p}
C {lab_pin.sym} 1520 130 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1480 100 0 0 {name=l91 lab=out_qb}
C {lab_pin.sym} 1520 100 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=MBPC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1520 230 0 1 {name=l94 lab=out_qb}
C {lab_pin.sym} 1480 200 0 0 {name=l95 lab=clear_n}
C {lab_pin.sym} 1520 200 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=MBPQ L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 170 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1720 230 0 1 {name=l98 lab=out_qb}
C {lab_pin.sym} 1680 200 0 0 {name=l99 lab=out_q}
C {lab_pin.sym} 1720 200 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MBNC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l101 lab=out_qb}
C {lab_pin.sym} 1520 430 0 1 {name=l102 lab=nand_n}
C {lab_pin.sym} 1480 400 0 0 {name=l103 lab=clear_n}
C {lab_pin.sym} 1520 400 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MBNQ L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l105 lab=nand_n}
C {lab_pin.sym} 1520 630 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 1480 600 0 0 {name=l107 lab=out_q}
C {lab_pin.sym} 1520 600 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=MOUTP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 2020 -270 0 1 {name=l110 lab=out}
C {lab_pin.sym} 1980 -300 0 0 {name=l111 lab=out_qb}
C {lab_pin.sym} 2020 -300 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=MOUTN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 1 {name=l113 lab=out}
C {lab_pin.sym} 2020 -70 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 1980 -100 0 0 {name=l115 lab=out_qb}
C {lab_pin.sym} 2020 -100 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 100 0 0 {name=CDP model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 70 0 1 {name=l117 lab=drain_p}
C {lab_pin.sym} -300 130 0 1 {name=l118 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 100 0 0 {name=CDN model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 1 {name=l119 lab=drain_n}
C {lab_pin.sym} 600 130 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 350 0 0 {name=MKP L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 320 0 1 {name=l201 lab=clk}
C {lab_pin.sym} -280 380 0 1 {name=l202 lab=clk}
C {lab_pin.sym} -320 350 0 0 {name=l203 lab=amp_p}
C {lab_pin.sym} -280 350 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 350 0 0 {name=MKN L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 320 0 1 {name=l205 lab=clk}
C {lab_pin.sym} 620 380 0 1 {name=l206 lab=clk}
C {lab_pin.sym} 580 350 0 0 {name=l207 lab=amp_n}
C {lab_pin.sym} 620 350 0 1 {name=l208 lab=vdd}
T {preamplifier, two stages, gain 85 to 135} -700 640 0 0 0.25 0.25 {}
T {first pair W 8 L 2 low Vt: offset sigma 1.4 mV} -700 670 0 0 0.2 0.2 {}
T {The latch decides on about a hundred times the input. At the receiver's
integration step a latch fed a few tens of mV could settle on the wrong
side or hang, because its regeneration is far faster than the step.
Both latch inputs now see the same load, so its kick cancels.} -700 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -600 760 0 0 {name=RLP L=300 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} -600 730 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} -600 790 0 1 {name=l302 lab=pre_p}
C {lab_pin.sym} -620 760 0 0 {name=l303 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 760 0 0 {name=RLN L=300 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} -300 730 0 1 {name=l304 lab=vdd}
C {lab_pin.sym} -300 790 0 1 {name=l305 lab=pre_n}
C {lab_pin.sym} -320 760 0 0 {name=l306 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -320 880 0 0 {name=MPAP L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -300 850 0 1 {name=l307 lab=pre_n}
C {lab_pin.sym} -340 880 0 0 {name=l308 lab=inp}
C {lab_pin.sym} -300 910 0 1 {name=l309 lab=pre_tail}
C {lab_pin.sym} -300 880 0 1 {name=l310 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 880 0 0 {name=MPAN L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 0 850 0 1 {name=l311 lab=pre_p}
C {lab_pin.sym} -40 880 0 0 {name=l312 lab=inn}
C {lab_pin.sym} 0 910 0 1 {name=l313 lab=pre_tail}
C {lab_pin.sym} 0 880 0 1 {name=l314 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -150 980 0 0 {name=RTAIL L=80 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} -150 950 0 1 {name=l315 lab=pre_tail}
C {lab_pin.sym} -150 1010 0 1 {name=l316 lab=vss}
C {lab_pin.sym} -170 980 0 0 {name=l317 lab=vss}
T {second stage, standard Vt} 200 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 760 0 0 {name=RL2P L=300 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 300 730 0 1 {name=l401 lab=vdd}
C {lab_pin.sym} 300 790 0 1 {name=l402 lab=amp_p}
C {lab_pin.sym} 280 760 0 0 {name=l403 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 760 0 0 {name=RL2N L=300 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 600 730 0 1 {name=l404 lab=vdd}
C {lab_pin.sym} 600 790 0 1 {name=l405 lab=amp_n}
C {lab_pin.sym} 580 760 0 0 {name=l406 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 580 880 0 0 {name=MAMP L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 850 0 1 {name=l407 lab=amp_n}
C {lab_pin.sym} 560 880 0 0 {name=l408 lab=pre_p}
C {lab_pin.sym} 600 910 0 1 {name=l409 lab=amp_tail}
C {lab_pin.sym} 600 880 0 1 {name=l410 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 880 0 0 {name=MAMN L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 850 0 1 {name=l411 lab=amp_p}
C {lab_pin.sym} 260 880 0 0 {name=l412 lab=pre_n}
C {lab_pin.sym} 300 910 0 1 {name=l413 lab=amp_tail}
C {lab_pin.sym} 300 880 0 1 {name=l414 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 980 0 0 {name=RTAIL2 L=100 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 450 950 0 1 {name=l415 lab=amp_tail}
C {lab_pin.sym} 450 1010 0 1 {name=l416 lab=vss}
C {lab_pin.sym} 430 980 0 0 {name=l417 lab=vss}
