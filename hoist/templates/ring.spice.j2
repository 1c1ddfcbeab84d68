* {{ name }}: guard ring, written by hoist.build from hoist/templates/ring.spice.j2
.subckt {{ name }} {{ port }}
.ends
