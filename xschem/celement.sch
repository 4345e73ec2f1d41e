v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {====================================================
celement.sch   Muller C-element of 2 inputs with reset
====================================================} -40 -320 0 0 0.4 0.4 {}
C {ipin.sym} 0 -60 0 0 {name=p1 lab=a}
C {ipin.sym} 0 -40 0 0 {name=p2 lab=b}
C {ipin.sym} 0 600 0 0 {name=p3 lab=reset}
C {opin.sym} 1220 180 0 0 {name=p4 lab=y}
C {iopin.sym} 0 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 -100 0 0 {name=p6 lab=vss}
T {series stack, least width} 340 24 0 0 0.2 0.2 {layer=8}
T {series stack, least width} 340 284 0 0 0.2 0.2 {layer=8}
T {series stack, least width} 340 124 0 0 0.2 0.2 {layer=8}
T {series stack, least width} 340 384 0 0 0.2 0.2 {layer=8}
T {keeper, least width} 600 24 0 0 0.2 0.2 {layer=8}
T {keeper, least width} 600 284 0 0 0.2 0.2 {layer=8}
T {keeper, least width} 590 144 0 0 0.2 0.2 {layer=8}
T {keeper, least width} 590 404 0 0 0.2 0.2 {layer=8}
T {keeper, least width} 750 144 0 0 0.2 0.2 {layer=8}
T {keeper, least width} 750 404 0 0 0.2 0.2 {layer=8}
T {forces y low in reset} 910 144 0 0 0.2 0.2 {layer=8}
T {shared by stack and keeper, twice least width} 910 534 0 0 0.2 0.2 {layer=8}
T {local reset inverse} 180 574 0 0 0.2 0.2 {layer=8}
T {local reset inverse} 180 674 0 0 0.2 0.2 {layer=8}
T {output, least width} 1110 70 0 0 0.2 0.2 {layer=8}
T {output, least width} 1110 290 0 0 0.2 0.2 {layer=8}
N 0 -60 220 -60 {lab=a}
N 220 -60 220 0 {lab=a}
N 220 0 220 260 {lab=a}
N 220 0 280 0 {lab=a}
N 220 260 280 260 {lab=a}
N 0 -40 200 -40 {lab=b}
N 200 -40 200 100 {lab=b}
N 200 100 200 360 {lab=b}
N 200 100 280 100 {lab=b}
N 200 360 280 360 {lab=b}
N 580 290 580 320 {lab=nk}
N 580 320 660 320 {lab=nk}
N 660 320 740 320 {lab=nk}
N 580 350 580 320 {lab=nk}
N 740 350 740 320 {lab=nk}
N 320 390 320 450 {lab=nr}
N 580 410 580 450 {lab=nr}
N 740 410 740 450 {lab=nr}
N 320 450 440 450 {lab=nr}
N 440 450 580 450 {lab=nr}
N 580 450 740 450 {lab=nr}
N 740 450 900 450 {lab=nr}
N 900 480 900 450 {lab=nr}
N 320 290 320 310 {lab=ns1}
N 320 310 320 330 {lab=ns1}
N 580 30 580 60 {lab=pk}
N 580 60 660 60 {lab=pk}
N 660 60 740 60 {lab=pk}
N 580 90 580 60 {lab=pk}
N 740 90 740 60 {lab=pk}
N 320 30 320 50 {lab=ps1}
N 320 50 320 70 {lab=ps1}
N 120 550 120 600 {lab=reset}
N 0 600 120 600 {lab=reset}
N 120 600 120 650 {lab=reset}
N 820 510 860 510 {lab=rn}
N 160 580 160 600 {lab=rn}
N 160 600 160 620 {lab=rn}
N 160 600 300 600 {lab=rn}
N 300 600 820 600 {lab=rn}
N 820 600 820 510 {lab=rn}
N 320 -30 320 -50 {lab=vdd}
N 580 -30 580 -50 {lab=vdd}
N 900 90 900 70 {lab=vdd}
N 1100 90 1100 70 {lab=vdd}
N 160 520 160 500 {lab=vdd}
N 1100 270 1100 290 {lab=vss}
N 900 540 900 560 {lab=vss}
N 160 680 160 700 {lab=vss}
N 520 -160 1180 -160 {lab=y}
N 1180 -160 1180 180 {lab=y}
N 520 0 520 260 {lab=y}
N 520 0 520 -160 {lab=y}
N 540 0 520 0 {lab=y}
N 1100 150 1100 180 {lab=y}
N 1100 180 1180 180 {lab=y}
N 1100 180 1100 210 {lab=y}
N 1180 180 1220 180 {lab=y}
N 520 260 540 260 {lab=y}
N 1060 120 1060 180 {lab=yn}
N 320 130 320 180 {lab=yn}
N 580 150 580 180 {lab=yn}
N 740 150 740 180 {lab=yn}
N 900 150 900 180 {lab=yn}
N 320 180 320 230 {lab=yn}
N 320 180 440 180 {lab=yn}
N 440 180 580 180 {lab=yn}
N 580 180 740 180 {lab=yn}
N 740 180 900 180 {lab=yn}
N 900 180 1060 180 {lab=yn}
N 1060 180 1060 240 {lab=yn}
N 580 230 580 180 {lab=yn}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPSA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 0 0 1 {name=l1 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MNSA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 260 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MPSB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 100 0 1 {name=l3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 360 0 0 {name=MNSB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 360 0 1 {name=l4 lab=vss}
C {lab_wire.sym} 320 50 0 0 {name=l5 lab=ps1}
C {lab_wire.sym} 320 310 0 0 {name=l6 lab=ns1}
C {lab_pin.sym} 320 -50 0 1 {name=l7 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=MPKY L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 260 0 0 {name=MNKY L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 260 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 580 -50 0 1 {name=l10 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 120 0 0 {name=MPKA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 120 0 1 {name=l11 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 380 0 0 {name=MNKA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 380 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 540 120 0 0 {name=l13 lab=a}
C {lab_pin.sym} 540 380 0 0 {name=l14 lab=a}
C {sky130_fd_pr/pfet_01v8.sym} 720 120 0 0 {name=MPKB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 120 0 1 {name=l15 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 380 0 0 {name=MNKB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 380 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 700 120 0 0 {name=l17 lab=b}
C {lab_pin.sym} 700 380 0 0 {name=l18 lab=b}
C {lab_wire.sym} 660 60 0 0 {name=l19 lab=pk}
C {lab_wire.sym} 660 320 0 0 {name=l20 lab=nk}
C {sky130_fd_pr/pfet_01v8.sym} 880 120 0 0 {name=MPR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 120 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 860 120 0 0 {name=l22 lab=rn}
C {lab_pin.sym} 900 70 0 1 {name=l23 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 510 0 0 {name=MNR L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 510 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 900 560 0 1 {name=l25 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 140 550 0 0 {name=MPrn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 550 0 1 {name=l26 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 140 650 0 0 {name=MNrn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 650 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 160 500 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 160 700 0 1 {name=l29 lab=vss}
C {lab_wire.sym} 300 600 0 0 {name=l30 lab=rn}
C {lab_wire.sym} 440 450 0 0 {name=l31 lab=nr}
C {sky130_fd_pr/pfet_01v8.sym} 1080 120 0 0 {name=MPy L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 120 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1080 240 0 0 {name=MNy L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 240 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1100 70 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1100 290 0 0 {name=l35 lab=vss}
C {lab_wire.sym} 440 180 0 0 {name=l36 lab=yn}
