* Cs of 0.5 pF and Cf of 1.0 pF in cap_array_m
.subckt capacitors ta ba tb bb vss
xarray ta ba tb bb vss cap_array_m
.ends
