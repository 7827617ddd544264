* comp_input.inc: a comparator's input stage as a load, for benches that hold no comparator

* spice/comp.spice's tail, input pair and drain precharge, clocked by pc. Its drains fall to ground
* in every evaluation as the latch's do, so the input sees the same kick.
.subckt comp_input inp inn pc vdd vss
xct ctl pc vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xci1 cd1 inp ctl vss sg13_lv_nmos w=8u l=0.5u ng=2
xci2 cd2 inn ctl vss sg13_lv_nmos w=8u l=0.5u ng=2
xcr1 cd1 pc vdd vdd sg13_lv_pmos w=1u l=0.13u
xcr2 cd2 pc vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends comp_input
