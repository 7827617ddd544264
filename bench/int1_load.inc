* int1_load.inc: what int1's outputs drive in the whole modulator, for the benches of int1 alone

* Load: int2's sampling network (Cb = 2 units a side, top switch on p1d, top to vcm on p2d,
* bottom to vrefn on p1a and to int2's x, held near 0.30 V, on p2), as in spice/int2.spice
.include ../spice/tg.spice
xlt_p v1p lt_p p1d p1d_b vdd 0 tg wn=8u
xlt_n v1n lt_n p1d p1d_b vdd 0 tg wn=8u
xlv_p vcm lt_p p2d p2d_b vdd 0 tg wn=4u
xlv_n vcm lt_n p2d p2d_b vdd 0 tg wn=4u
xlc_p1 lb_p lt_p cap_cmim w=12.86u l=12.86u
xlc_p2 lb_p lt_p cap_cmim w=12.86u l=12.86u
xlc_n1 lb_n lt_n cap_cmim w=12.86u l=12.86u
xlc_n2 lb_n lt_n cap_cmim w=12.86u l=12.86u
xla_p lb_p vrefn p1a p1a_b vdd 0 tg wn=8u
xla_n lb_n vrefn p1a p1a_b vdd 0 tg wn=8u
xlx_p lb_p vrefn p2 p2_b vdd 0 tg wn=8u
xlx_n lb_n vrefn p2 p2_b vdd 0 tg wn=8u

* comparator 1's input stage (bench/comp_input.inc)
.include comp_input.inc
xc1 v1p v1n pc vdd 0 comp_input
