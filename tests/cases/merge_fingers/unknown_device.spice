.subckt blk a b g vdd
X0 a g b vdd sg13_lv_pmos ad=1p pd=4u as=2p ps=8u w=4u l=0.5u
X1 a b somecell
.ends blk
