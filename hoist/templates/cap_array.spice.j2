* {{ name }}: common-centroid MiM array with a dummy ring, written by hoist.build from hoist/templates/cap_array.spice.j2
.subckt {{ name }} ta ba tb bb vss
{%- for unit in units %}
x{{ loop.index0 }} {{ unit.top }} {{ unit.bottom }} sky130_fd_pr__cap_mim_m3_1 w={{ side }} l={{ side }}
{%- endfor %}
.ends
