* {{ name }}: interdigitated current mirror, written by hoist.build from hoist/templates/mirror.spice.j2
* ad and as in um2, pd and ps in um, of each finger's drawn diffusion, a region between two gates halved; pd and ps count the gate edge, which the kit's models take off (permod = 1)
.subckt {{ name }} in out {{ rail }}
{%- for finger in fingers %}
x{{ loop.index0 }} {{ finger.drain }} {{ finger.gate }} {{ finger.source }} {{ rail }} sky130_fd_pr__{{ model }} w={{ width }} l={{ length }} ad={{ finger.ad }} as={{ finger.as }} pd={{ finger.pd }} ps={{ finger.ps }}
{%- endfor %}
.ends
