v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
celement.sch   Muller C-element of 2 inputs with reset
============================================================
Typed out by draw.py from its table; edit the table.} 0 -260 0 0 0.4 0.4 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=a}
C {ipin.sym} -200 30 0 0 {name=p2 lab=b}
C {ipin.sym} -200 60 0 0 {name=p3 lab=reset}
C {opin.sym} -100 90 0 0 {name=p4 lab=y}
C {iopin.sym} -200 120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 150 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 40 0 0 {name=MPSA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 40 0 0 {name=l2 lab=a}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=ps1}
C {lab_pin.sym} 120 40 0 1 {name=l4 lab=vdd}
T {series stack, least width} 190 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 40 0 0 {name=MNSA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 10 0 1 {name=l5 lab=yn}
C {lab_pin.sym} 600 40 0 0 {name=l6 lab=a}
C {lab_pin.sym} 640 70 0 1 {name=l7 lab=ns1}
C {lab_pin.sym} 640 40 0 1 {name=l8 lab=vss}
T {series stack, least width} 710 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 40 0 0 {name=MPSB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 10 0 1 {name=l9 lab=ps1}
C {lab_pin.sym} 1120 40 0 0 {name=l10 lab=b}
C {lab_pin.sym} 1160 70 0 1 {name=l11 lab=yn}
C {lab_pin.sym} 1160 40 0 1 {name=l12 lab=vdd}
T {series stack, least width} 1230 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 40 0 0 {name=MNSB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 10 0 1 {name=l13 lab=ns1}
C {lab_pin.sym} 1640 40 0 0 {name=l14 lab=b}
C {lab_pin.sym} 1680 70 0 1 {name=l15 lab=nr}
C {lab_pin.sym} 1680 40 0 1 {name=l16 lab=vss}
T {series stack, least width} 1750 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 240 0 0 {name=MPKY L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 210 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 80 240 0 0 {name=l18 lab=y}
C {lab_pin.sym} 120 270 0 1 {name=l19 lab=pk}
C {lab_pin.sym} 120 240 0 1 {name=l20 lab=vdd}
T {keeper, least width} 190 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 240 0 0 {name=MNKY L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 210 0 1 {name=l21 lab=yn}
C {lab_pin.sym} 600 240 0 0 {name=l22 lab=y}
C {lab_pin.sym} 640 270 0 1 {name=l23 lab=nk}
C {lab_pin.sym} 640 240 0 1 {name=l24 lab=vss}
T {keeper, least width} 710 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 240 0 0 {name=MPKA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 210 0 1 {name=l25 lab=pk}
C {lab_pin.sym} 1120 240 0 0 {name=l26 lab=a}
C {lab_pin.sym} 1160 270 0 1 {name=l27 lab=yn}
C {lab_pin.sym} 1160 240 0 1 {name=l28 lab=vdd}
T {keeper, least width} 1230 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 240 0 0 {name=MNKA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 210 0 1 {name=l29 lab=nk}
C {lab_pin.sym} 1640 240 0 0 {name=l30 lab=a}
C {lab_pin.sym} 1680 270 0 1 {name=l31 lab=nr}
C {lab_pin.sym} 1680 240 0 1 {name=l32 lab=vss}
T {keeper, least width} 1750 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 440 0 0 {name=MPKB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 410 0 1 {name=l33 lab=pk}
C {lab_pin.sym} 80 440 0 0 {name=l34 lab=b}
C {lab_pin.sym} 120 470 0 1 {name=l35 lab=yn}
C {lab_pin.sym} 120 440 0 1 {name=l36 lab=vdd}
T {keeper, least width} 190 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 440 0 0 {name=MNKB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 410 0 1 {name=l37 lab=nk}
C {lab_pin.sym} 600 440 0 0 {name=l38 lab=b}
C {lab_pin.sym} 640 470 0 1 {name=l39 lab=nr}
C {lab_pin.sym} 640 440 0 1 {name=l40 lab=vss}
T {keeper, least width} 710 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 440 0 0 {name=MNR L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 410 0 1 {name=l41 lab=nr}
C {lab_pin.sym} 1120 440 0 0 {name=l42 lab=rn}
C {lab_pin.sym} 1160 470 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1160 440 0 1 {name=l44 lab=vss}
T {shared by stack and keeper, twice least width} 1230 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 440 0 0 {name=MPR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 410 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1640 440 0 0 {name=l46 lab=rn}
C {lab_pin.sym} 1680 470 0 1 {name=l47 lab=yn}
C {lab_pin.sym} 1680 440 0 1 {name=l48 lab=vdd}
T {forces y low in reset} 1750 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 640 0 0 {name=MNrn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 610 0 1 {name=l49 lab=rn}
C {lab_pin.sym} 80 640 0 0 {name=l50 lab=reset}
C {lab_pin.sym} 120 670 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 120 640 0 1 {name=l52 lab=vss}
T {local reset inverse} 190 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 640 0 0 {name=MPrn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 610 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 600 640 0 0 {name=l54 lab=reset}
C {lab_pin.sym} 640 670 0 1 {name=l55 lab=rn}
C {lab_pin.sym} 640 640 0 1 {name=l56 lab=vdd}
T {local reset inverse} 710 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 640 0 0 {name=MNy L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 610 0 1 {name=l57 lab=y}
C {lab_pin.sym} 1120 640 0 0 {name=l58 lab=yn}
C {lab_pin.sym} 1160 670 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1160 640 0 1 {name=l60 lab=vss}
T {output, least width} 1230 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 640 0 0 {name=MPy L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 610 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1640 640 0 0 {name=l62 lab=yn}
C {lab_pin.sym} 1680 670 0 1 {name=l63 lab=y}
C {lab_pin.sym} 1680 640 0 1 {name=l64 lab=vdd}
T {output, least width} 1750 670 0 0 0.2 0.2 {}
