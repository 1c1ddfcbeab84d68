* {{ name }}: transmission gate, written by hoist.build from hoist/templates/tgate.spice.j2
* ad and as in um2, pd and ps in um, of each finger's drawn diffusion, a region between two gates halved; pd and ps count the gate edge, which the kit's models take off (permod = 1)
.subckt {{ name }} a b en en_b vdd vss
{%- for finger in nfets %}
xn{{ loop.index0 }} {{ finger.drain }} en {{ finger.source }} vss sky130_fd_pr__nfet_01v8 w={{ n_width }} l={{ length }} ad={{ finger.ad }} as={{ finger.as }} pd={{ finger.pd }} ps={{ finger.ps }}
{%- endfor %}
{%- for finger in pfets %}
xp{{ loop.index0 }} {{ finger.drain }} en_b {{ finger.source }} vdd sky130_fd_pr__pfet_01v8 w={{ p_width }} l={{ length }} ad={{ finger.ad }} as={{ finger.as }} pd={{ finger.pd }} ps={{ finger.ps }}
{%- endfor %}
.ends
