* {{ name }}: transmission gate, written by hoist.build from hoist/templates/tgate.spice.j2
.subckt {{ name }} a b en en_b vdd vss
{%- for i in range(n_fingers) %}
xn{{ i }} {{ 'b' if i % 2 == 0 else 'a' }} en {{ 'a' if i % 2 == 0 else 'b' }} vss sky130_fd_pr__nfet_01v8 w={{ n_width }} l={{ length }}
{%- endfor %}
{%- for i in range(p_fingers) %}
xp{{ i }} {{ 'b' if i % 2 == 0 else 'a' }} en_b {{ 'a' if i % 2 == 0 else 'b' }} vdd sky130_fd_pr__pfet_01v8 w={{ p_width }} l={{ length }}
{%- endfor %}
.ends
