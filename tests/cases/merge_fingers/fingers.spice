* three fingers of one PMOS (the second drawn source-first), one NMOS of another gate, a dummy
* capacitor unit on vss, a capacitor, a wire capacitor and a resistor
.subckt blk a b g h vdd vss
X0 a g b vdd sg13_lv_pmos ad=1p pd=4u as=2p ps=8u w=4u l=0.5u pre_layout=0
X1 b g a vdd sg13_lv_pmos ad=3p pd=12u as=5p ps=20u w=4u l=0.5u pre_layout=0
X2 a g b vdd sg13_lv_pmos ad=7p pd=28u as=11p ps=44u w=4u l=0.5u pre_layout=0
X3 a h b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X4 vss vss cap_cmim l=12.86u w=12.86u
X5 a b cap_cmim l=12.86u w=12.86u
Cw0 a b 1.5e-15
X6 a b vss rppd l=1u w=1u b=0
.ends blk
