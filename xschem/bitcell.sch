v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {====================================================
bitcell.sch   6T cell, cell ratio 3
====================================================} -80 -420 0 0 0.4 0.4 {}
C {iopin.sym} 20 -260 0 0 {name=p1 lab=bl}
C {iopin.sym} 880 -260 0 0 {name=p2 lab=blb}
C {ipin.sym} -60 -200 0 0 {name=p3 lab=wl}
C {iopin.sym} -60 220 0 0 {name=p4 lab=vdd}
C {iopin.sym} -60 260 0 0 {name=p5 lab=vss}
T {least width, weak for the fs_cold write} 300 -180 0 1 0.2 0.2 {layer=8}
T {cell ratio 3, read SNM at sf_hot} 300 160 0 1 0.2 0.2 {layer=8}
T {least width, weak for the fs_cold write} 600 -180 0 0 0.2 0.2 {layer=8}
T {cell ratio 3, read SNM at sf_hot} 600 160 0 0 0.2 0.2 {layer=8}
T {least W and L, keeps the write} 50 25 0 0 0.2 0.2 {layer=8}
T {least W and L, keeps the write} 850 25 0 1 0.2 0.2 {layer=8}
N 20 -260 20 -20 {lab=bl}
N 20 -20 160 -20 {lab=bl}
N 880 -260 880 -20 {lab=blb}
N 880 -20 740 -20 {lab=blb}
N 560 -80 560 0 {lab=q}
N 300 -50 300 -20 {lab=q}
N 220 -20 300 -20 {lab=q}
N 300 -20 300 0 {lab=q}
N 300 0 300 50 {lab=q}
N 300 0 430 0 {lab=q}
N 430 0 560 0 {lab=q}
N 560 0 560 80 {lab=q}
N 340 -80 340 30 {lab=qb}
N 600 -50 600 -20 {lab=qb}
N 600 -20 600 30 {lab=qb}
N 680 -20 600 -20 {lab=qb}
N 340 30 340 80 {lab=qb}
N 470 30 340 30 {lab=qb}
N 600 30 600 50 {lab=qb}
N 600 30 470 30 {lab=qb}
N 300 -110 300 -130 {lab=vdd}
N 600 -110 600 -130 {lab=vdd}
N 300 110 300 130 {lab=vss}
N 600 110 600 130 {lab=vss}
N -60 -200 190 -200 {lab=wl}
N 190 -200 710 -200 {lab=wl}
N 190 -200 190 -60 {lab=wl}
N 710 -200 710 -60 {lab=wl}
C {sky130_fd_pr/pfet_01v8.sym} 320 -80 0 1 {name=MPU1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -80 0 0 {name=l1 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 80 0 1 {name=MPD1 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 80 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 580 -80 0 0 {name=MPU2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -80 0 1 {name=l3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 580 80 0 0 {name=MPD2 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 80 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 300 -130 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 300 130 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 600 -130 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 600 130 0 1 {name=l8 lab=vss}
C {lab_wire.sym} 430 0 0 0 {name=l9 lab=q}
C {lab_wire.sym} 470 30 0 0 {name=l10 lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 190 -40 3 1 {name=MAX1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 710 -40 1 0 {name=MAX2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 190 -20 3 0 {name=l11 lab=vss}
C {lab_pin.sym} 710 -20 3 0 {name=l12 lab=vss}
