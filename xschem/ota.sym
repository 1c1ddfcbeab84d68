v {xschem version=3.4.7 file_version=1.2
* Written by python -m hoist.symbols from the ports of the ota subcircuit, in their order
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path ota.sym]]/../build/xschem/ota.spice])"
}
V {}
S {}
E {}
L 4 0 -40 0 -20 {}
L 4 0 60 0 80 {}
L 4 -150 0 -130 0 {}
L 4 -150 20 -130 20 {}
L 4 -150 40 -130 40 {}
L 4 130 20 150 20 {}
B 4 -130 -20 130 60 {fill=0}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -152.5 -2.5 -147.5 2.5 {name=ibias dir=in}
B 5 -152.5 17.5 -147.5 22.5 {name=inp dir=in}
B 5 -152.5 37.5 -147.5 42.5 {name=inn dir=in}
B 5 147.5 17.5 152.5 22.5 {name=out dir=out}
T {vdd} 0 -17 0 0 0.2 0.2 {hcenter=1}
T {vss} 0 43 0 0 0.2 0.2 {hcenter=1}
T {ibias} -125 -6 0 0 0.2 0.2 {}
T {inp} -125 14 0 0 0.2 0.2 {}
T {inn} -125 34 0 0 0.2 0.2 {}
T {out} 125 14 0 1 0.2 0.2 {}
T {@symname} 0 30 0 0 0.3 0.3 {hcenter=1 vcenter=1}
T {@name} 130 -24 2 1 0.2 0.2 {}
