v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge-sharing filter path} -200 -200 0 0 0.3 0.3 {}
T {sample vin onto C1 on ph k} -60 -120 0 0 0.2 0.2 {}
T {share C1 with C2 on ph k+1} 240 -120 0 0 0.2 0.2 {}
T {read C2 onto rd on ph k} 540 -120 0 0 0.2 0.2 {}
T {low Vt, minimum size: 60k at ss_cold} -60 -90 0 0 0.2 0.2 {}
T {minimum size: loads rd} 540 -90 0 0 0.2 0.2 {}
T {nrd, nrs left at 0: their 0.5 kOhm is lost in 60 kOhm, and the internal nodes cost run time} -200 -160 0 0 0.2 0.2 {}
T {C1: one unit, 0.25 pF} -60 580 0 0 0.2 0.2 {}
T {C2: seven units, K2 = 7/8} 160 580 0 0 0.2 0.2 {}
T {top plates are the signal nodes} 160 610 0 0 0.2 0.2 {}
C {iopin.sym} -400 -40 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -10 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 20 0 0 {name=p3 lab=vin}
C {iopin.sym} -400 50 0 0 {name=p4 lab=rd}
C {ipin.sym} -400 80 0 0 {name=p5 lab=phs}
C {ipin.sym} -400 110 0 0 {name=p6 lab=phsb}
C {ipin.sym} -400 140 0 0 {name=p7 lab=phh}
C {ipin.sym} -400 170 0 0 {name=p8 lab=phhb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MSN L=0.15 W=0.42 model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MSP L=0.35 W=0.42 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MHN L=0.15 W=0.42 model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=MHP L=0.35 W=0.42 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MRN L=0.15 W=0.42 model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=MRP L=0.35 W=0.42 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vin}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=phs}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=top1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=vin}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=phsb}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=top1}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=top1}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=phh}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=top2}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 320 170 0 0 {name=l13 lab=top1}
C {lab_pin.sym} 280 200 0 0 {name=l14 lab=phhb}
C {lab_pin.sym} 320 230 0 0 {name=l15 lab=top2}
C {lab_pin.sym} 320 200 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 620 -30 0 0 {name=l17 lab=top2}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=phs}
C {lab_pin.sym} 620 30 0 0 {name=l19 lab=rd}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 620 170 0 0 {name=l21 lab=top2}
C {lab_pin.sym} 580 200 0 0 {name=l22 lab=phsb}
C {lab_pin.sym} 620 230 0 0 {name=l23 lab=rd}
C {lab_pin.sym} 620 200 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=C1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l25 lab=top1}
C {lab_pin.sym} 0 530 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 500 0 0 {name=C21 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 470 0 0 {name=l27 lab=top2}
C {lab_pin.sym} 200 530 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 500 0 0 {name=C22 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 470 0 0 {name=l29 lab=top2}
C {lab_pin.sym} 300 530 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 500 0 0 {name=C23 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 470 0 0 {name=l31 lab=top2}
C {lab_pin.sym} 400 530 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 500 0 0 {name=C24 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 470 0 0 {name=l33 lab=top2}
C {lab_pin.sym} 500 530 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 500 0 0 {name=C25 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l35 lab=top2}
C {lab_pin.sym} 600 530 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 500 0 0 {name=C26 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 470 0 0 {name=l37 lab=top2}
C {lab_pin.sym} 700 530 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 500 0 0 {name=C27 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 470 0 0 {name=l39 lab=top2}
C {lab_pin.sym} 800 530 0 0 {name=l40 lab=vss}
