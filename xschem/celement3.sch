v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {====================================================
celement3.sch   Muller C-element of 3 inputs with reset
====================================================} -40 -340 0 0 0.4 0.4 {}
C {ipin.sym} 0 -80 0 0 {name=p1 lab=a}
C {ipin.sym} 0 -60 0 0 {name=p2 lab=b}
C {ipin.sym} 0 -40 0 0 {name=p3 lab=c}
C {ipin.sym} 0 780 0 0 {name=p4 lab=reset}
C {opin.sym} 1380 280 0 0 {name=p5 lab=y}
C {iopin.sym} 0 -160 0 0 {name=p6 lab=vdd}
C {iopin.sym} 0 -120 0 0 {name=p7 lab=vss}
T {series stack, least width} 340 24 0 0 0.2 0.2 {layer=8}
T {series stack, least width} 340 384 0 0 0.2 0.2 {layer=8}
T {series stack, least width} 340 124 0 0 0.2 0.2 {layer=8}
T {series stack, least width} 340 484 0 0 0.2 0.2 {layer=8}
T {series stack, least width} 340 224 0 0 0.2 0.2 {layer=8}
T {series stack, least width} 340 584 0 0 0.2 0.2 {layer=8}
T {keeper, least width} 600 124 0 0 0.2 0.2 {layer=8}
T {keeper, least width} 600 384 0 0 0.2 0.2 {layer=8}
T {keeper, least width} 590 244 0 0 0.2 0.2 {layer=8}
T {keeper, least width} 590 504 0 0 0.2 0.2 {layer=8}
T {keeper, least width} 750 244 0 0 0.2 0.2 {layer=8}
T {keeper, least width} 750 504 0 0 0.2 0.2 {layer=8}
T {keeper, least width} 910 244 0 0 0.2 0.2 {layer=8}
T {keeper, least width} 910 504 0 0 0.2 0.2 {layer=8}
T {forces y low in reset} 1070 244 0 0 0.2 0.2 {layer=8}
T {shared by stack and keeper, twice least width} 1070 714 0 0 0.2 0.2 {layer=8}
T {local reset inverse} 180 754 0 0 0.2 0.2 {layer=8}
T {local reset inverse} 180 854 0 0 0.2 0.2 {layer=8}
T {output, least width} 1270 170 0 0 0.2 0.2 {layer=8}
T {output, least width} 1270 390 0 0 0.2 0.2 {layer=8}
N 0 -80 220 -80 {lab=a}
N 220 -80 220 0 {lab=a}
N 220 0 220 360 {lab=a}
N 220 0 280 0 {lab=a}
N 220 360 280 360 {lab=a}
N 0 -60 200 -60 {lab=b}
N 200 -60 200 100 {lab=b}
N 200 100 200 460 {lab=b}
N 200 100 280 100 {lab=b}
N 200 460 280 460 {lab=b}
N 0 -40 180 -40 {lab=c}
N 180 -40 180 200 {lab=c}
N 180 200 180 560 {lab=c}
N 180 200 280 200 {lab=c}
N 180 560 280 560 {lab=c}
N 580 390 580 420 {lab=nk}
N 580 420 660 420 {lab=nk}
N 660 420 740 420 {lab=nk}
N 740 420 900 420 {lab=nk}
N 580 450 580 420 {lab=nk}
N 740 450 740 420 {lab=nk}
N 900 450 900 420 {lab=nk}
N 580 510 580 630 {lab=nr}
N 740 510 740 630 {lab=nr}
N 900 510 900 630 {lab=nr}
N 320 590 320 630 {lab=nr}
N 320 630 440 630 {lab=nr}
N 440 630 580 630 {lab=nr}
N 580 630 740 630 {lab=nr}
N 740 630 900 630 {lab=nr}
N 900 630 1060 630 {lab=nr}
N 1060 660 1060 630 {lab=nr}
N 320 390 320 410 {lab=ns1}
N 320 410 320 430 {lab=ns1}
N 320 490 320 510 {lab=ns2}
N 320 510 320 530 {lab=ns2}
N 580 130 580 160 {lab=pk}
N 580 160 660 160 {lab=pk}
N 660 160 740 160 {lab=pk}
N 740 160 900 160 {lab=pk}
N 580 190 580 160 {lab=pk}
N 740 190 740 160 {lab=pk}
N 900 190 900 160 {lab=pk}
N 320 30 320 50 {lab=ps1}
N 320 50 320 70 {lab=ps1}
N 320 130 320 150 {lab=ps2}
N 320 150 320 170 {lab=ps2}
N 120 730 120 780 {lab=reset}
N 0 780 120 780 {lab=reset}
N 120 780 120 830 {lab=reset}
N 980 690 1020 690 {lab=rn}
N 160 760 160 780 {lab=rn}
N 160 780 160 800 {lab=rn}
N 160 780 300 780 {lab=rn}
N 300 780 980 780 {lab=rn}
N 980 780 980 690 {lab=rn}
N 320 -30 320 -50 {lab=vdd}
N 580 70 580 50 {lab=vdd}
N 1060 190 1060 170 {lab=vdd}
N 1260 190 1260 170 {lab=vdd}
N 160 700 160 680 {lab=vdd}
N 1260 370 1260 390 {lab=vss}
N 1060 720 1060 740 {lab=vss}
N 160 860 160 880 {lab=vss}
N 520 -180 1340 -180 {lab=y}
N 1340 -180 1340 280 {lab=y}
N 520 100 520 360 {lab=y}
N 520 100 520 -180 {lab=y}
N 540 100 520 100 {lab=y}
N 1260 250 1260 280 {lab=y}
N 1260 280 1340 280 {lab=y}
N 1260 280 1260 310 {lab=y}
N 1340 280 1380 280 {lab=y}
N 520 360 540 360 {lab=y}
N 1220 220 1220 280 {lab=yn}
N 320 230 320 280 {lab=yn}
N 580 250 580 280 {lab=yn}
N 740 250 740 280 {lab=yn}
N 900 250 900 280 {lab=yn}
N 1060 250 1060 280 {lab=yn}
N 320 280 320 330 {lab=yn}
N 320 280 440 280 {lab=yn}
N 440 280 580 280 {lab=yn}
N 580 280 740 280 {lab=yn}
N 740 280 900 280 {lab=yn}
N 900 280 1060 280 {lab=yn}
N 1060 280 1220 280 {lab=yn}
N 1220 280 1220 340 {lab=yn}
N 580 330 580 280 {lab=yn}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPSA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 0 0 1 {name=l1 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 360 0 0 {name=MNSA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 360 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MPSB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 100 0 1 {name=l3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 460 0 0 {name=MNSB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 460 0 1 {name=l4 lab=vss}
C {lab_wire.sym} 320 50 0 0 {name=l5 lab=ps1}
C {lab_wire.sym} 320 410 0 0 {name=l6 lab=ns1}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MPSC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 200 0 1 {name=l7 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 560 0 0 {name=MNSC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 560 0 1 {name=l8 lab=vss}
C {lab_wire.sym} 320 150 0 0 {name=l9 lab=ps2}
C {lab_wire.sym} 320 510 0 0 {name=l10 lab=ns2}
C {lab_pin.sym} 320 -50 0 1 {name=l11 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 100 0 0 {name=MPKY L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 100 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 360 0 0 {name=MNKY L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 360 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 580 50 0 1 {name=l14 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 220 0 0 {name=MPKA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 220 0 1 {name=l15 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 480 0 0 {name=MNKA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 480 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 540 220 0 0 {name=l17 lab=a}
C {lab_pin.sym} 540 480 0 0 {name=l18 lab=a}
C {sky130_fd_pr/pfet_01v8.sym} 720 220 0 0 {name=MPKB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 220 0 1 {name=l19 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 480 0 0 {name=MNKB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 480 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 700 220 0 0 {name=l21 lab=b}
C {lab_pin.sym} 700 480 0 0 {name=l22 lab=b}
C {sky130_fd_pr/pfet_01v8.sym} 880 220 0 0 {name=MPKC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 220 0 1 {name=l23 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 480 0 0 {name=MNKC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 480 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 860 220 0 0 {name=l25 lab=c}
C {lab_pin.sym} 860 480 0 0 {name=l26 lab=c}
C {lab_wire.sym} 660 160 0 0 {name=l27 lab=pk}
C {lab_wire.sym} 660 420 0 0 {name=l28 lab=nk}
C {sky130_fd_pr/pfet_01v8.sym} 1040 220 0 0 {name=MPR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 220 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1020 220 0 0 {name=l30 lab=rn}
C {lab_pin.sym} 1060 170 0 1 {name=l31 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 690 0 0 {name=MNR L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 690 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1060 740 0 1 {name=l33 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 140 730 0 0 {name=MPrn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 730 0 1 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 140 830 0 0 {name=MNrn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 830 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 160 680 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 160 880 0 1 {name=l37 lab=vss}
C {lab_wire.sym} 300 780 0 0 {name=l38 lab=rn}
C {lab_wire.sym} 440 630 0 0 {name=l39 lab=nr}
C {sky130_fd_pr/pfet_01v8.sym} 1240 220 0 0 {name=MPy L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 220 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 340 0 0 {name=MNy L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 340 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1260 170 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1260 390 0 0 {name=l43 lab=vss}
C {lab_wire.sym} 440 280 0 0 {name=l44 lab=yn}
