v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
detector.sch   dual-rail bitline completion, q latch, match rails
============================================================
Typed out by draw.py from its table; edit the table.} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=bl}
C {iopin.sym} -200 30 0 0 {name=p2 lab=blb}
C {ipin.sym} -200 60 0 0 {name=p3 lab=d}
C {ipin.sym} -200 90 0 0 {name=p4 lab=verify}
C {opin.sym} -100 120 0 0 {name=p5 lab=done}
C {opin.sym} -100 150 0 0 {name=p6 lab=mt}
C {opin.sym} -100 180 0 0 {name=p7 lab=mf}
C {opin.sym} -100 210 0 0 {name=p8 lab=q}
C {iopin.sym} -200 240 0 0 {name=p9 lab=vdd}
C {iopin.sym} -200 270 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 40 0 0 {name=MNtA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=l1 lab=t}
C {lab_pin.sym} 80 40 0 0 {name=l2 lab=blb}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 40 0 1 {name=l4 lab=vss}
T {wide pull-ups raise the bitline threshold} 190 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 40 0 0 {name=MNtB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 10 0 1 {name=l5 lab=t}
C {lab_pin.sym} 600 40 0 0 {name=l6 lab=f}
C {lab_pin.sym} 640 70 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 640 40 0 1 {name=l8 lab=vss}
T {wide pull-ups raise the bitline threshold} 710 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 40 0 0 {name=MPtA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 10 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1120 40 0 0 {name=l10 lab=blb}
C {lab_pin.sym} 1160 70 0 1 {name=l11 lab=tp}
C {lab_pin.sym} 1160 40 0 1 {name=l12 lab=vdd}
T {wide pull-ups raise the bitline threshold} 1230 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 40 0 0 {name=MPtB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 10 0 1 {name=l13 lab=tp}
C {lab_pin.sym} 1640 40 0 0 {name=l14 lab=f}
C {lab_pin.sym} 1680 70 0 1 {name=l15 lab=t}
C {lab_pin.sym} 1680 40 0 1 {name=l16 lab=vdd}
T {wide pull-ups raise the bitline threshold} 1750 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 240 0 0 {name=MNfA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 210 0 1 {name=l17 lab=f}
C {lab_pin.sym} 80 240 0 0 {name=l18 lab=bl}
C {lab_pin.sym} 120 270 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 120 240 0 1 {name=l20 lab=vss}
T {wide pull-ups raise the bitline threshold} 190 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 240 0 0 {name=MNfB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 210 0 1 {name=l21 lab=f}
C {lab_pin.sym} 600 240 0 0 {name=l22 lab=t}
C {lab_pin.sym} 640 270 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 640 240 0 1 {name=l24 lab=vss}
T {wide pull-ups raise the bitline threshold} 710 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 240 0 0 {name=MPfA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 210 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1120 240 0 0 {name=l26 lab=bl}
C {lab_pin.sym} 1160 270 0 1 {name=l27 lab=fp}
C {lab_pin.sym} 1160 240 0 1 {name=l28 lab=vdd}
T {wide pull-ups raise the bitline threshold} 1230 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 240 0 0 {name=MPfB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 210 0 1 {name=l29 lab=fp}
C {lab_pin.sym} 1640 240 0 0 {name=l30 lab=t}
C {lab_pin.sym} 1680 270 0 1 {name=l31 lab=f}
C {lab_pin.sym} 1680 240 0 1 {name=l32 lab=vdd}
T {wide pull-ups raise the bitline threshold} 1750 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 440 0 0 {name=MNdnnA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 410 0 1 {name=l33 lab=dnn}
C {lab_pin.sym} 80 440 0 0 {name=l34 lab=t}
C {lab_pin.sym} 120 470 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 120 440 0 1 {name=l36 lab=vss}
T {least width} 190 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 440 0 0 {name=MNdnnB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 410 0 1 {name=l37 lab=dnn}
C {lab_pin.sym} 600 440 0 0 {name=l38 lab=f}
C {lab_pin.sym} 640 470 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 640 440 0 1 {name=l40 lab=vss}
T {least width} 710 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 440 0 0 {name=MPdnnA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 410 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1120 440 0 0 {name=l42 lab=t}
C {lab_pin.sym} 1160 470 0 1 {name=l43 lab=dp}
C {lab_pin.sym} 1160 440 0 1 {name=l44 lab=vdd}
T {least width} 1230 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 440 0 0 {name=MPdnnB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 410 0 1 {name=l45 lab=dp}
C {lab_pin.sym} 1640 440 0 0 {name=l46 lab=f}
C {lab_pin.sym} 1680 470 0 1 {name=l47 lab=dnn}
C {lab_pin.sym} 1680 440 0 1 {name=l48 lab=vdd}
T {least width} 1750 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 640 0 0 {name=MNdone L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 610 0 1 {name=l49 lab=done}
C {lab_pin.sym} 80 640 0 0 {name=l50 lab=dnn}
C {lab_pin.sym} 120 670 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 120 640 0 1 {name=l52 lab=vss}
T {drives one tree input} 190 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 640 0 0 {name=MPdone L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 610 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 600 640 0 0 {name=l54 lab=dnn}
C {lab_pin.sym} 640 670 0 1 {name=l55 lab=done}
C {lab_pin.sym} 640 640 0 1 {name=l56 lab=vdd}
T {drives one tree input} 710 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 640 0 0 {name=MNqsA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 610 0 1 {name=l57 lab=qs}
C {lab_pin.sym} 1120 640 0 0 {name=l58 lab=f}
C {lab_pin.sym} 1160 670 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1160 640 0 1 {name=l60 lab=vss}
T {q latch, least width} 1230 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 640 0 0 {name=MNqsB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 610 0 1 {name=l61 lab=qs}
C {lab_pin.sym} 1640 640 0 0 {name=l62 lab=qn}
C {lab_pin.sym} 1680 670 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1680 640 0 1 {name=l64 lab=vss}
T {q latch, least width} 1750 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 840 0 0 {name=MPqsA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 810 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 80 840 0 0 {name=l66 lab=f}
C {lab_pin.sym} 120 870 0 1 {name=l67 lab=qsp}
C {lab_pin.sym} 120 840 0 1 {name=l68 lab=vdd}
T {q latch, least width} 190 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 840 0 0 {name=MPqsB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 810 0 1 {name=l69 lab=qsp}
C {lab_pin.sym} 600 840 0 0 {name=l70 lab=qn}
C {lab_pin.sym} 640 870 0 1 {name=l71 lab=qs}
C {lab_pin.sym} 640 840 0 1 {name=l72 lab=vdd}
T {q latch, least width} 710 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 840 0 0 {name=MNqnA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 810 0 1 {name=l73 lab=qn}
C {lab_pin.sym} 1120 840 0 0 {name=l74 lab=t}
C {lab_pin.sym} 1160 870 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1160 840 0 1 {name=l76 lab=vss}
T {q latch, least width} 1230 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 840 0 0 {name=MNqnB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 810 0 1 {name=l77 lab=qn}
C {lab_pin.sym} 1640 840 0 0 {name=l78 lab=qs}
C {lab_pin.sym} 1680 870 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1680 840 0 1 {name=l80 lab=vss}
T {q latch, least width} 1750 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1040 0 0 {name=MPqnA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1010 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 80 1040 0 0 {name=l82 lab=t}
C {lab_pin.sym} 120 1070 0 1 {name=l83 lab=qnp}
C {lab_pin.sym} 120 1040 0 1 {name=l84 lab=vdd}
T {q latch, least width} 190 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1040 0 0 {name=MPqnB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1010 0 1 {name=l85 lab=qnp}
C {lab_pin.sym} 600 1040 0 0 {name=l86 lab=qs}
C {lab_pin.sym} 640 1070 0 1 {name=l87 lab=qn}
C {lab_pin.sym} 640 1040 0 1 {name=l88 lab=vdd}
T {q latch, least width} 710 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1040 0 0 {name=MNq L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1010 0 1 {name=l89 lab=q}
C {lab_pin.sym} 1120 1040 0 0 {name=l90 lab=qn}
C {lab_pin.sym} 1160 1070 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1160 1040 0 1 {name=l92 lab=vss}
T {q output buffer} 1230 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1040 0 0 {name=MPq L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 1010 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1640 1040 0 0 {name=l94 lab=qn}
C {lab_pin.sym} 1680 1070 0 1 {name=l95 lab=q}
C {lab_pin.sym} 1680 1040 0 1 {name=l96 lab=vdd}
T {q output buffer} 1750 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1240 0 0 {name=MNdn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1210 0 1 {name=l97 lab=dn}
C {lab_pin.sym} 80 1240 0 0 {name=l98 lab=d}
C {lab_pin.sym} 120 1270 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 120 1240 0 1 {name=l100 lab=vss}
T {local data inverse} 190 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1240 0 0 {name=MPdn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1210 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 600 1240 0 0 {name=l102 lab=d}
C {lab_pin.sym} 640 1270 0 1 {name=l103 lab=dn}
C {lab_pin.sym} 640 1240 0 1 {name=l104 lab=vdd}
T {local data inverse} 710 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1240 0 0 {name=MNxtV L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1210 0 1 {name=l105 lab=xt}
C {lab_pin.sym} 1120 1240 0 0 {name=l106 lab=verify}
C {lab_pin.sym} 1160 1270 0 1 {name=l107 lab=xtm}
C {lab_pin.sym} 1160 1240 0 1 {name=l108 lab=vss}
T {least width} 1230 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1240 0 0 {name=MNxtT L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 1210 0 1 {name=l109 lab=xtm}
C {lab_pin.sym} 1640 1240 0 0 {name=l110 lab=t}
C {lab_pin.sym} 1680 1270 0 1 {name=l111 lab=xtt}
C {lab_pin.sym} 1680 1240 0 1 {name=l112 lab=vss}
T {least width} 1750 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1440 0 0 {name=MNxtD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1410 0 1 {name=l113 lab=xtt}
C {lab_pin.sym} 80 1440 0 0 {name=l114 lab=d}
C {lab_pin.sym} 120 1470 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 120 1440 0 1 {name=l116 lab=vss}
T {least width} 190 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1440 0 0 {name=MNxtF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1410 0 1 {name=l117 lab=xtm}
C {lab_pin.sym} 600 1440 0 0 {name=l118 lab=f}
C {lab_pin.sym} 640 1470 0 1 {name=l119 lab=xtf}
C {lab_pin.sym} 640 1440 0 1 {name=l120 lab=vss}
T {least width} 710 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1440 0 0 {name=MNxtE L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1410 0 1 {name=l121 lab=xtf}
C {lab_pin.sym} 1120 1440 0 0 {name=l122 lab=dn}
C {lab_pin.sym} 1160 1470 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1160 1440 0 1 {name=l124 lab=vss}
T {least width} 1230 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1440 0 0 {name=MPxtV L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 1410 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 1640 1440 0 0 {name=l126 lab=verify}
C {lab_pin.sym} 1680 1470 0 1 {name=l127 lab=xt}
C {lab_pin.sym} 1680 1440 0 1 {name=l128 lab=vdd}
T {least width} 1750 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1640 0 0 {name=MPxtT L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1610 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 80 1640 0 0 {name=l130 lab=t}
C {lab_pin.sym} 120 1670 0 1 {name=l131 lab=xtu}
C {lab_pin.sym} 120 1640 0 1 {name=l132 lab=vdd}
T {least width} 190 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1640 0 0 {name=MPxtD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1610 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 600 1640 0 0 {name=l134 lab=d}
C {lab_pin.sym} 640 1670 0 1 {name=l135 lab=xtu}
C {lab_pin.sym} 640 1640 0 1 {name=l136 lab=vdd}
T {least width} 710 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1640 0 0 {name=MPxtF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1610 0 1 {name=l137 lab=xtu}
C {lab_pin.sym} 1120 1640 0 0 {name=l138 lab=f}
C {lab_pin.sym} 1160 1670 0 1 {name=l139 lab=xt}
C {lab_pin.sym} 1160 1640 0 1 {name=l140 lab=vdd}
T {least width} 1230 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1640 0 0 {name=MPxtE L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 1610 0 1 {name=l141 lab=xtu}
C {lab_pin.sym} 1640 1640 0 0 {name=l142 lab=dn}
C {lab_pin.sym} 1680 1670 0 1 {name=l143 lab=xt}
C {lab_pin.sym} 1680 1640 0 1 {name=l144 lab=vdd}
T {least width} 1750 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1840 0 0 {name=MNmt L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1810 0 1 {name=l145 lab=mt}
C {lab_pin.sym} 80 1840 0 0 {name=l146 lab=xt}
C {lab_pin.sym} 120 1870 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 120 1840 0 1 {name=l148 lab=vss}
T {match rail driver} 190 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1840 0 0 {name=MPmt L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1810 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 600 1840 0 0 {name=l150 lab=xt}
C {lab_pin.sym} 640 1870 0 1 {name=l151 lab=mt}
C {lab_pin.sym} 640 1840 0 1 {name=l152 lab=vdd}
T {match rail driver} 710 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1840 0 0 {name=MNxfV L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1810 0 1 {name=l153 lab=xf}
C {lab_pin.sym} 1120 1840 0 0 {name=l154 lab=verify}
C {lab_pin.sym} 1160 1870 0 1 {name=l155 lab=xfm}
C {lab_pin.sym} 1160 1840 0 1 {name=l156 lab=vss}
T {least width} 1230 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1840 0 0 {name=MNxfT L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 1810 0 1 {name=l157 lab=xfm}
C {lab_pin.sym} 1640 1840 0 0 {name=l158 lab=t}
C {lab_pin.sym} 1680 1870 0 1 {name=l159 lab=xft}
C {lab_pin.sym} 1680 1840 0 1 {name=l160 lab=vss}
T {least width} 1750 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2040 0 0 {name=MNxfD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2010 0 1 {name=l161 lab=xft}
C {lab_pin.sym} 80 2040 0 0 {name=l162 lab=dn}
C {lab_pin.sym} 120 2070 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 120 2040 0 1 {name=l164 lab=vss}
T {least width} 190 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2040 0 0 {name=MNxfF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2010 0 1 {name=l165 lab=xfm}
C {lab_pin.sym} 600 2040 0 0 {name=l166 lab=f}
C {lab_pin.sym} 640 2070 0 1 {name=l167 lab=xff}
C {lab_pin.sym} 640 2040 0 1 {name=l168 lab=vss}
T {least width} 710 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 2040 0 0 {name=MNxfE L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 2010 0 1 {name=l169 lab=xff}
C {lab_pin.sym} 1120 2040 0 0 {name=l170 lab=d}
C {lab_pin.sym} 1160 2070 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1160 2040 0 1 {name=l172 lab=vss}
T {least width} 1230 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 2040 0 0 {name=MPxfV L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 2010 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 1640 2040 0 0 {name=l174 lab=verify}
C {lab_pin.sym} 1680 2070 0 1 {name=l175 lab=xf}
C {lab_pin.sym} 1680 2040 0 1 {name=l176 lab=vdd}
T {least width} 1750 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2240 0 0 {name=MPxfT L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2210 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 80 2240 0 0 {name=l178 lab=t}
C {lab_pin.sym} 120 2270 0 1 {name=l179 lab=xfu}
C {lab_pin.sym} 120 2240 0 1 {name=l180 lab=vdd}
T {least width} 190 2270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 2240 0 0 {name=MPxfD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2210 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 600 2240 0 0 {name=l182 lab=dn}
C {lab_pin.sym} 640 2270 0 1 {name=l183 lab=xfu}
C {lab_pin.sym} 640 2240 0 1 {name=l184 lab=vdd}
T {least width} 710 2270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 2240 0 0 {name=MPxfF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 2210 0 1 {name=l185 lab=xfu}
C {lab_pin.sym} 1120 2240 0 0 {name=l186 lab=f}
C {lab_pin.sym} 1160 2270 0 1 {name=l187 lab=xf}
C {lab_pin.sym} 1160 2240 0 1 {name=l188 lab=vdd}
T {least width} 1230 2270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 2240 0 0 {name=MPxfE L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 2210 0 1 {name=l189 lab=xfu}
C {lab_pin.sym} 1640 2240 0 0 {name=l190 lab=d}
C {lab_pin.sym} 1680 2270 0 1 {name=l191 lab=xf}
C {lab_pin.sym} 1680 2240 0 1 {name=l192 lab=vdd}
T {least width} 1750 2270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2440 0 0 {name=MNmf L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2410 0 1 {name=l193 lab=mf}
C {lab_pin.sym} 80 2440 0 0 {name=l194 lab=xf}
C {lab_pin.sym} 120 2470 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 120 2440 0 1 {name=l196 lab=vss}
T {match rail driver} 190 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 2440 0 0 {name=MPmf L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2410 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 600 2440 0 0 {name=l198 lab=xf}
C {lab_pin.sym} 640 2470 0 1 {name=l199 lab=mf}
C {lab_pin.sym} 640 2440 0 1 {name=l200 lab=vdd}
T {match rail driver} 710 2470 0 0 0.2 0.2 {}
