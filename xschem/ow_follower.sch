v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ow_follower: two-stage Miller follower} -900 -760 0 0 0.5 0.5 {}
C {iopin.sym} -900 -640 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -600 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -560 0 0 {name=p3 lab=in}
C {opin.sym} -900 -520 0 0 {name=p4 lab=out}

T {bias, 1.5 uA at tt} -660 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -700 -500 0 0 {name=R1 L=195 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -700 -530 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -700 -470 0 1 {name=l2 sig_type=std_logic lab=chain1}
C {lab_pin.sym} -720 -500 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -700 -400 0 0 {name=R2 L=195 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -700 -430 0 1 {name=l4 sig_type=std_logic lab=chain1}
C {lab_pin.sym} -700 -370 0 1 {name=l5 sig_type=std_logic lab=chain2}
C {lab_pin.sym} -720 -400 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -700 -300 0 0 {name=R3 L=195 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -700 -330 0 1 {name=l7 sig_type=std_logic lab=chain2}
C {lab_pin.sym} -700 -270 0 1 {name=l8 sig_type=std_logic lab=chain3}
C {lab_pin.sym} -720 -300 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -700 -200 0 0 {name=R4 L=195 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -700 -230 0 1 {name=l10 sig_type=std_logic lab=chain3}
C {lab_pin.sym} -700 -170 0 1 {name=l11 sig_type=std_logic lab=bias}
C {lab_pin.sym} -720 -200 0 0 {name=l12 sig_type=std_logic lab=vss}

T {bias diode} -650 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 -40 0 0 {name=M8 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 -70 0 1 {name=l13 sig_type=std_logic lab=bias}
C {lab_pin.sym} -720 -40 0 0 {name=l14 sig_type=std_logic lab=bias}
C {lab_pin.sym} -680 -10 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -680 -40 0 1 {name=l16 sig_type=std_logic lab=vss}

T {mirror, area for offset} -330 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -260 0 0 {name=M4 L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -290 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 -260 0 0 {name=l18 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -380 -230 0 1 {name=l19 sig_type=std_logic lab=stage1}
C {lab_pin.sym} -380 -260 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -160 -260 0 0 {name=M3 L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 -290 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -260 0 0 {name=l22 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -140 -230 0 1 {name=l23 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -140 -260 0 1 {name=l24 sig_type=std_logic lab=vdd}

T {lvt pair, area for offset} -330 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 -60 0 0 {name=M1 L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 -90 0 1 {name=l25 sig_type=std_logic lab=stage1}
C {lab_pin.sym} -420 -60 0 0 {name=l26 sig_type=std_logic lab=in}
C {lab_pin.sym} -380 -30 0 1 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} -380 -60 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -160 -60 0 0 {name=M2 L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -140 -90 0 1 {name=l29 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -180 -60 0 0 {name=l30 sig_type=std_logic lab=fb}
C {lab_pin.sym} -140 -30 0 1 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} -140 -60 0 1 {name=l32 sig_type=std_logic lab=vss}

T {tail, 1:1 with bias} -230 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -280 120 0 0 {name=M5 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -260 90 0 1 {name=l33 sig_type=std_logic lab=tail}
C {lab_pin.sym} -300 120 0 0 {name=l34 sig_type=std_logic lab=bias}
C {lab_pin.sym} -260 150 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} -260 120 0 1 {name=l36 sig_type=std_logic lab=vss}

T {Miller 0.6 pF, sets UGB} 80 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 -160 0 0 {name=C1 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 -190 0 1 {name=l37 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 40 -130 0 1 {name=l38 sig_type=std_logic lab=miller}
T {nulling, above 1/gm6} 80 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 40 -40 0 0 {name=R5 L=15 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 40 -70 0 1 {name=l39 sig_type=std_logic lab=miller}
C {lab_pin.sym} 40 -10 0 1 {name=l40 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 -40 0 0 {name=l41 sig_type=std_logic lab=vss}

T {second stage, short L for p2} 250 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -260 0 0 {name=M6 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -290 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -260 0 0 {name=l43 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 220 -230 0 1 {name=l44 sig_type=std_logic lab=out}
C {lab_pin.sym} 220 -260 0 1 {name=l45 sig_type=std_logic lab=vdd}
T {sink 4:1, 6 uA} 250 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=M7 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 90 0 1 {name=l46 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 120 0 0 {name=l47 sig_type=std_logic lab=bias}
C {lab_pin.sym} 220 150 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 120 0 1 {name=l49 sig_type=std_logic lab=vss}

T {The feedback wire is drawn as a metal resistor, so that fb is a net of its own where a bench can break the loop.} 440 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 400 -60 0 0 {name=R6 W=0.14 L=2 model=res_generic_m1 mult=1}
C {lab_pin.sym} 400 -90 0 1 {name=l50 sig_type=std_logic lab=out}
C {lab_pin.sym} 400 -30 0 1 {name=l51 sig_type=std_logic lab=fb}
