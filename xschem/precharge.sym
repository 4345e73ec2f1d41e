v {xschem version=3.4.5 file_version=1.2
* ============================================================
* precharge.sym   bitline pull-ups and equaliser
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
P 4 5 -70 -70 70 -70 70 70 -70 70 -70 -70 {}
L 7 -90 -40 -70 -40 {}
T {bl} -65 -46 0 0 0.2 0.2 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=bl dir=inout}
L 7 -90 0 -70 0 {}
T {blb} -65 -6 0 0 0.2 0.2 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=blb dir=inout}
L 7 -90 40 -70 40 {}
T {pc_n} -65 34 0 0 0.2 0.2 {}
B 5 -92.5 37.5 -87.5 42.5 {name=pc_n dir=in}
L 7 0 -90 0 -70 {}
T {vdd} 5 -66 0 0 0.2 0.2 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
T {@symname} -70 -110 0 0 0.25 0.25 {}
T {@name} 70 -110 0 1 0.25 0.25 {}
