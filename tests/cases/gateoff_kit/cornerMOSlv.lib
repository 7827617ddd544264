* A two-section corner file in the kit's form, written for tests/test_gateoff.py (own test input).
.lib mos_tt
.param sg13g2_lv_nmos_vthoff = 0
.include sg13g2_moslv_mod.lib
.endl mos_tt
.lib mos_ss
.param sg13g2_lv_nmos_vthoff = 0.02
.include sg13g2_moslv_mod.lib
.endl mos_ss
