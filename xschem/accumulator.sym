v {xschem version=3.4.7 file_version=1.2
* Written by python -m hoist.symbols from the ports of the accumulator subcircuit, in their order
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path accumulator.sym]]/../build/xschem/accumulator.spice])"
}
V {}
S {}
E {}
L 4 0 -40 0 -20 {}
L 4 0 280 0 300 {}
L 4 -150 0 -130 0 {}
L 4 -150 20 -130 20 {}
L 4 -150 40 -130 40 {}
L 4 -150 60 -130 60 {}
L 4 130 120 150 120 {}
L 4 -150 80 -130 80 {}
L 4 -150 100 -130 100 {}
L 4 -150 120 -130 120 {}
L 4 -150 140 -130 140 {}
L 4 -150 160 -130 160 {}
L 4 -150 180 -130 180 {}
L 4 -150 200 -130 200 {}
L 4 -150 220 -130 220 {}
L 4 -150 240 -130 240 {}
L 4 -150 260 -130 260 {}
B 4 -130 -20 130 280 {fill=0}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 297.5 2.5 302.5 {name=vss dir=inout}
B 5 -152.5 -2.5 -147.5 2.5 {name=ibias dir=in}
B 5 -152.5 17.5 -147.5 22.5 {name=vin dir=in}
B 5 -152.5 37.5 -147.5 42.5 {name=vdac dir=in}
B 5 -152.5 57.5 -147.5 62.5 {name=vcm dir=in}
B 5 147.5 117.5 152.5 122.5 {name=out dir=out}
B 5 -152.5 77.5 -147.5 82.5 {name=phi1 dir=in}
B 5 -152.5 97.5 -147.5 102.5 {name=phi1_b dir=in}
B 5 -152.5 117.5 -147.5 122.5 {name=phi2 dir=in}
B 5 -152.5 137.5 -147.5 142.5 {name=phi2_b dir=in}
B 5 -152.5 157.5 -147.5 162.5 {name=phi1d dir=in}
B 5 -152.5 177.5 -147.5 182.5 {name=phi1d_b dir=in}
B 5 -152.5 197.5 -147.5 202.5 {name=phi2d dir=in}
B 5 -152.5 217.5 -147.5 222.5 {name=phi2d_b dir=in}
B 5 -152.5 237.5 -147.5 242.5 {name=rst dir=in}
B 5 -152.5 257.5 -147.5 262.5 {name=rst_b dir=in}
T {vdd} 0 -17 0 0 0.2 0.2 {hcenter=1}
T {vss} 0 263 0 0 0.2 0.2 {hcenter=1}
T {ibias} -125 -6 0 0 0.2 0.2 {}
T {vin} -125 14 0 0 0.2 0.2 {}
T {vdac} -125 34 0 0 0.2 0.2 {}
T {vcm} -125 54 0 0 0.2 0.2 {}
T {out} 125 114 0 1 0.2 0.2 {}
T {phi1} -125 74 0 0 0.2 0.2 {}
T {phi1_b} -125 94 0 0 0.2 0.2 {}
T {phi2} -125 114 0 0 0.2 0.2 {}
T {phi2_b} -125 134 0 0 0.2 0.2 {}
T {phi1d} -125 154 0 0 0.2 0.2 {}
T {phi1d_b} -125 174 0 0 0.2 0.2 {}
T {phi2d} -125 194 0 0 0.2 0.2 {}
T {phi2d_b} -125 214 0 0 0.2 0.2 {}
T {rst} -125 234 0 0 0.2 0.2 {}
T {rst_b} -125 254 0 0 0.2 0.2 {}
T {@symname} 0 130 0 0 0.3 0.3 {hcenter=1 vcenter=1}
T {@name} 130 -24 2 1 0.2 0.2 {}
