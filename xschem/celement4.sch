v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
celement4.sch   Muller C-element of 4 inputs, no reset
============================================================
Typed out by draw.py from its table; edit the table.} 0 -260 0 0 0.4 0.4 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=a}
C {ipin.sym} -200 30 0 0 {name=p2 lab=b}
C {ipin.sym} -200 60 0 0 {name=p3 lab=c}
C {ipin.sym} -200 90 0 0 {name=p4 lab=d}
C {opin.sym} -100 120 0 0 {name=p5 lab=y}
C {iopin.sym} -200 150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 180 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 40 0 0 {name=MPSA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 40 0 0 {name=l2 lab=a}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=ps1}
C {lab_pin.sym} 120 40 0 1 {name=l4 lab=vdd}
T {series stack, wide for the tree's delay} 190 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 40 0 0 {name=MNSA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 10 0 1 {name=l5 lab=yn}
C {lab_pin.sym} 600 40 0 0 {name=l6 lab=a}
C {lab_pin.sym} 640 70 0 1 {name=l7 lab=ns1}
C {lab_pin.sym} 640 40 0 1 {name=l8 lab=vss}
T {series stack, wide for the tree's delay} 710 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 40 0 0 {name=MPSB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 10 0 1 {name=l9 lab=ps1}
C {lab_pin.sym} 1120 40 0 0 {name=l10 lab=b}
C {lab_pin.sym} 1160 70 0 1 {name=l11 lab=ps2}
C {lab_pin.sym} 1160 40 0 1 {name=l12 lab=vdd}
T {series stack, wide for the tree's delay} 1230 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 40 0 0 {name=MNSB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 10 0 1 {name=l13 lab=ns1}
C {lab_pin.sym} 1640 40 0 0 {name=l14 lab=b}
C {lab_pin.sym} 1680 70 0 1 {name=l15 lab=ns2}
C {lab_pin.sym} 1680 40 0 1 {name=l16 lab=vss}
T {series stack, wide for the tree's delay} 1750 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 240 0 0 {name=MPSC L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 210 0 1 {name=l17 lab=ps2}
C {lab_pin.sym} 80 240 0 0 {name=l18 lab=c}
C {lab_pin.sym} 120 270 0 1 {name=l19 lab=ps3}
C {lab_pin.sym} 120 240 0 1 {name=l20 lab=vdd}
T {series stack, wide for the tree's delay} 190 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 240 0 0 {name=MNSC L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 210 0 1 {name=l21 lab=ns2}
C {lab_pin.sym} 600 240 0 0 {name=l22 lab=c}
C {lab_pin.sym} 640 270 0 1 {name=l23 lab=ns3}
C {lab_pin.sym} 640 240 0 1 {name=l24 lab=vss}
T {series stack, wide for the tree's delay} 710 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 240 0 0 {name=MPSD L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 210 0 1 {name=l25 lab=ps3}
C {lab_pin.sym} 1120 240 0 0 {name=l26 lab=d}
C {lab_pin.sym} 1160 270 0 1 {name=l27 lab=yn}
C {lab_pin.sym} 1160 240 0 1 {name=l28 lab=vdd}
T {series stack, wide for the tree's delay} 1230 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 240 0 0 {name=MNSD L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 210 0 1 {name=l29 lab=ns3}
C {lab_pin.sym} 1640 240 0 0 {name=l30 lab=d}
C {lab_pin.sym} 1680 270 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1680 240 0 1 {name=l32 lab=vss}
T {series stack, wide for the tree's delay} 1750 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 440 0 0 {name=MPKY L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 410 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 80 440 0 0 {name=l34 lab=y}
C {lab_pin.sym} 120 470 0 1 {name=l35 lab=pk}
C {lab_pin.sym} 120 440 0 1 {name=l36 lab=vdd}
T {keeper, least width} 190 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 440 0 0 {name=MNKY L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 410 0 1 {name=l37 lab=yn}
C {lab_pin.sym} 600 440 0 0 {name=l38 lab=y}
C {lab_pin.sym} 640 470 0 1 {name=l39 lab=nk}
C {lab_pin.sym} 640 440 0 1 {name=l40 lab=vss}
T {keeper, least width} 710 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 440 0 0 {name=MPKA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 410 0 1 {name=l41 lab=pk}
C {lab_pin.sym} 1120 440 0 0 {name=l42 lab=a}
C {lab_pin.sym} 1160 470 0 1 {name=l43 lab=yn}
C {lab_pin.sym} 1160 440 0 1 {name=l44 lab=vdd}
T {keeper, least width} 1230 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 440 0 0 {name=MNKA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 410 0 1 {name=l45 lab=nk}
C {lab_pin.sym} 1640 440 0 0 {name=l46 lab=a}
C {lab_pin.sym} 1680 470 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1680 440 0 1 {name=l48 lab=vss}
T {keeper, least width} 1750 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 640 0 0 {name=MPKB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 610 0 1 {name=l49 lab=pk}
C {lab_pin.sym} 80 640 0 0 {name=l50 lab=b}
C {lab_pin.sym} 120 670 0 1 {name=l51 lab=yn}
C {lab_pin.sym} 120 640 0 1 {name=l52 lab=vdd}
T {keeper, least width} 190 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 640 0 0 {name=MNKB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 610 0 1 {name=l53 lab=nk}
C {lab_pin.sym} 600 640 0 0 {name=l54 lab=b}
C {lab_pin.sym} 640 670 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 640 640 0 1 {name=l56 lab=vss}
T {keeper, least width} 710 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 640 0 0 {name=MPKC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 610 0 1 {name=l57 lab=pk}
C {lab_pin.sym} 1120 640 0 0 {name=l58 lab=c}
C {lab_pin.sym} 1160 670 0 1 {name=l59 lab=yn}
C {lab_pin.sym} 1160 640 0 1 {name=l60 lab=vdd}
T {keeper, least width} 1230 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 640 0 0 {name=MNKC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 610 0 1 {name=l61 lab=nk}
C {lab_pin.sym} 1640 640 0 0 {name=l62 lab=c}
C {lab_pin.sym} 1680 670 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1680 640 0 1 {name=l64 lab=vss}
T {keeper, least width} 1750 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 840 0 0 {name=MPKD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 810 0 1 {name=l65 lab=pk}
C {lab_pin.sym} 80 840 0 0 {name=l66 lab=d}
C {lab_pin.sym} 120 870 0 1 {name=l67 lab=yn}
C {lab_pin.sym} 120 840 0 1 {name=l68 lab=vdd}
T {keeper, least width} 190 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 840 0 0 {name=MNKD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 810 0 1 {name=l69 lab=nk}
C {lab_pin.sym} 600 840 0 0 {name=l70 lab=d}
C {lab_pin.sym} 640 870 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 640 840 0 1 {name=l72 lab=vss}
T {keeper, least width} 710 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 840 0 0 {name=MNy L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 810 0 1 {name=l73 lab=y}
C {lab_pin.sym} 1120 840 0 0 {name=l74 lab=yn}
C {lab_pin.sym} 1160 870 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1160 840 0 1 {name=l76 lab=vss}
T {output, least width} 1230 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 840 0 0 {name=MPy L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 810 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1640 840 0 0 {name=l78 lab=yn}
C {lab_pin.sym} 1680 870 0 1 {name=l79 lab=y}
C {lab_pin.sym} 1680 840 0 1 {name=l80 lab=vdd}
T {output, least width} 1750 870 0 0 0.2 0.2 {}
