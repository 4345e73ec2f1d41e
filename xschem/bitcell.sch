v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bitcell.sch   6T cell, cell ratio 3
============================================================
Typed out by draw.py from its table; edit the table.} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=bl}
C {iopin.sym} -200 30 0 0 {name=p2 lab=blb}
C {ipin.sym} -200 60 0 0 {name=p3 lab=wl}
C {iopin.sym} -200 90 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 120 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 40 0 0 {name=MPD1 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=l1 lab=q}
C {lab_pin.sym} 80 40 0 0 {name=l2 lab=qb}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 40 0 1 {name=l4 lab=vss}
T {ratio 3 to access, read stability at sf_hot} 190 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 40 0 0 {name=MPD2 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 10 0 1 {name=l5 lab=qb}
C {lab_pin.sym} 600 40 0 0 {name=l6 lab=q}
C {lab_pin.sym} 640 70 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 640 40 0 1 {name=l8 lab=vss}
T {ratio 3 to access, read stability at sf_hot} 710 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 40 0 0 {name=MPU1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 10 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1120 40 0 0 {name=l10 lab=qb}
C {lab_pin.sym} 1160 70 0 1 {name=l11 lab=q}
C {lab_pin.sym} 1160 40 0 1 {name=l12 lab=vdd}
T {least width, weak for the write at fs_cold} 1230 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 40 0 0 {name=MPU2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 10 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1640 40 0 0 {name=l14 lab=q}
C {lab_pin.sym} 1680 70 0 1 {name=l15 lab=qb}
C {lab_pin.sym} 1680 40 0 1 {name=l16 lab=vdd}
T {least width, weak for the write at fs_cold} 1750 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 240 0 0 {name=MAX1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 210 0 1 {name=l17 lab=bl}
C {lab_pin.sym} 80 240 0 0 {name=l18 lab=wl}
C {lab_pin.sym} 120 270 0 1 {name=l19 lab=q}
C {lab_pin.sym} 120 240 0 1 {name=l20 lab=vss}
T {least width and length, keeps the write} 190 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 240 0 0 {name=MAX2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 210 0 1 {name=l21 lab=blb}
C {lab_pin.sym} 600 240 0 0 {name=l22 lab=wl}
C {lab_pin.sym} 640 270 0 1 {name=l23 lab=qb}
C {lab_pin.sym} 640 240 0 1 {name=l24 lab=vss}
T {least width and length, keeps the write} 710 270 0 0 0.2 0.2 {}
