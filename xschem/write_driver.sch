v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
write_driver.sch   cross-coupled bitline write driver
============================================================
Typed out by draw.py from its table; edit the table.} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=bl}
C {iopin.sym} -200 30 0 0 {name=p2 lab=blb}
C {ipin.sym} -200 60 0 0 {name=p3 lab=d}
C {ipin.sym} -200 90 0 0 {name=p4 lab=wen}
C {iopin.sym} -200 120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 150 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 40 0 0 {name=MDN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=l1 lab=dn}
C {lab_pin.sym} 80 40 0 0 {name=l2 lab=d}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 40 0 1 {name=l4 lab=vss}
T {local data inverse} 190 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 40 0 0 {name=MDP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 10 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 600 40 0 0 {name=l6 lab=d}
C {lab_pin.sym} 640 70 0 1 {name=l7 lab=dn}
C {lab_pin.sym} 640 40 0 1 {name=l8 lab=vdd}
T {local data inverse} 710 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 40 0 0 {name=MWN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 10 0 1 {name=l9 lab=wn}
C {lab_pin.sym} 1120 40 0 0 {name=l10 lab=wen}
C {lab_pin.sym} 1160 70 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1160 40 0 1 {name=l12 lab=vss}
T {local enable inverse} 1230 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 40 0 0 {name=MWP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 10 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1640 40 0 0 {name=l14 lab=wen}
C {lab_pin.sym} 1680 70 0 1 {name=l15 lab=wn}
C {lab_pin.sym} 1680 40 0 1 {name=l16 lab=vdd}
T {local enable inverse} 1750 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 240 0 0 {name=MLE L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 210 0 1 {name=l17 lab=bl}
C {lab_pin.sym} 80 240 0 0 {name=l18 lab=wen}
C {lab_pin.sym} 120 270 0 1 {name=l19 lab=sl}
C {lab_pin.sym} 120 240 0 1 {name=l20 lab=vss}
T {low side to 10% in 0.3 ns} 190 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 240 0 0 {name=MLD L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 210 0 1 {name=l21 lab=sl}
C {lab_pin.sym} 600 240 0 0 {name=l22 lab=dn}
C {lab_pin.sym} 640 270 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 640 240 0 1 {name=l24 lab=vss}
T {low side to 10% in 0.3 ns} 710 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 240 0 0 {name=MRE L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 210 0 1 {name=l25 lab=blb}
C {lab_pin.sym} 1120 240 0 0 {name=l26 lab=wen}
C {lab_pin.sym} 1160 270 0 1 {name=l27 lab=sr}
C {lab_pin.sym} 1160 240 0 1 {name=l28 lab=vss}
T {low side to 10% in 0.3 ns} 1230 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 240 0 0 {name=MRD L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 210 0 1 {name=l29 lab=sr}
C {lab_pin.sym} 1640 240 0 0 {name=l30 lab=d}
C {lab_pin.sym} 1680 270 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1680 240 0 1 {name=l32 lab=vss}
T {low side to 10% in 0.3 ns} 1750 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 440 0 0 {name=MHP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 410 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 80 440 0 0 {name=l34 lab=wn}
C {lab_pin.sym} 120 470 0 1 {name=l35 lab=ph}
C {lab_pin.sym} 120 440 0 1 {name=l36 lab=vdd}
T {feeds both pull-ups} 190 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 440 0 0 {name=MXL L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 410 0 1 {name=l37 lab=ph}
C {lab_pin.sym} 600 440 0 0 {name=l38 lab=blb}
C {lab_pin.sym} 640 470 0 1 {name=l39 lab=bl}
C {lab_pin.sym} 640 440 0 1 {name=l40 lab=vdd}
T {holds the high side, least width} 710 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 440 0 0 {name=MXR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 410 0 1 {name=l41 lab=ph}
C {lab_pin.sym} 1120 440 0 0 {name=l42 lab=bl}
C {lab_pin.sym} 1160 470 0 1 {name=l43 lab=blb}
C {lab_pin.sym} 1160 440 0 1 {name=l44 lab=vdd}
T {holds the high side, least width} 1230 470 0 0 0.2 0.2 {}
