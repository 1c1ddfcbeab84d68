* {{ name }}: two-stage Miller OTA with a replica-biased nulling nfet, written by hoist.build from hoist/templates/ota.spice.j2
* ad and as in um2, pd and ps in um, of each finger's drawn diffusion, a region between two gates halved; pd and ps count the gate edge, which the kit's models take off (permod = 1); a device written with m gives the drawn total of its fingers over m, since ngspice multiplies by m
.subckt {{ name }} {{ ports }}
{%- macro nfet(instance, drain, gate, source, key) %}
{{ instance }} {{ drain }} {{ gate }} {{ source }} vss sky130_fd_pr__nfet_01v8 w={{ size[key].w }} l={{ size[key].l }} m={{ size[key].m }} ad={{ size[key].ad }} as={{ size[key].as }} pd={{ size[key].pd }} ps={{ size[key].ps }}
{%- endmacro %}
{%- macro pfet(instance, drain, gate, source, key) %}
{{ instance }} {{ drain }} {{ gate }} {{ source }} vdd sky130_fd_pr__pfet_01v8 w={{ size[key].w }} l={{ size[key].l }} m={{ size[key].m }} ad={{ size[key].ad }} as={{ size[key].as }} pd={{ size[key].pd }} ps={{ size[key].ps }}
{%- endmacro %}
* Bias diode, tail 1:3 and second-stage sink 1:12
{{- nfet("xmb", "ibias", "ibias", "vss", "diode") }}
{{- nfet("xm5", "tail", "ibias", "vss", "tail") }}
{{- nfet("xm7", "out", "ibias", "vss", "sink") }}

* Hold the bias line with a gate so that the diode's noise stays out of the second stage
{{- nfet("xmc", "vss", "ibias", "vss", "bias_gate") }}

* Input pair into its pfet mirror
xpair d1 n1 inn inp tail vss {{ pair }}
xload d1 n1 vdd {{ load }}

* Second stage
{{- pfet("xm6", "out", "n1", "vdd", "output") }}

* Replica of the second stage's gate level, carrying the nfet diode that sets the nulling gate
{{- pfet("xmp", "level", "level", "vdd", "level_diode") }}
{{- nfet("xmq", "level", "ibias", "vss", "level_sink") }}
{{- pfet("xmg", "gate", "level", "vdd", "level_source") }}
{{- nfet("xmr", "gate", "gate", "replica", "replica_diode") }}
{{- pfet("xm6r", "replica", "replica", "vdd", "replica_output") }}
{{- nfet("xms", "replica", "ibias", "vss", "replica_sink") }}

* Miller capacitor of MiM units, top plates on the nulling nfet
{{- nfet("xmz", "n1", "gate", "nz", "nulling") }}
{%- for unit in range(cc_units) %}
xcc{{ unit }} nz out sky130_fd_pr__cap_mim_m3_1 w={{ unit_side }} l={{ unit_side }}
{%- endfor %}

* Dummy fingers at the ends of the drawn rows, gates on their rail
{%- for dummy in dummies %}
xd{{ loop.index0 }} {{ dummy.drain }} {{ dummy.gate }} {{ dummy.source }} {{ dummy.body }} sky130_fd_pr__{{ dummy.model }} w={{ dummy.w }} l={{ dummy.l }} ad={{ dummy.ad }} as={{ dummy.as }} pd={{ dummy.pd }} ps={{ dummy.ps }}
{%- endfor %}
.ends
