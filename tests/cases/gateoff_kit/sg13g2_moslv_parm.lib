* Model cards in the kit's layout (two models, each with its gate-current flag), written for
* tests/test_gateoff.py (own test input); the numbers are placeholders, not the kit's.
.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ swgeo         =  1.0                         swigate       =  1.0                         swimpact      =  1.0
+ toxo          =  2.0e-09
.model sg13g2_lv_pmos_psp psp103va             type          =  -1
+ swgeo         =  1.0                         swigate       =  1.0                         swimpact      =  1.0
+ toxo          =  2.0e-09
