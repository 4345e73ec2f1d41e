v {xschem version=3.4.5 file_version=1.2
* ============================================================
* write_driver.sym   cross-coupled bitline write driver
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
P 4 5 -70 -90 70 -90 70 90 -70 90 -70 -90 {}
L 7 -90 -60 -70 -60 {}
T {bl} -65 -66 0 0 0.2 0.2 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=bl dir=inout}
L 7 -90 -20 -70 -20 {}
T {blb} -65 -26 0 0 0.2 0.2 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=blb dir=inout}
L 7 -90 20 -70 20 {}
T {d} -65 14 0 0 0.2 0.2 {}
B 5 -92.5 17.5 -87.5 22.5 {name=d dir=in}
L 7 -90 60 -70 60 {}
T {wen} -65 54 0 0 0.2 0.2 {}
B 5 -92.5 57.5 -87.5 62.5 {name=wen dir=in}
L 7 0 -110 0 -90 {}
T {vdd} 5 -86 0 0 0.2 0.2 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
L 7 0 110 0 90 {}
T {vss} 5 74 0 0 0.2 0.2 {}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
T {@symname} -70 -130 0 0 0.25 0.25 {}
T {@name} 70 -130 0 1 0.25 0.25 {}
