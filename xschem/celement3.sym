v {xschem version=3.4.5 file_version=1.2
* ============================================================
* celement3.sym   Muller C-element of 3 inputs with reset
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
T {a} -65 -66 0 0 0.2 0.2 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=a dir=in}
L 7 -90 -20 -70 -20 {}
T {b} -65 -26 0 0 0.2 0.2 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=b dir=in}
L 7 -90 20 -70 20 {}
T {c} -65 14 0 0 0.2 0.2 {}
B 5 -92.5 17.5 -87.5 22.5 {name=c dir=in}
L 7 -90 60 -70 60 {}
T {reset} -65 54 0 0 0.2 0.2 {}
B 5 -92.5 57.5 -87.5 62.5 {name=reset dir=in}
L 7 70 -60 90 -60 {}
T {y} 65 -66 0 1 0.2 0.2 {}
B 5 87.5 -62.5 92.5 -57.5 {name=y dir=out}
L 7 0 -110 0 -90 {}
T {vdd} 5 -86 0 0 0.2 0.2 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
L 7 0 110 0 90 {}
T {vss} 5 74 0 0 0.2 0.2 {}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
T {@symname} -70 -130 0 0 0.25 0.25 {}
T {@name} 70 -130 0 1 0.25 0.25 {}
