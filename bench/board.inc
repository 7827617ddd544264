* board.inc: the board around mash11

* Every source starts at 0 V (or 0 A) and ramps with vdd to its value at tpwr, so the operating
* point is all zeros (design review R16: a DC operating point leaves both comparators metastable
* and both DAC gates half on, and found none at ss_cold). Needs .param vdd and tpwr > 0.
.param vrefp_v=0.80 vrefn_v=0.30 vcm_v=0.55
Vdd vdd 0 pwl(0 0 {tpwr} {vdd})
* references behind 1 ohm, what the board's 100 nF decoupling leaves at the clock frequency. The
* 100 nF itself is not simulated: at the clock edges' tiny timesteps its companion conductance
* swamped vrefp and ngspice stopped with 'timestep too small' (docs/failures.md).
Vrefp vrefp_s 0 pwl(0 0 {tpwr} {vrefp_v})
Rrefp vrefp_s vrefp 1
Vrefn vrefn_s 0 pwl(0 0 {tpwr} {vrefn_v})
Rrefn vrefn_s vrefn 1
Vcm vcm_s 0 pwl(0 0 {tpwr} {vcm_v})
Rcm vcm_s vcm 1
* ibias 10 uA from vdd with a 10 Mohm shunt
Ibias vdd ibias pwl(0 0 {tpwr} 10u)
Rbsh vdd ibias 10meg
* each deck's own clock (clk_s) reaches the pin clk through 50 ohm
Rclk clk_s clk 50

* drv: a CMOS driver (two inverters of the kit's devices) for the logic pins rst and short_in
.subckt drv in out vdd vss
xn1 mid in vss vss sg13_lv_nmos w=1u l=0.13u
xp1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u
xn2 out mid vss vss sg13_lv_nmos w=1u l=0.13u
xp2 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends drv

* drvn: the inverted driver (one inverter), for a complement made beside its true signal
.subckt drvn in out vdd vss
xn1 out in vss vss sg13_lv_nmos w=1u l=0.13u
xp1 out in vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends drvn
