* Subcircuit wrappers in the kit's form, written for tests/test_gateoff.py (own test input).
.subckt sg13_lv_nmos d g s b w=1u l=0.13u
.include sg13g2_moslv_parm.lib
Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp w=w l=l
.ends
