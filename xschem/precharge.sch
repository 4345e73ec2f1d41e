v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {====================================================
precharge.sch   bitline pull-ups and equaliser
====================================================} -40 -260 0 0 0.4 0.4 {}
C {iopin.sym} 100 200 0 0 {name=p1 lab=bl}
C {iopin.sym} 500 200 0 0 {name=p2 lab=blb}
C {ipin.sym} 0 60 0 0 {name=p3 lab=pc_n}
C {iopin.sym} 0 -100 0 0 {name=p4 lab=vdd}
T {least width: 20 fF to 95% in 1 ns at tt} 80 -40 0 1 0.2 0.2 {layer=8}
T {least width: 20 fF to 95% in 1 ns at tt} 520 -40 0 0 0.2 0.2 {layer=8}
T {equaliser, least width} 230 150 0 0 0.2 0.2 {layer=8}
N 100 30 100 100 {lab=bl}
N 100 100 100 200 {lab=bl}
N 100 100 270 100 {lab=bl}
N 500 30 500 100 {lab=blb}
N 500 100 500 200 {lab=blb}
N 500 100 330 100 {lab=blb}
N 140 0 140 60 {lab=pc_n}
N 460 0 460 60 {lab=pc_n}
N 0 60 140 60 {lab=pc_n}
N 140 60 300 60 {lab=pc_n}
N 300 60 460 60 {lab=pc_n}
N 100 -30 100 -50 {lab=vdd}
N 500 -30 500 -50 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 120 0 0 1 {name=MPL L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 0 0 0 {name=l1 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MPR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 0 0 1 {name=l2 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 80 1 0 {name=MEQ L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 100 3 0 {name=l3 lab=vdd}
C {lab_pin.sym} 100 -50 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 500 -50 0 1 {name=l5 lab=vdd}
