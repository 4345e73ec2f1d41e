v {xschem version=3.4.5 file_version=1.2
* ============================================================
* detector.sym   dual-rail bitline completion, q latch, match rails
* ============================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -70 -110 70 -110 70 110 -70 110 -70 -110 {}
L 7 -90 -80 -70 -80 {}
T {bl} -65 -86 0 0 0.2 0.2 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=bl dir=inout}
L 7 -90 -40 -70 -40 {}
T {blb} -65 -46 0 0 0.2 0.2 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=blb dir=inout}
L 7 -90 0 -70 0 {}
T {d} -65 -6 0 0 0.2 0.2 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=d dir=in}
L 7 -90 40 -70 40 {}
T {verify} -65 34 0 0 0.2 0.2 {}
B 5 -92.5 37.5 -87.5 42.5 {name=verify dir=in}
L 7 -90 80 -70 80 {}
T {pc_n} -65 74 0 0 0.2 0.2 {}
B 5 -92.5 77.5 -87.5 82.5 {name=pc_n dir=in}
L 7 70 -80 90 -80 {}
T {done} 65 -86 0 1 0.2 0.2 {}
B 5 87.5 -82.5 92.5 -77.5 {name=done dir=out}
L 7 70 -40 90 -40 {}
T {mt} 65 -46 0 1 0.2 0.2 {}
B 5 87.5 -42.5 92.5 -37.5 {name=mt dir=out}
L 7 70 0 90 0 {}
T {mf} 65 -6 0 1 0.2 0.2 {}
B 5 87.5 -2.5 92.5 2.5 {name=mf dir=out}
L 7 70 40 90 40 {}
T {q} 65 34 0 1 0.2 0.2 {}
B 5 87.5 37.5 92.5 42.5 {name=q dir=out}
L 7 0 -130 0 -110 {}
T {vdd} 5 -106 0 0 0.2 0.2 {}
B 5 -2.5 -132.5 2.5 -127.5 {name=vdd dir=inout}
L 7 0 130 0 110 {}
T {vss} 5 94 0 0 0.2 0.2 {}
B 5 -2.5 127.5 2.5 132.5 {name=vss dir=inout}
T {@symname} -70 -150 0 0 0.25 0.25 {}
T {@name} 70 -150 0 1 0.25 0.25 {}
