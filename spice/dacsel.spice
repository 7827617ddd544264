* dacsel: switch phase gated by a select bit

* a = ph AND sel, b = ph AND sel_b, each with its complement. sel must be steady while ph is high
* (the comparator decides in phi1, short_in is static), so a and b never glitch.
.subckt dacsel vdd vss ph sel sel_b a a_b b b_b
* The largest load is int1's input pair of gates: 2 x (40u NMOS + 120u PMOS), ~0.5 pF on a_b
* (PMOS gates) and ~0.17 pF on a (NMOS gates) plus the inverter: the NAND's PMOS pull-ups are
* wide (8u) for the a_b edge, the series NMOS twice the inverter's NMOS; edges ~1 ns at tt.
xna1 a_b ph  na  vss sg13_lv_nmos w=8u l=0.13u ng=2
xna2 na  sel vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xpa1 a_b ph  vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xpa2 a_b sel vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
* output inverter: drives the NMOS gates of the switches
xia  a a_b vss vss sg13_lv_nmos w=4u l=0.13u
xib  a a_b vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
xnb1 b_b ph    nb  vss sg13_lv_nmos w=8u l=0.13u ng=2
xnb2 nb  sel_b vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xpb1 b_b ph    vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xpb2 b_b sel_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xic  b b_b vss vss sg13_lv_nmos w=4u l=0.13u
xid  b b_b vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
.ends dacsel
