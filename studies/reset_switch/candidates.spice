* Reset switch candidate on kit devices
.param n_fingers=6 n_width=4 p_fingers=19 p_width=2 length=0.15

* Junctions of the drawn rows, whose outer diffusions are 0.3 um wide and inner ones 0.31 um. Terminal a
* holds the even columns, so both outer ones at an even finger count and one at an odd count. Each
* perimeter includes the gate edges, as in Magic's extraction.
.param outer=0.3 inner=0.31
.param n_odd='n_fingers - 2 * floor(n_fingers / 2)' p_odd='p_fingers - 2 * floor(p_fingers / 2)'
.param n_outer_a='2 - n_odd' n_inner_a='floor((n_fingers - 1) / 2)' n_outer_b='n_odd' n_inner_b='floor(n_fingers / 2)'
.param p_outer_a='2 - p_odd' p_inner_a='floor((p_fingers - 1) / 2)' p_outer_b='p_odd' p_inner_b='floor(p_fingers / 2)'
.param n_as='n_width * (outer * n_outer_a + inner * n_inner_a) / n_fingers'
.param n_ad='n_width * (outer * n_outer_b + inner * n_inner_b) / n_fingers'
.param n_ps='2 * ((outer + n_width) * n_outer_a + (inner + n_width) * n_inner_a) / n_fingers'
.param n_pd='2 * ((outer + n_width) * n_outer_b + (inner + n_width) * n_inner_b) / n_fingers'
.param p_as='p_width * (outer * p_outer_a + inner * p_inner_a) / p_fingers'
.param p_ad='p_width * (outer * p_outer_b + inner * p_inner_b) / p_fingers'
.param p_ps='2 * ((outer + p_width) * p_outer_a + (inner + p_width) * p_inner_a) / p_fingers'
.param p_pd='2 * ((outer + p_width) * p_outer_b + (inner + p_width) * p_inner_b) / p_fingers'

* Each device one instance of m fingers
.subckt candidate a b en en_b vdd vss
xn b en a vss sky130_fd_pr__nfet_01v8 w={n_width} l={length} m={n_fingers}
+ as={n_as} ad={n_ad} ps={n_ps} pd={n_pd}
xp b en_b a vdd sky130_fd_pr__pfet_01v8 w={p_width} l={length} m={p_fingers}
+ as={p_as} ad={p_ad} ps={p_ps} pd={p_pd}
.ends
