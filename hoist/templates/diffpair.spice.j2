* {{ name }}: common-centroid differential pair, written by hoist.build from hoist/templates/diffpair.spice.j2
.subckt {{ name }} da db ga gb s vss
{%- for finger in fingers %}
x{{ loop.index0 }} {{ finger.drain }} {{ finger.gate }} {{ finger.source }} vss sky130_fd_pr__nfet_01v8 w={{ width }} l={{ length }}
{%- endfor %}
.ends
