v {xschem version=3.4.5 file_version=1.2
* ============================================================
* celement.sym   Muller C-element of 2 inputs with reset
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
T {a} -65 -46 0 0 0.2 0.2 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=a dir=in}
L 7 -90 0 -70 0 {}
T {b} -65 -6 0 0 0.2 0.2 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=b dir=in}
L 7 -90 40 -70 40 {}
T {reset} -65 34 0 0 0.2 0.2 {}
B 5 -92.5 37.5 -87.5 42.5 {name=reset dir=in}
L 7 70 -40 90 -40 {}
T {y} 65 -46 0 1 0.2 0.2 {}
B 5 87.5 -42.5 92.5 -37.5 {name=y dir=out}
L 7 0 -90 0 -70 {}
T {vdd} 5 -66 0 0 0.2 0.2 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
L 7 0 90 0 70 {}
T {vss} 5 54 0 0 0.2 0.2 {}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
T {@symname} -70 -110 0 0 0.25 0.25 {}
T {@name} 70 -110 0 1 0.25 0.25 {}
