v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
precharge.sch   bitline pull-ups and equaliser
============================================================
Typed out by draw.py from its table; edit the table.} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=bl}
C {iopin.sym} -200 30 0 0 {name=p2 lab=blb}
C {ipin.sym} -200 60 0 0 {name=p3 lab=pc_n}
C {iopin.sym} -200 90 0 0 {name=p4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 40 0 0 {name=MPL L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 40 0 0 {name=l2 lab=pc_n}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=bl}
C {lab_pin.sym} 120 40 0 1 {name=l4 lab=vdd}
T {20 fF to 95% in 1 ns at tt} 190 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 40 0 0 {name=MPR L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 10 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 600 40 0 0 {name=l6 lab=pc_n}
C {lab_pin.sym} 640 70 0 1 {name=l7 lab=blb}
C {lab_pin.sym} 640 40 0 1 {name=l8 lab=vdd}
T {20 fF to 95% in 1 ns at tt} 710 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 40 0 0 {name=MEQ L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 10 0 1 {name=l9 lab=blb}
C {lab_pin.sym} 1120 40 0 0 {name=l10 lab=pc_n}
C {lab_pin.sym} 1160 70 0 1 {name=l11 lab=bl}
C {lab_pin.sym} 1160 40 0 1 {name=l12 lab=vdd}
T {equaliser, least width} 1230 70 0 0 0.2 0.2 {}
