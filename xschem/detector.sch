v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {====================================================
detector.sch   dual-rail bitline completion, q latch, match rails
====================================================
Drawn by leaves.py; edit the placement there.} -300 -300 0 0 0.4 0.4 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=bl}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=blb}
C {ipin.sym} -200 -20 0 0 {name=p3 lab=d}
C {ipin.sym} -200 20 0 0 {name=p4 lab=verify}
C {opin.sym} 1700 60 0 0 {name=p5 lab=done}
C {opin.sym} 1700 100 0 0 {name=p6 lab=mt}
C {opin.sym} 1700 140 0 0 {name=p7 lab=mf}
C {opin.sym} 1700 180 0 0 {name=p8 lab=q}
C {iopin.sym} -200 220 0 0 {name=p9 lab=vdd}
C {iopin.sym} -200 260 0 0 {name=p10 lab=vss}
T {wide, raises bitline threshold} 130 24 0 0 0.2 0.2 {layer=8}
T {wide, raises bitline threshold} 130 124 0 0 0.2 0.2 {layer=8}
T {least width, pull-ups set threshold} 130 244 0 0 0.2 0.2 {layer=8}
T {least width, pull-ups set threshold} 290 244 0 0 0.2 0.2 {layer=8}
T {wide, raises bitline threshold} 570 24 0 0 0.2 0.2 {layer=8}
T {wide, raises bitline threshold} 570 124 0 0 0.2 0.2 {layer=8}
T {least width, pull-ups set threshold} 570 244 0 0 0.2 0.2 {layer=8}
T {least width, pull-ups set threshold} 730 244 0 0 0.2 0.2 {layer=8}
T {least width} 1010 24 0 0 0.2 0.2 {layer=8}
T {least width} 1010 124 0 0 0.2 0.2 {layer=8}
T {least width} 1010 244 0 0 0.2 0.2 {layer=8}
T {least width} 1170 244 0 0 0.2 0.2 {layer=8}
T {drives one tree input} 1430 84 0 0 0.2 0.2 {layer=8}
T {drives one tree input} 1430 204 0 0 0.2 0.2 {layer=8}
T {q latch, least width} 130 444 0 0 0.2 0.2 {layer=8}
T {q latch, least width} 130 544 0 0 0.2 0.2 {layer=8}
T {q latch, least width} 130 664 0 0 0.2 0.2 {layer=8}
T {q latch, least width} 290 664 0 0 0.2 0.2 {layer=8}
T {q latch, least width} 570 444 0 0 0.2 0.2 {layer=8}
T {q latch, least width} 570 544 0 0 0.2 0.2 {layer=8}
T {q latch, least width} 570 664 0 0 0.2 0.2 {layer=8}
T {q latch, least width} 730 664 0 0 0.2 0.2 {layer=8}
T {q output buffer} 1010 504 0 0 0.2 0.2 {layer=8}
T {q output buffer} 1010 624 0 0 0.2 0.2 {layer=8}
T {local data inverse} 1330 504 0 0 0.2 0.2 {layer=8}
T {local data inverse} 1330 624 0 0 0.2 0.2 {layer=8}
T {least width} 130 904 0 0 0.2 0.2 {layer=8}
T {least width} 290 904 0 0 0.2 0.2 {layer=8}
T {least width} 130 1024 0 0 0.2 0.2 {layer=8}
T {least width} 290 1024 0 0 0.2 0.2 {layer=8}
T {least width} 450 1024 0 0 0.2 0.2 {layer=8}
T {least width} 130 1164 0 0 0.2 0.2 {layer=8}
T {least width} 130 1284 0 0 0.2 0.2 {layer=8}
T {least width} 130 1384 0 0 0.2 0.2 {layer=8}
T {least width} 290 1284 0 0 0.2 0.2 {layer=8}
T {least width} 290 1384 0 0 0.2 0.2 {layer=8}
T {match rail driver} 630 1104 0 0 0.2 0.2 {layer=8}
T {match rail driver} 630 1224 0 0 0.2 0.2 {layer=8}
T {least width} 930 904 0 0 0.2 0.2 {layer=8}
T {least width} 1090 904 0 0 0.2 0.2 {layer=8}
T {least width} 930 1024 0 0 0.2 0.2 {layer=8}
T {least width} 1090 1024 0 0 0.2 0.2 {layer=8}
T {least width} 1250 1024 0 0 0.2 0.2 {layer=8}
T {least width} 930 1164 0 0 0.2 0.2 {layer=8}
T {least width} 930 1284 0 0 0.2 0.2 {layer=8}
T {least width} 930 1384 0 0 0.2 0.2 {layer=8}
T {least width} 1090 1284 0 0 0.2 0.2 {layer=8}
T {least width} 1090 1384 0 0 0.2 0.2 {layer=8}
T {match rail driver} 1430 1104 0 0 0.2 0.2 {layer=8}
T {match rail driver} 1430 1224 0 0 0.2 0.2 {layer=8}
N 480 0 480 220 {lab=bl}
N 480 0 440 0 {lab=bl}
N 520 0 480 0 {lab=bl}
N 480 220 520 220 {lab=bl}
N 40 0 40 220 {lab=blb}
N 40 0 0 0 {lab=blb}
N 80 0 40 0 {lab=blb}
N 40 220 80 220 {lab=blb}
N 1280 480 1280 540 {lab=d}
N 1280 540 1220 540 {lab=d}
N 1280 540 1280 600 {lab=d}
N 240 880 220 880 {lab=d}
N 1040 1000 1020 1000 {lab=d}
N 80 1360 60 1360 {lab=d}
N 1040 1360 1020 1360 {lab=d}
N 1320 510 1320 540 {lab=dn}
N 1320 540 1400 540 {lab=dn}
N 1320 540 1320 570 {lab=dn}
N 1040 880 1020 880 {lab=dn}
N 240 1000 220 1000 {lab=dn}
N 240 1360 220 1360 {lab=dn}
N 880 1360 860 1360 {lab=dn}
N 1380 60 1380 120 {lab=dnn}
N 1380 120 1320 120 {lab=dnn}
N 1380 120 1380 180 {lab=dnn}
N 1000 130 1000 160 {lab=dnn}
N 1000 160 1000 190 {lab=dnn}
N 1000 160 1160 160 {lab=dnn}
N 1160 160 1160 190 {lab=dnn}
N 1160 160 1240 160 {lab=dnn}
N 1420 90 1420 120 {lab=done}
N 1420 120 1500 120 {lab=done}
N 1420 120 1420 150 {lab=done}
N 1000 30 1000 50 {lab=dp}
N 1000 50 1000 70 {lab=dp}
N 80 100 0 100 {lab=f}
N 960 100 880 100 {lab=f}
N 560 130 560 160 {lab=f}
N 560 160 560 190 {lab=f}
N 560 160 720 160 {lab=f}
N 720 160 720 190 {lab=f}
N 720 160 800 160 {lab=f}
N 240 220 200 220 {lab=f}
N 1120 220 1080 220 {lab=f}
N 40 420 40 640 {lab=f}
N 40 420 0 420 {lab=f}
N 80 420 40 420 {lab=f}
N 40 640 80 640 {lab=f}
N 80 1000 60 1000 {lab=f}
N 880 1000 860 1000 {lab=f}
N 240 1260 220 1260 {lab=f}
N 1040 1260 1020 1260 {lab=f}
N 560 30 560 50 {lab=fp}
N 560 50 560 70 {lab=fp}
N 1420 1110 1420 1140 {lab=mf}
N 1420 1140 1500 1140 {lab=mf}
N 1420 1140 1420 1170 {lab=mf}
N 620 1110 620 1140 {lab=mt}
N 620 1140 700 1140 {lab=mt}
N 620 1140 620 1170 {lab=mt}
N 1000 510 1000 540 {lab=q}
N 1000 540 1080 540 {lab=q}
N 1000 540 1000 570 {lab=q}
N 960 480 960 540 {lab=qn}
N 80 520 0 520 {lab=qn}
N 960 540 900 540 {lab=qn}
N 960 540 960 600 {lab=qn}
N 560 550 560 580 {lab=qn}
N 560 580 560 610 {lab=qn}
N 560 580 720 580 {lab=qn}
N 720 580 720 610 {lab=qn}
N 720 580 800 580 {lab=qn}
N 240 640 200 640 {lab=qn}
N 560 450 560 470 {lab=qnp}
N 560 470 560 490 {lab=qnp}
N 520 520 440 520 {lab=qs}
N 120 550 120 580 {lab=qs}
N 120 580 120 610 {lab=qs}
N 120 580 280 580 {lab=qs}
N 280 580 280 610 {lab=qs}
N 280 580 360 580 {lab=qs}
N 680 640 640 640 {lab=qs}
N 120 450 120 470 {lab=qsp}
N 120 470 120 490 {lab=qsp}
N 920 0 920 220 {lab=t}
N 920 0 880 0 {lab=t}
N 960 0 920 0 {lab=t}
N 520 100 440 100 {lab=t}
N 120 130 120 160 {lab=t}
N 120 160 120 190 {lab=t}
N 120 160 280 160 {lab=t}
N 280 160 280 190 {lab=t}
N 280 160 360 160 {lab=t}
N 680 220 640 220 {lab=t}
N 920 220 960 220 {lab=t}
N 480 420 480 640 {lab=t}
N 480 420 440 420 {lab=t}
N 520 420 480 420 {lab=t}
N 480 640 520 640 {lab=t}
N 80 880 60 880 {lab=t}
N 880 880 860 880 {lab=t}
N 80 1260 60 1260 {lab=t}
N 880 1260 860 1260 {lab=t}
N 120 30 120 50 {lab=tp}
N 120 50 120 70 {lab=tp}
N 120 -30 120 -50 {lab=vdd}
N 560 -30 560 -50 {lab=vdd}
N 1000 -30 1000 -50 {lab=vdd}
N 1420 30 1420 10 {lab=vdd}
N 120 390 120 370 {lab=vdd}
N 560 390 560 370 {lab=vdd}
N 1000 450 1000 430 {lab=vdd}
N 1320 450 1320 430 {lab=vdd}
N 120 850 120 830 {lab=vdd}
N 280 850 280 830 {lab=vdd}
N 920 850 920 830 {lab=vdd}
N 1080 850 1080 830 {lab=vdd}
N 440 970 440 950 {lab=vdd}
N 1240 970 1240 950 {lab=vdd}
N 620 1050 620 1030 {lab=vdd}
N 1420 1050 1420 1030 {lab=vdd}
N 400 1000 380 1000 {lab=verify}
N 1200 1000 1180 1000 {lab=verify}
N 80 1140 60 1140 {lab=verify}
N 880 1140 860 1140 {lab=verify}
N 1420 210 1420 230 {lab=vss}
N 120 250 120 270 {lab=vss}
N 280 250 280 270 {lab=vss}
N 560 250 560 270 {lab=vss}
N 720 250 720 270 {lab=vss}
N 1000 250 1000 270 {lab=vss}
N 1160 250 1160 270 {lab=vss}
N 1000 630 1000 650 {lab=vss}
N 1320 630 1320 650 {lab=vss}
N 120 670 120 690 {lab=vss}
N 280 670 280 690 {lab=vss}
N 560 670 560 690 {lab=vss}
N 720 670 720 690 {lab=vss}
N 620 1230 620 1250 {lab=vss}
N 1420 1230 1420 1250 {lab=vss}
N 120 1390 120 1410 {lab=vss}
N 280 1390 280 1410 {lab=vss}
N 920 1390 920 1410 {lab=vss}
N 1080 1390 1080 1410 {lab=vss}
N 920 1030 920 1060 {lab=xf}
N 1080 1030 1080 1060 {lab=xf}
N 920 1060 1080 1060 {lab=xf}
N 920 1060 920 1110 {lab=xf}
N 1080 1060 1160 1060 {lab=xf}
N 1160 1060 1240 1060 {lab=xf}
N 1240 1060 1240 1030 {lab=xf}
N 1240 1060 1340 1060 {lab=xf}
N 1340 1060 1340 1140 {lab=xf}
N 1380 1080 1380 1140 {lab=xf}
N 1340 1140 1380 1140 {lab=xf}
N 1380 1140 1380 1200 {lab=xf}
N 1080 1290 1080 1310 {lab=xff}
N 1080 1310 1080 1330 {lab=xff}
N 920 1170 920 1200 {lab=xfm}
N 920 1200 920 1230 {lab=xfm}
N 920 1200 1000 1200 {lab=xfm}
N 1000 1200 1080 1200 {lab=xfm}
N 1080 1200 1080 1230 {lab=xfm}
N 920 1290 920 1310 {lab=xft}
N 920 1310 920 1330 {lab=xft}
N 920 910 920 940 {lab=xfu}
N 920 940 920 970 {lab=xfu}
N 920 940 1000 940 {lab=xfu}
N 1000 940 1080 940 {lab=xfu}
N 1080 940 1080 910 {lab=xfu}
N 1080 940 1080 970 {lab=xfu}
N 120 1030 120 1060 {lab=xt}
N 280 1030 280 1060 {lab=xt}
N 120 1060 280 1060 {lab=xt}
N 120 1060 120 1110 {lab=xt}
N 280 1060 360 1060 {lab=xt}
N 360 1060 440 1060 {lab=xt}
N 440 1060 440 1030 {lab=xt}
N 440 1060 540 1060 {lab=xt}
N 540 1060 540 1140 {lab=xt}
N 580 1080 580 1140 {lab=xt}
N 540 1140 580 1140 {lab=xt}
N 580 1140 580 1200 {lab=xt}
N 280 1290 280 1310 {lab=xtf}
N 280 1310 280 1330 {lab=xtf}
N 120 1170 120 1200 {lab=xtm}
N 120 1200 120 1230 {lab=xtm}
N 120 1200 200 1200 {lab=xtm}
N 200 1200 280 1200 {lab=xtm}
N 280 1200 280 1230 {lab=xtm}
N 120 1290 120 1310 {lab=xtt}
N 120 1310 120 1330 {lab=xtt}
N 120 910 120 940 {lab=xtu}
N 120 940 120 970 {lab=xtu}
N 120 940 200 940 {lab=xtu}
N 200 940 280 940 {lab=xtu}
N 280 940 280 910 {lab=xtu}
N 280 940 280 970 {lab=xtu}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MPtA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 0 0 1 {name=l1 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MPtB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 100 0 1 {name=l2 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 220 0 0 {name=MNtA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 220 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 220 0 0 {name=MNtB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 220 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 120 -50 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 120 270 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 280 270 0 1 {name=l7 lab=vss}
C {lab_wire.sym} 120 50 0 0 {name=l8 lab=tp}
C {lab_pin.sym} 360 160 0 1 {name=l9 lab=t}
C {lab_pin.sym} 0 0 0 0 {name=l10 lab=blb}
C {lab_pin.sym} 0 100 0 0 {name=l11 lab=f}
C {lab_pin.sym} 200 220 0 0 {name=l12 lab=f}
C {sky130_fd_pr/pfet_01v8.sym} 540 0 0 0 {name=MPfA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 0 0 1 {name=l13 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 540 100 0 0 {name=MPfB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 100 0 1 {name=l14 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 540 220 0 0 {name=MNfA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 220 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 220 0 0 {name=MNfB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 220 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 560 -50 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 560 270 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 720 270 0 1 {name=l19 lab=vss}
C {lab_wire.sym} 560 50 0 0 {name=l20 lab=fp}
C {lab_pin.sym} 800 160 0 1 {name=l21 lab=f}
C {lab_pin.sym} 440 0 0 0 {name=l22 lab=bl}
C {lab_pin.sym} 440 100 0 0 {name=l23 lab=t}
C {lab_pin.sym} 640 220 0 0 {name=l24 lab=t}
C {sky130_fd_pr/pfet_01v8.sym} 980 0 0 0 {name=MPdnnA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 0 0 1 {name=l25 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 980 100 0 0 {name=MPdnnB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 100 0 1 {name=l26 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 980 220 0 0 {name=MNdnnA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 220 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 220 0 0 {name=MNdnnB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 220 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1000 -50 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1000 270 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1160 270 0 1 {name=l31 lab=vss}
C {lab_wire.sym} 1000 50 0 0 {name=l32 lab=dp}
C {lab_pin.sym} 1240 160 0 1 {name=l33 lab=dnn}
C {lab_pin.sym} 880 0 0 0 {name=l34 lab=t}
C {lab_pin.sym} 880 100 0 0 {name=l35 lab=f}
C {lab_pin.sym} 1080 220 0 0 {name=l36 lab=f}
C {sky130_fd_pr/pfet_01v8.sym} 1400 60 0 0 {name=MPdone L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 60 0 1 {name=l37 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 180 0 0 {name=MNdone L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 180 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1420 10 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1420 230 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 1320 120 0 0 {name=l41 lab=dnn}
C {lab_pin.sym} 1500 120 0 1 {name=l42 lab=done}
C {sky130_fd_pr/pfet_01v8.sym} 100 420 0 0 {name=MPqsA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 420 0 1 {name=l43 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 520 0 0 {name=MPqsB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 520 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 640 0 0 {name=MNqsA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 640 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 640 0 0 {name=MNqsB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 640 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 120 370 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 120 690 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 280 690 0 1 {name=l49 lab=vss}
C {lab_wire.sym} 120 470 0 0 {name=l50 lab=qsp}
C {lab_pin.sym} 360 580 0 1 {name=l51 lab=qs}
C {lab_pin.sym} 0 420 0 0 {name=l52 lab=f}
C {lab_pin.sym} 0 520 0 0 {name=l53 lab=qn}
C {lab_pin.sym} 200 640 0 0 {name=l54 lab=qn}
C {sky130_fd_pr/pfet_01v8.sym} 540 420 0 0 {name=MPqnA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 420 0 1 {name=l55 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 540 520 0 0 {name=MPqnB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 520 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 540 640 0 0 {name=MNqnA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 640 0 1 {name=l57 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 640 0 0 {name=MNqnB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 640 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 560 370 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 560 690 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 720 690 0 1 {name=l61 lab=vss}
C {lab_wire.sym} 560 470 0 0 {name=l62 lab=qnp}
C {lab_pin.sym} 800 580 0 1 {name=l63 lab=qn}
C {lab_pin.sym} 440 420 0 0 {name=l64 lab=t}
C {lab_pin.sym} 440 520 0 0 {name=l65 lab=qs}
C {lab_pin.sym} 640 640 0 0 {name=l66 lab=qs}
C {sky130_fd_pr/pfet_01v8.sym} 980 480 0 0 {name=MPq L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 480 0 1 {name=l67 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 980 600 0 0 {name=MNq L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 600 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 1000 430 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1000 650 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 900 540 0 0 {name=l71 lab=qn}
C {lab_pin.sym} 1080 540 0 1 {name=l72 lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 1300 480 0 0 {name=MPdn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 480 0 1 {name=l73 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=MNdn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 600 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1320 430 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1320 650 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 1220 540 0 0 {name=l77 lab=d}
C {lab_pin.sym} 1400 540 0 1 {name=l78 lab=dn}
C {sky130_fd_pr/pfet_01v8.sym} 100 880 0 0 {name=MPxtT L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 880 0 1 {name=l79 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 880 0 0 {name=MPxtD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 880 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 1000 0 0 {name=MPxtF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1000 0 1 {name=l81 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 1000 0 0 {name=MPxtE L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1000 0 1 {name=l82 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 1000 0 0 {name=MPxtV L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1000 0 1 {name=l83 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 1140 0 0 {name=MNxtV L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1140 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 1260 0 0 {name=MNxtT L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1260 0 1 {name=l85 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 1360 0 0 {name=MNxtD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1360 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 1260 0 0 {name=MNxtF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1260 0 1 {name=l87 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 1360 0 0 {name=MNxtE L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1360 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 60 880 0 0 {name=l89 lab=t}
C {lab_pin.sym} 220 880 0 0 {name=l90 lab=d}
C {lab_pin.sym} 60 1000 0 0 {name=l91 lab=f}
C {lab_pin.sym} 220 1000 0 0 {name=l92 lab=dn}
C {lab_pin.sym} 380 1000 0 0 {name=l93 lab=verify}
C {lab_pin.sym} 60 1140 0 0 {name=l94 lab=verify}
C {lab_pin.sym} 60 1260 0 0 {name=l95 lab=t}
C {lab_pin.sym} 60 1360 0 0 {name=l96 lab=d}
C {lab_pin.sym} 220 1260 0 0 {name=l97 lab=f}
C {lab_pin.sym} 220 1360 0 0 {name=l98 lab=dn}
C {lab_pin.sym} 120 830 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 280 830 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 440 950 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 120 1410 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 280 1410 0 1 {name=l103 lab=vss}
C {lab_wire.sym} 200 940 0 0 {name=l104 lab=xtu}
C {lab_wire.sym} 360 1060 0 0 {name=l105 lab=xt}
C {lab_wire.sym} 200 1200 0 0 {name=l106 lab=xtm}
C {lab_wire.sym} 120 1310 0 0 {name=l107 lab=xtt}
C {lab_wire.sym} 280 1310 0 0 {name=l108 lab=xtf}
C {sky130_fd_pr/pfet_01v8.sym} 600 1080 0 0 {name=MPmt L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1080 0 1 {name=l109 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MNmt L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1200 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 620 1030 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 620 1250 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 700 1140 0 1 {name=l113 lab=mt}
C {sky130_fd_pr/pfet_01v8.sym} 900 880 0 0 {name=MPxfT L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 880 0 1 {name=l114 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1060 880 0 0 {name=MPxfD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 880 0 1 {name=l115 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=MPxfF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1000 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1060 1000 0 0 {name=MPxfE L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1000 0 1 {name=l117 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1000 0 0 {name=MPxfV L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1000 0 1 {name=l118 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1140 0 0 {name=MNxfV L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1140 0 1 {name=l119 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1260 0 0 {name=MNxfT L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1260 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1360 0 0 {name=MNxfD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1360 0 1 {name=l121 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1260 0 0 {name=MNxfF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1260 0 1 {name=l122 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1360 0 0 {name=MNxfE L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1360 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 860 880 0 0 {name=l124 lab=t}
C {lab_pin.sym} 1020 880 0 0 {name=l125 lab=dn}
C {lab_pin.sym} 860 1000 0 0 {name=l126 lab=f}
C {lab_pin.sym} 1020 1000 0 0 {name=l127 lab=d}
C {lab_pin.sym} 1180 1000 0 0 {name=l128 lab=verify}
C {lab_pin.sym} 860 1140 0 0 {name=l129 lab=verify}
C {lab_pin.sym} 860 1260 0 0 {name=l130 lab=t}
C {lab_pin.sym} 860 1360 0 0 {name=l131 lab=dn}
C {lab_pin.sym} 1020 1260 0 0 {name=l132 lab=f}
C {lab_pin.sym} 1020 1360 0 0 {name=l133 lab=d}
C {lab_pin.sym} 920 830 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 1080 830 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1240 950 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 920 1410 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1080 1410 0 1 {name=l138 lab=vss}
C {lab_wire.sym} 1000 940 0 0 {name=l139 lab=xfu}
C {lab_wire.sym} 1160 1060 0 0 {name=l140 lab=xf}
C {lab_wire.sym} 1000 1200 0 0 {name=l141 lab=xfm}
C {lab_wire.sym} 920 1310 0 0 {name=l142 lab=xft}
C {lab_wire.sym} 1080 1310 0 0 {name=l143 lab=xff}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1080 0 0 {name=MPmf L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1080 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1200 0 0 {name=MNmf L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1200 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 1420 1030 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 1420 1250 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1500 1140 0 1 {name=l148 lab=mf}
