* Cs of 1.0 pF and Cf of 2.0 pF in cap_array_l
.subckt capacitors ta ba tb bb vss
xarray ta ba tb bb vss cap_array_l
.ends
