* {{ name }}: interdigitated current mirror, written by hoist.build from hoist/templates/mirror.spice.j2
.subckt {{ name }} in out {{ rail }}
{%- for finger in fingers %}
x{{ loop.index0 }} {{ finger.drain }} {{ finger.gate }} {{ finger.source }} {{ rail }} sky130_fd_pr__{{ model }} w={{ width }} l={{ length }}
{%- endfor %}
.ends
