v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {====================================================
detector.sch   dual-rail bitline completion, q latch, match rails
====================================================} -300 -360 0 0 0.4 0.4 {}
C {iopin.sym} -240 -100 0 0 {name=p1 lab=bl}
C {iopin.sym} -240 -60 0 0 {name=p2 lab=blb}
C {ipin.sym} -240 -20 0 0 {name=p3 lab=d}
C {ipin.sym} -240 20 0 0 {name=p4 lab=verify}
C {ipin.sym} -240 60 0 0 {name=p5 lab=pc_n}
C {opin.sym} 2800 100 0 0 {name=p6 lab=done}
C {opin.sym} 2800 140 0 0 {name=p7 lab=mt}
C {opin.sym} 2800 180 0 0 {name=p8 lab=mf}
C {opin.sym} 2800 220 0 0 {name=p9 lab=q}
C {iopin.sym} -240 260 0 0 {name=p10 lab=vdd}
C {iopin.sym} -240 300 0 0 {name=p11 lab=vss}
T {bitline gate, sets the trip against the long nfet} 100 4 0 0 0.2 0.2 {layer=8}
T {other rail, as wide as the bitline gate} 100 104 0 0 0.2 0.2 {layer=8}
T {least width, holds the losing rail low} 100 224 0 0 0.2 0.2 {layer=8}
T {least width, keeper while both rails are low} 100 324 0 0 0.2 0.2 {layer=8}
T {least width, reset while precharging} 100 424 0 0 0.2 0.2 {layer=8}
T {long: trip near 0.8 V at tt} 100 524 0 0 0.2 0.2 {layer=8}
T {bitline gate, sets the trip against the long nfet} 660 4 0 0 0.2 0.2 {layer=8}
T {other rail, as wide as the bitline gate} 660 104 0 0 0.2 0.2 {layer=8}
T {least width, holds the losing rail low} 660 224 0 0 0.2 0.2 {layer=8}
T {least width, keeper while both rails are low} 660 324 0 0 0.2 0.2 {layer=8}
T {least width, reset while precharging} 660 424 0 0 0.2 0.2 {layer=8}
T {long: trip near 0.8 V at tt} 660 524 0 0 0.2 0.2 {layer=8}
T {least width, two gate loads} 2300 324 0 0 0.2 0.2 {layer=8}
T {least width, two gate loads} 2300 424 0 0 0.2 0.2 {layer=8}
T {least width} 1220 4 0 0 0.2 0.2 {layer=8}
T {least width} 1220 104 0 0 0.2 0.2 {layer=8}
T {least width} 1220 224 0 0 0.2 0.2 {layer=8}
T {least width} 1220 324 0 0 0.2 0.2 {layer=8}
T {least width, two gate loads} 2300 4 0 0 0.2 0.2 {layer=8}
T {least width, two gate loads} 2300 124 0 0 0.2 0.2 {layer=8}
T {least width, drives one tree input} 1760 4 0 0 0.2 0.2 {layer=8}
T {least width, drives one tree input} 1760 104 0 0 0.2 0.2 {layer=8}
T {least width, drives one tree input} 1760 224 0 0 0.2 0.2 {layer=8}
T {least width, drives one tree input} 1760 324 0 0 0.2 0.2 {layer=8}
T {q latch, least width} 100 624 0 0 0.2 0.2 {layer=8}
T {q latch, least width} 100 724 0 0 0.2 0.2 {layer=8}
T {q latch, least width} 100 844 0 0 0.2 0.2 {layer=8}
T {q latch, least width} 100 944 0 0 0.2 0.2 {layer=8}
T {q latch, least width} 660 624 0 0 0.2 0.2 {layer=8}
T {q latch, least width} 660 724 0 0 0.2 0.2 {layer=8}
T {q latch, least width} 660 844 0 0 0.2 0.2 {layer=8}
T {q latch, least width} 660 944 0 0 0.2 0.2 {layer=8}
T {q output buffer, drives the pin} 1220 624 0 0 0.2 0.2 {layer=8}
T {q output buffer, drives the pin} 1220 744 0 0 0.2 0.2 {layer=8}
T {least width, local data inverse} 1760 624 0 0 0.2 0.2 {layer=8}
T {least width, local data inverse} 1760 744 0 0 0.2 0.2 {layer=8}
T {clears after the rails have reset} 100 1244 0 0 0.2 0.2 {layer=8}
T {least width} 100 1364 0 0 0.2 0.2 {layer=8}
T {least width} 100 1464 0 0 0.2 0.2 {layer=8}
T {least width} 100 1564 0 0 0.2 0.2 {layer=8}
T {least width} 660 1464 0 0 0.2 0.2 {layer=8}
T {least width} 660 1564 0 0 0.2 0.2 {layer=8}
T {least width, match rail driver} 660 1244 0 0 0.2 0.2 {layer=8}
T {least width, match rail driver} 660 1344 0 0 0.2 0.2 {layer=8}
T {clears after the rails have reset} 1220 1244 0 0 0.2 0.2 {layer=8}
T {least width} 1220 1364 0 0 0.2 0.2 {layer=8}
T {least width} 1220 1464 0 0 0.2 0.2 {layer=8}
T {least width} 1220 1564 0 0 0.2 0.2 {layer=8}
T {least width} 1780 1464 0 0 0.2 0.2 {layer=8}
T {least width} 1780 1564 0 0 0.2 0.2 {layer=8}
T {least width, match rail driver} 1780 1244 0 0 0.2 0.2 {layer=8}
T {least width, match rail driver} 1780 1344 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 40 0 0 0 {name=MPtA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 0 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 60 30 0 1 {name=l2 lab=tp}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=blb}
C {lab_pin.sym} 60 -30 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 40 100 0 0 {name=MPtB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 100 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 60 130 0 1 {name=l6 lab=t}
C {lab_pin.sym} 20 100 0 0 {name=l7 lab=f}
C {lab_pin.sym} 60 70 0 1 {name=l8 lab=tp}
C {sky130_fd_pr/nfet_01v8.sym} 40 220 0 0 {name=MNtX L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 220 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 60 190 0 1 {name=l10 lab=t}
C {lab_pin.sym} 20 220 0 0 {name=l11 lab=f}
C {lab_pin.sym} 60 250 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 40 320 0 0 {name=MNtK L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 320 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 60 290 0 1 {name=l14 lab=t}
C {lab_pin.sym} 20 320 0 0 {name=l15 lab=dnn}
C {lab_pin.sym} 60 350 0 1 {name=l16 lab=tr}
C {sky130_fd_pr/nfet_01v8.sym} 40 420 0 0 {name=MNtR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 420 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 60 390 0 1 {name=l18 lab=t}
C {lab_pin.sym} 20 420 0 0 {name=l19 lab=pc}
C {lab_pin.sym} 60 450 0 1 {name=l20 lab=tr}
C {sky130_fd_pr/nfet_01v8.sym} 40 520 0 0 {name=MNtW L=3.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 520 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 60 490 0 1 {name=l22 lab=tr}
C {lab_pin.sym} 20 520 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 60 550 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPfA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 0 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l26 lab=fp}
C {lab_pin.sym} 580 0 0 0 {name=l27 lab=bl}
C {lab_pin.sym} 620 -30 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MPfB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 100 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 620 130 0 1 {name=l30 lab=f}
C {lab_pin.sym} 580 100 0 0 {name=l31 lab=t}
C {lab_pin.sym} 620 70 0 1 {name=l32 lab=fp}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=MNfX L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 620 190 0 1 {name=l34 lab=f}
C {lab_pin.sym} 580 220 0 0 {name=l35 lab=t}
C {lab_pin.sym} 620 250 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 320 0 0 {name=MNfK L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 320 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 620 290 0 1 {name=l38 lab=f}
C {lab_pin.sym} 580 320 0 0 {name=l39 lab=dnn}
C {lab_pin.sym} 620 350 0 1 {name=l40 lab=fr}
C {sky130_fd_pr/nfet_01v8.sym} 600 420 0 0 {name=MNfR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 620 390 0 1 {name=l42 lab=f}
C {lab_pin.sym} 580 420 0 0 {name=l43 lab=pc}
C {lab_pin.sym} 620 450 0 1 {name=l44 lab=fr}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=MNfW L=3.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 520 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 620 490 0 1 {name=l46 lab=fr}
C {lab_pin.sym} 580 520 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 620 550 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2240 320 0 0 {name=MPpc L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 320 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 2260 350 0 1 {name=l50 lab=pc}
C {lab_pin.sym} 2220 320 0 0 {name=l51 lab=pc_n}
C {lab_pin.sym} 2260 290 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2240 420 0 0 {name=MNpc L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 420 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 2260 390 0 1 {name=l54 lab=pc}
C {lab_pin.sym} 2220 420 0 0 {name=l55 lab=pc_n}
C {lab_pin.sym} 2260 450 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1160 0 0 0 {name=MPdnnA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1180 30 0 1 {name=l58 lab=dp}
C {lab_pin.sym} 1140 0 0 0 {name=l59 lab=t}
C {lab_pin.sym} 1180 -30 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1160 100 0 0 {name=MPdnnB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 100 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1180 130 0 1 {name=l62 lab=dnn}
C {lab_pin.sym} 1140 100 0 0 {name=l63 lab=f}
C {lab_pin.sym} 1180 70 0 1 {name=l64 lab=dp}
C {sky130_fd_pr/nfet_01v8.sym} 1160 220 0 0 {name=MNdnnA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 220 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1180 190 0 1 {name=l66 lab=dnn}
C {lab_pin.sym} 1140 220 0 0 {name=l67 lab=t}
C {lab_pin.sym} 1180 250 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1160 320 0 0 {name=MNdnnB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 320 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1180 290 0 1 {name=l70 lab=dnn}
C {lab_pin.sym} 1140 320 0 0 {name=l71 lab=f}
C {lab_pin.sym} 1180 350 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=MPraised L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 0 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 2260 30 0 1 {name=l74 lab=raised}
C {lab_pin.sym} 2220 0 0 0 {name=l75 lab=dnn}
C {lab_pin.sym} 2260 -30 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2240 120 0 0 {name=MNraised L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 120 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 2260 90 0 1 {name=l78 lab=raised}
C {lab_pin.sym} 2220 120 0 0 {name=l79 lab=dnn}
C {lab_pin.sym} 2260 150 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MPdoneA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 0 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1720 30 0 1 {name=l82 lab=donep}
C {lab_pin.sym} 1680 0 0 0 {name=l83 lab=verify}
C {lab_pin.sym} 1720 -30 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 0 0 {name=MPdoneB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 100 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1720 130 0 1 {name=l86 lab=done}
C {lab_pin.sym} 1680 100 0 0 {name=l87 lab=dnn}
C {lab_pin.sym} 1720 70 0 1 {name=l88 lab=donep}
C {sky130_fd_pr/nfet_01v8.sym} 1700 220 0 0 {name=MNdoneA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 220 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1720 190 0 1 {name=l90 lab=done}
C {lab_pin.sym} 1680 220 0 0 {name=l91 lab=dnn}
C {lab_pin.sym} 1720 250 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 320 0 0 {name=MNdoneB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 320 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1720 290 0 1 {name=l94 lab=done}
C {lab_pin.sym} 1680 320 0 0 {name=l95 lab=verify}
C {lab_pin.sym} 1720 350 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 40 620 0 0 {name=MPqsA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 620 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 60 650 0 1 {name=l98 lab=qsp}
C {lab_pin.sym} 20 620 0 0 {name=l99 lab=f}
C {lab_pin.sym} 60 590 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 40 720 0 0 {name=MPqsB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 720 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 60 750 0 1 {name=l102 lab=qs}
C {lab_pin.sym} 20 720 0 0 {name=l103 lab=qn}
C {lab_pin.sym} 60 690 0 1 {name=l104 lab=qsp}
C {sky130_fd_pr/nfet_01v8.sym} 40 840 0 0 {name=MNqsA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 840 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 60 810 0 1 {name=l106 lab=qs}
C {lab_pin.sym} 20 840 0 0 {name=l107 lab=f}
C {lab_pin.sym} 60 870 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 40 940 0 0 {name=MNqsB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 940 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 60 910 0 1 {name=l110 lab=qs}
C {lab_pin.sym} 20 940 0 0 {name=l111 lab=qn}
C {lab_pin.sym} 60 970 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 620 0 0 {name=MPqnA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 620 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 620 650 0 1 {name=l114 lab=qnp}
C {lab_pin.sym} 580 620 0 0 {name=l115 lab=t}
C {lab_pin.sym} 620 590 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 720 0 0 {name=MPqnB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 620 750 0 1 {name=l118 lab=qn}
C {lab_pin.sym} 580 720 0 0 {name=l119 lab=qs}
C {lab_pin.sym} 620 690 0 1 {name=l120 lab=qnp}
C {sky130_fd_pr/nfet_01v8.sym} 600 840 0 0 {name=MNqnA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 840 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 620 810 0 1 {name=l122 lab=qn}
C {lab_pin.sym} 580 840 0 0 {name=l123 lab=t}
C {lab_pin.sym} 620 870 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 940 0 0 {name=MNqnB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 940 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 620 910 0 1 {name=l126 lab=qn}
C {lab_pin.sym} 580 940 0 0 {name=l127 lab=qs}
C {lab_pin.sym} 620 970 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1160 620 0 0 {name=MPq L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 620 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1180 650 0 1 {name=l130 lab=q}
C {lab_pin.sym} 1140 620 0 0 {name=l131 lab=qn}
C {lab_pin.sym} 1180 590 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1160 740 0 0 {name=MNq L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 740 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 1180 710 0 1 {name=l134 lab=q}
C {lab_pin.sym} 1140 740 0 0 {name=l135 lab=qn}
C {lab_pin.sym} 1180 770 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 620 0 0 {name=MPdn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 620 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1720 650 0 1 {name=l138 lab=dn}
C {lab_pin.sym} 1680 620 0 0 {name=l139 lab=d}
C {lab_pin.sym} 1720 590 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 740 0 0 {name=MNdn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 740 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 1720 710 0 1 {name=l142 lab=dn}
C {lab_pin.sym} 1680 740 0 0 {name=l143 lab=d}
C {lab_pin.sym} 1720 770 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 40 1240 0 0 {name=MPxtR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 1240 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 60 1270 0 1 {name=l146 lab=xt}
C {lab_pin.sym} 20 1240 0 0 {name=l147 lab=raised}
C {lab_pin.sym} 60 1210 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 40 1360 0 0 {name=MNxtV L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 1360 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 60 1330 0 1 {name=l150 lab=xt}
C {lab_pin.sym} 20 1360 0 0 {name=l151 lab=verify}
C {lab_pin.sym} 60 1390 0 1 {name=l152 lab=xtm}
C {sky130_fd_pr/nfet_01v8.sym} 40 1460 0 0 {name=MNxtT L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 1460 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 60 1430 0 1 {name=l154 lab=xtm}
C {lab_pin.sym} 20 1460 0 0 {name=l155 lab=t}
C {lab_pin.sym} 60 1490 0 1 {name=l156 lab=xtt}
C {sky130_fd_pr/nfet_01v8.sym} 40 1560 0 0 {name=MNxtD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 1560 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 60 1530 0 1 {name=l158 lab=xtt}
C {lab_pin.sym} 20 1560 0 0 {name=l159 lab=d}
C {lab_pin.sym} 60 1590 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1460 0 0 {name=MNxtF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1460 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 620 1430 0 1 {name=l162 lab=xtm}
C {lab_pin.sym} 580 1460 0 0 {name=l163 lab=f}
C {lab_pin.sym} 620 1490 0 1 {name=l164 lab=xtf}
C {sky130_fd_pr/nfet_01v8.sym} 600 1560 0 0 {name=MNxtE L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1560 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 620 1530 0 1 {name=l166 lab=xtf}
C {lab_pin.sym} 580 1560 0 0 {name=l167 lab=dn}
C {lab_pin.sym} 620 1590 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1240 0 0 {name=MPmt L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1240 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 620 1270 0 1 {name=l170 lab=mt}
C {lab_pin.sym} 580 1240 0 0 {name=l171 lab=xt}
C {lab_pin.sym} 620 1210 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1340 0 0 {name=MNmt L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1340 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 620 1310 0 1 {name=l174 lab=mt}
C {lab_pin.sym} 580 1340 0 0 {name=l175 lab=xt}
C {lab_pin.sym} 620 1370 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1240 0 0 {name=MPxfR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1240 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 1180 1270 0 1 {name=l178 lab=xf}
C {lab_pin.sym} 1140 1240 0 0 {name=l179 lab=raised}
C {lab_pin.sym} 1180 1210 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1360 0 0 {name=MNxfV L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1360 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 1180 1330 0 1 {name=l182 lab=xf}
C {lab_pin.sym} 1140 1360 0 0 {name=l183 lab=verify}
C {lab_pin.sym} 1180 1390 0 1 {name=l184 lab=xfm}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1460 0 0 {name=MNxfT L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1460 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 1180 1430 0 1 {name=l186 lab=xfm}
C {lab_pin.sym} 1140 1460 0 0 {name=l187 lab=t}
C {lab_pin.sym} 1180 1490 0 1 {name=l188 lab=xft}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1560 0 0 {name=MNxfD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1560 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 1180 1530 0 1 {name=l190 lab=xft}
C {lab_pin.sym} 1140 1560 0 0 {name=l191 lab=dn}
C {lab_pin.sym} 1180 1590 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1720 1460 0 0 {name=MNxfF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 1460 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 1740 1430 0 1 {name=l194 lab=xfm}
C {lab_pin.sym} 1700 1460 0 0 {name=l195 lab=f}
C {lab_pin.sym} 1740 1490 0 1 {name=l196 lab=xff}
C {sky130_fd_pr/nfet_01v8.sym} 1720 1560 0 0 {name=MNxfE L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 1560 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 1740 1530 0 1 {name=l198 lab=xff}
C {lab_pin.sym} 1700 1560 0 0 {name=l199 lab=d}
C {lab_pin.sym} 1740 1590 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1720 1240 0 0 {name=MPmf L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 1240 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 1740 1270 0 1 {name=l202 lab=mf}
C {lab_pin.sym} 1700 1240 0 0 {name=l203 lab=xf}
C {lab_pin.sym} 1740 1210 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1720 1340 0 0 {name=MNmf L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 1340 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 1740 1310 0 1 {name=l206 lab=mf}
C {lab_pin.sym} 1700 1340 0 0 {name=l207 lab=xf}
C {lab_pin.sym} 1740 1370 0 1 {name=l208 lab=vss}
