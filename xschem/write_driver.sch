v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {====================================================
write_driver.sch   cross-coupled bitline write driver
====================================================} -40 -400 0 0 0.4 0.4 {}
C {iopin.sym} 880 -20 0 0 {name=p1 lab=bl}
C {iopin.sym} 880 40 0 0 {name=p2 lab=blb}
C {ipin.sym} 0 10 0 0 {name=p3 lab=d}
C {ipin.sym} 0 250 0 0 {name=p4 lab=wen}
C {iopin.sym} 0 -160 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 -120 0 0 {name=p6 lab=vss}
T {local data inverse} 140 -20 0 0 0.2 0.2 {layer=8}
T {local data inverse} 140 80 0 0 0.2 0.2 {layer=8}
T {local enable inverse} 140 220 0 0 0.2 0.2 {layer=8}
T {local enable inverse} 140 320 0 0 0.2 0.2 {layer=8}
T {feeds both pull-ups, twice the pair} 650 -220 0 0 0.2 0.2 {layer=8}
T {holds the high side against the cell} 480 -60 0 1 0.2 0.2 {layer=8}
T {holds the high side against the cell} 760 -120 0 0 0.2 0.2 {layer=8}
T {low side to 10% in 0.3 ns} 300 120 0 0 0.2 0.2 {layer=8}
T {low side to 10% in 0.3 ns} 300 220 0 0 0.2 0.2 {layer=8}
T {low side to 10% in 0.3 ns} 840 120 0 0 0.2 0.2 {layer=8}
T {low side to 10% in 0.3 ns} 840 240 0 0 0.2 0.2 {layer=8}
N 520 -70 520 -20 {lab=bl}
N 520 -20 520 70 {lab=bl}
N 520 -20 680 -20 {lab=bl}
N 680 -20 680 -100 {lab=bl}
N 680 -20 880 -20 {lab=bl}
N 720 -70 720 20 {lab=blb}
N 560 20 560 -100 {lab=blb}
N 720 20 720 40 {lab=blb}
N 720 20 560 20 {lab=blb}
N 720 40 720 70 {lab=blb}
N 720 40 880 40 {lab=blb}
N 80 -40 80 10 {lab=d}
N 0 10 40 10 {lab=d}
N 40 10 80 10 {lab=d}
N 40 10 40 400 {lab=d}
N 80 10 80 60 {lab=d}
N 820 200 760 200 {lab=d}
N 40 400 820 400 {lab=d}
N 820 400 820 200 {lab=d}
N 120 -10 120 10 {lab=dn}
N 120 10 120 30 {lab=dn}
N 120 10 300 10 {lab=dn}
N 300 10 400 10 {lab=dn}
N 400 10 400 200 {lab=dn}
N 400 200 480 200 {lab=dn}
N 520 -160 620 -160 {lab=ph}
N 620 -160 680 -160 {lab=ph}
N 680 -160 720 -160 {lab=ph}
N 720 -160 720 -130 {lab=ph}
N 520 -130 520 -160 {lab=ph}
N 520 130 520 150 {lab=sl}
N 520 150 520 170 {lab=sl}
N 720 130 720 150 {lab=sr}
N 720 150 720 170 {lab=sr}
N 620 -220 620 -240 {lab=vdd}
N 120 -70 120 -90 {lab=vdd}
N 120 170 120 150 {lab=vdd}
N 120 90 120 110 {lab=vss}
N 520 230 520 250 {lab=vss}
N 720 230 720 250 {lab=vss}
N 120 330 120 350 {lab=vss}
N 440 100 480 100 {lab=wen}
N 800 100 760 100 {lab=wen}
N 80 200 80 250 {lab=wen}
N 0 250 60 250 {lab=wen}
N 60 250 80 250 {lab=wen}
N 60 250 60 380 {lab=wen}
N 80 250 80 300 {lab=wen}
N 60 380 440 380 {lab=wen}
N 440 380 800 380 {lab=wen}
N 440 380 440 100 {lab=wen}
N 800 380 800 100 {lab=wen}
N 200 -190 400 -190 {lab=wn}
N 400 -190 580 -190 {lab=wn}
N 120 230 120 250 {lab=wn}
N 120 250 200 250 {lab=wn}
N 120 250 120 270 {lab=wn}
N 200 250 200 -190 {lab=wn}
C {sky130_fd_pr/pfet_01v8.sym} 100 -40 0 0 {name=MDP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -40 0 1 {name=l1 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=MDN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 60 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 200 0 0 {name=MWP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 200 0 1 {name=l3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=MWN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 300 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 120 -90 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 120 110 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 120 150 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 120 350 0 1 {name=l8 lab=vss}
C {lab_wire.sym} 300 10 0 0 {name=l9 lab=dn}
C {lab_wire.sym} 400 -190 0 0 {name=l10 lab=wn}
C {sky130_fd_pr/pfet_01v8.sym} 600 -190 0 0 {name=MHP L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -190 0 1 {name=l11 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 540 -100 0 1 {name=MXL L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -100 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=MXR L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -100 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 620 -240 0 1 {name=l14 lab=vdd}
C {lab_wire.sym} 680 -160 0 0 {name=l15 lab=ph}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MLE L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 100 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MLD L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 200 0 1 {name=l17 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 100 0 1 {name=MRE L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 100 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 200 0 1 {name=MRD L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 200 0 0 {name=l19 lab=vss}
C {lab_wire.sym} 520 150 0 0 {name=l20 lab=sl}
C {lab_wire.sym} 720 150 0 0 {name=l21 lab=sr}
C {lab_pin.sym} 520 250 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 720 250 0 0 {name=l23 lab=vss}
