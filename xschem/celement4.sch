v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {====================================================
celement4.sch   Muller C-element of 4 inputs, no reset
====================================================} -40 -360 0 0 0.4 0.4 {}
C {ipin.sym} 0 -100 0 0 {name=p1 lab=a}
C {ipin.sym} 0 -80 0 0 {name=p2 lab=b}
C {ipin.sym} 0 -60 0 0 {name=p3 lab=c}
C {ipin.sym} 0 -40 0 0 {name=p4 lab=d}
C {opin.sym} 1540 380 0 0 {name=p5 lab=y}
C {iopin.sym} 0 -180 0 0 {name=p6 lab=vdd}
C {iopin.sym} 0 -140 0 0 {name=p7 lab=vss}
T {series stack, least width} 340 24 0 0 0.2 0.2 {layer=8}
T {series stack, least width} 340 484 0 0 0.2 0.2 {layer=8}
T {series stack, least width} 340 124 0 0 0.2 0.2 {layer=8}
T {series stack, least width} 340 584 0 0 0.2 0.2 {layer=8}
T {series stack, least width} 340 224 0 0 0.2 0.2 {layer=8}
T {series stack, least width} 340 684 0 0 0.2 0.2 {layer=8}
T {series stack, least width} 340 324 0 0 0.2 0.2 {layer=8}
T {series stack, least width} 340 784 0 0 0.2 0.2 {layer=8}
T {keeper, least width} 600 224 0 0 0.2 0.2 {layer=8}
T {keeper, least width} 600 484 0 0 0.2 0.2 {layer=8}
T {keeper, least width} 590 344 0 0 0.2 0.2 {layer=8}
T {keeper, least width} 590 604 0 0 0.2 0.2 {layer=8}
T {keeper, least width} 750 344 0 0 0.2 0.2 {layer=8}
T {keeper, least width} 750 604 0 0 0.2 0.2 {layer=8}
T {keeper, least width} 910 344 0 0 0.2 0.2 {layer=8}
T {keeper, least width} 910 604 0 0 0.2 0.2 {layer=8}
T {keeper, least width} 1070 344 0 0 0.2 0.2 {layer=8}
T {keeper, least width} 1070 604 0 0 0.2 0.2 {layer=8}
T {output, least width} 1430 270 0 0 0.2 0.2 {layer=8}
T {output, least width} 1430 490 0 0 0.2 0.2 {layer=8}
T {No reset is needed because reset holds the precharge on, so every input
is low and y follows them low. The four-high stacks are at least width,
because energy binds and the read latency has a wide margin.} 0 -480 0 0 0.25 0.25 {}
N 0 -100 220 -100 {lab=a}
N 220 -100 220 0 {lab=a}
N 220 0 220 460 {lab=a}
N 220 0 280 0 {lab=a}
N 220 460 280 460 {lab=a}
N 0 -80 200 -80 {lab=b}
N 200 -80 200 100 {lab=b}
N 200 100 200 560 {lab=b}
N 200 100 280 100 {lab=b}
N 200 560 280 560 {lab=b}
N 0 -60 180 -60 {lab=c}
N 180 -60 180 200 {lab=c}
N 180 200 180 660 {lab=c}
N 180 200 280 200 {lab=c}
N 180 660 280 660 {lab=c}
N 0 -40 160 -40 {lab=d}
N 160 -40 160 300 {lab=d}
N 160 300 160 760 {lab=d}
N 160 300 280 300 {lab=d}
N 160 760 280 760 {lab=d}
N 580 490 580 520 {lab=nk}
N 580 520 660 520 {lab=nk}
N 660 520 740 520 {lab=nk}
N 740 520 900 520 {lab=nk}
N 900 520 1060 520 {lab=nk}
N 580 550 580 520 {lab=nk}
N 740 550 740 520 {lab=nk}
N 900 550 900 520 {lab=nk}
N 1060 550 1060 520 {lab=nk}
N 320 490 320 510 {lab=ns1}
N 320 510 320 530 {lab=ns1}
N 320 590 320 610 {lab=ns2}
N 320 610 320 630 {lab=ns2}
N 320 690 320 710 {lab=ns3}
N 320 710 320 730 {lab=ns3}
N 580 230 580 260 {lab=pk}
N 580 260 660 260 {lab=pk}
N 660 260 740 260 {lab=pk}
N 740 260 900 260 {lab=pk}
N 900 260 1060 260 {lab=pk}
N 580 290 580 260 {lab=pk}
N 740 290 740 260 {lab=pk}
N 900 290 900 260 {lab=pk}
N 1060 290 1060 260 {lab=pk}
N 320 30 320 50 {lab=ps1}
N 320 50 320 70 {lab=ps1}
N 320 130 320 150 {lab=ps2}
N 320 150 320 170 {lab=ps2}
N 320 230 320 250 {lab=ps3}
N 320 250 320 270 {lab=ps3}
N 320 -30 320 -50 {lab=vdd}
N 580 170 580 150 {lab=vdd}
N 1420 290 1420 270 {lab=vdd}
N 1420 470 1420 490 {lab=vss}
N 580 610 580 830 {lab=vss}
N 740 610 740 830 {lab=vss}
N 900 610 900 830 {lab=vss}
N 1060 610 1060 830 {lab=vss}
N 320 790 320 830 {lab=vss}
N 320 830 580 830 {lab=vss}
N 580 830 740 830 {lab=vss}
N 740 830 900 830 {lab=vss}
N 900 830 1060 830 {lab=vss}
N 520 -200 1500 -200 {lab=y}
N 1500 -200 1500 380 {lab=y}
N 520 200 520 460 {lab=y}
N 520 200 520 -200 {lab=y}
N 540 200 520 200 {lab=y}
N 1420 350 1420 380 {lab=y}
N 1420 380 1500 380 {lab=y}
N 1420 380 1420 410 {lab=y}
N 1500 380 1540 380 {lab=y}
N 520 460 540 460 {lab=y}
N 1380 320 1380 380 {lab=yn}
N 320 330 320 380 {lab=yn}
N 580 350 580 380 {lab=yn}
N 740 350 740 380 {lab=yn}
N 900 350 900 380 {lab=yn}
N 1060 350 1060 380 {lab=yn}
N 320 380 320 430 {lab=yn}
N 320 380 440 380 {lab=yn}
N 440 380 580 380 {lab=yn}
N 580 380 740 380 {lab=yn}
N 740 380 900 380 {lab=yn}
N 900 380 1060 380 {lab=yn}
N 1060 380 1380 380 {lab=yn}
N 1380 380 1380 440 {lab=yn}
N 580 430 580 380 {lab=yn}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPSA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 0 0 1 {name=l1 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 460 0 0 {name=MNSA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 460 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MPSB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 100 0 1 {name=l3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 560 0 0 {name=MNSB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 560 0 1 {name=l4 lab=vss}
C {lab_wire.sym} 320 50 0 0 {name=l5 lab=ps1}
C {lab_wire.sym} 320 510 0 0 {name=l6 lab=ns1}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MPSC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 200 0 1 {name=l7 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 660 0 0 {name=MNSC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 660 0 1 {name=l8 lab=vss}
C {lab_wire.sym} 320 150 0 0 {name=l9 lab=ps2}
C {lab_wire.sym} 320 610 0 0 {name=l10 lab=ns2}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MPSD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 300 0 1 {name=l11 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 760 0 0 {name=MNSD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 760 0 1 {name=l12 lab=vss}
C {lab_wire.sym} 320 250 0 0 {name=l13 lab=ps3}
C {lab_wire.sym} 320 710 0 0 {name=l14 lab=ns3}
C {lab_pin.sym} 320 -50 0 1 {name=l15 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 200 0 0 {name=MPKY L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 200 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 460 0 0 {name=MNKY L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 460 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 580 150 0 1 {name=l18 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 320 0 0 {name=MPKA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 320 0 1 {name=l19 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 580 0 0 {name=MNKA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 580 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 540 320 0 0 {name=l21 lab=a}
C {lab_pin.sym} 540 580 0 0 {name=l22 lab=a}
C {sky130_fd_pr/pfet_01v8.sym} 720 320 0 0 {name=MPKB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 320 0 1 {name=l23 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 580 0 0 {name=MNKB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 580 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 700 320 0 0 {name=l25 lab=b}
C {lab_pin.sym} 700 580 0 0 {name=l26 lab=b}
C {sky130_fd_pr/pfet_01v8.sym} 880 320 0 0 {name=MPKC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 320 0 1 {name=l27 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 580 0 0 {name=MNKC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 580 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 860 320 0 0 {name=l29 lab=c}
C {lab_pin.sym} 860 580 0 0 {name=l30 lab=c}
C {sky130_fd_pr/pfet_01v8.sym} 1040 320 0 0 {name=MPKD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 320 0 1 {name=l31 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 580 0 0 {name=MNKD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 580 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1020 320 0 0 {name=l33 lab=d}
C {lab_pin.sym} 1020 580 0 0 {name=l34 lab=d}
C {lab_wire.sym} 660 260 0 0 {name=l35 lab=pk}
C {lab_wire.sym} 660 520 0 0 {name=l36 lab=nk}
C {lab_pin.sym} 1060 830 0 1 {name=l37 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 320 0 0 {name=MPy L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 320 0 1 {name=l38 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 440 0 0 {name=MNy L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 440 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1420 270 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 1420 490 0 0 {name=l41 lab=vss}
C {lab_wire.sym} 440 380 0 0 {name=l42 lab=yn}
