* clkgen: non-overlapping clock phases

* --- helper cells (prefixed clkgen_ to keep the names local to this block)
.subckt clkgen_inv a y vdd vss wn=0.5u wp=1u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={max(1,floor(wn/4u))}
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={max(1,floor(wp/4u))}
.ends clkgen_inv

.subckt clkgen_nor2 a b y vdd vss
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u
* series PMOS at 2x width to balance the pull-up against one NMOS
xpa m a vdd vdd sg13_lv_pmos w=2u l=0.13u
xpb y b m vdd sg13_lv_pmos w=2u l=0.13u
.ends clkgen_nor2

.subckt clkgen_nor3 a b c y vdd vss
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u
xnc y c vss vss sg13_lv_nmos w=0.5u l=0.13u
xpa m1 a vdd vdd sg13_lv_pmos w=3u l=0.13u
xpb m2 b m1 vdd sg13_lv_pmos w=3u l=0.13u
xpc y c m2 vdd sg13_lv_pmos w=3u l=0.13u
.ends clkgen_nor3

* --- delay cells: current-starved inverters, a 5 uA mirror of ib charging ~15 fF to the next
* inverter's threshold (t = C*vdd/2/I ~ 1.5 ns)

* rise delay: output follows a, its rising edge ~1.4 ns late (starved pull-down of n1)
.subckt clkgen_rd a y nb vdd vss
xp n1 a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn n1 a s vss sg13_lv_nmos w=0.5u l=0.13u
* current source 5 uA: same W/L as the nb diode
xs s nb vss vss sg13_lv_nmos w=2u l=2u
* 2.9 x 2.9 um MIM ~ 13 fF + ~2.5 fF of gates and junctions (2.5 um left the smallest gap at
* 0.964 ns at ff, 1.08 V, 85 C; 2.9 um gives 1.23 ns there, docs/crossings.md)
xc n1 vss cap_cmim w=2.9u l=2.9u
xo n1 y vdd vss clkgen_inv wn=0.5u wp=1u
.ends clkgen_rd

* fall delay: output follows a, its falling edge ~1.4 ns late (starved pull-up of n1)
.subckt clkgen_fd a y pb vdd vss
xp n1 a s vdd sg13_lv_pmos w=1u l=0.13u
* current source 5 uA: half the W of the ib diode
xs s pb vdd vdd sg13_lv_pmos w=4u l=2u
xn n1 a vss vss sg13_lv_nmos w=0.5u l=0.13u
xc n1 vss cap_cmim w=2.9u l=2.9u
xo n1 y vdd vss clkgen_inv wn=0.5u wp=1u
.ends clkgen_fd

* both-edge delay: output follows a, both edges ~1.4 ns late
.subckt clkgen_bd a y nb pb vdd vss
xp n1 a sp vdd sg13_lv_pmos w=1u l=0.13u
xsp sp pb vdd vdd sg13_lv_pmos w=4u l=2u
xn n1 a sn vss sg13_lv_nmos w=0.5u l=0.13u
xsn sn nb vss vss sg13_lv_nmos w=2u l=2u
xc n1 vss cap_cmim w=2.9u l=2.9u
xo n1 y vdd vss clkgen_inv wn=0.5u wp=1u
.ends clkgen_bd

* phase driver: p = x and p_b = not x with matched edges, into ~0.4 pF of tg gates and wire.
* Taper 1 : 4 : 16 from the gate output; final inverter n 6 um / p 12 um (~0.3 ns edges at tt).
.subckt clkgen_drv x p p_b vdd vss wn=6u wp=12u
* complement: one minimum inverter; the true path gets an always-on tg of the same delay
xi x xb vdd vss clkgen_inv wn=0.5u wp=1u
xtn x vdd xt vss sg13_lv_nmos w=0.5u l=0.13u
xtp x vss xt vdd sg13_lv_pmos w=1u l=0.13u
* two identical inverter pairs
xa1 xt na vdd vss clkgen_inv wn={wn/4} wp={wp/4}
xa2 na p vdd vss clkgen_inv wn={wn} wp={wp}
xb1 xb nb vdd vss clkgen_inv wn={wn/4} wp={wp/4}
xb2 nb p_b vdd vss clkgen_inv wn={wn} wp={wp}
.ends clkgen_drv

.subckt clkgen vdd vss clk ib p1a p1a_b p1b p1b_b p1d p1d_b p2 p2_b p2d p2d_b pc pc_b
* --- bias: ib diode (10 uA from the bias block), W/L = 4 keeps the pin near vdd - 0.55 V
xpd ib ib vdd vdd sg13_lv_pmos w=8u l=2u
* 5 uA into the NMOS diode for the starved pull-downs
xpn nb ib vdd vdd sg13_lv_pmos w=4u l=2u
xnd nb nb vss vss sg13_lv_nmos w=2u l=2u

* --- clock input: clk comes through ~50 ohm with 1 ns edges; two inverters square it
xc1 clk ckb vdd vss clkgen_inv wn=1u wp=2u
xc2 ckb ck vdd vss clkgen_inv wn=1u wp=2u

* --- phi1 master: clk high and the p2d line low, then the RD non-overlap delay
xa1 ckb p2d a1 vdd vss clkgen_nor2
xm1 a1 m1 nb vdd vss clkgen_rd
xm1b m1 m1b vdd vss clkgen_inv wn=1u wp=2u

* --- p1a timer: 10 uA (xpt, same W/L as the ib diode) into the MIM while m1 is high,
*     reset while it is low. 10 uA * 30 ns / 0.6 V = 0.5 pF by hand; 0.5 pF gave 25.6 ns (the
*     detector trips below vdd/2), so 0.58 pF: one 19.7 x 19.7 um MIM.
xpt ts ib vdd vdd sg13_lv_pmos w=8u l=2u
xpsw vt m1b ts vdd sg13_lv_pmos w=1u l=0.13u
xrst vt m1b vss vss sg13_lv_nmos w=1u l=0.13u
xct vt vss cap_cmim w=19.7u l=19.7u
* threshold detector: long-L inverter so that the slow ramp draws little crowbar current
xdn tdb vt vss vss sg13_lv_nmos w=0.5u l=0.5u
xdp tdb vt vdd vdd sg13_lv_pmos w=1u l=0.5u
xdet2 tdb td vdd vss clkgen_inv wn=0.5u wp=1u

* --- p1a = m1 and not td
xg1a m1b td p1a_i vdd vss clkgen_nor2
* --- p1b = m1 and td delayed on its rise (gap after p1a)
xtdr td tdr nb vdd vss clkgen_rd
xtdrb tdr tdrb vdd vss clkgen_inv
xg1b m1b tdrb p1b_i vdd vss clkgen_nor2
* --- p1d = m1 with its fall delayed (opens after p1b: bottom-plate sampling)
xg1d m1 p1d_i ib vdd vss clkgen_fd
* --- pc: p1d's internal node two inverters later (falls after p1d, rises after p2d fell)
xpc1 p1d_i pcx vdd vss clkgen_inv
xpc2 pcx pc_i vdd vss clkgen_inv

* --- phi2 master: clk low and the p1d and pc lines low, then the RD non-overlap delay
xa2 ck p1d pc a2 vdd vss clkgen_nor3
xm2 a2 p2_i nb vdd vss clkgen_rd
* --- p2d = p2 with both edges delayed (bottom plate first)
xg2d p2_i p2d_i nb ib vdd vss clkgen_bd

* --- line drivers
xd1a p1a_i p1a p1a_b vdd vss clkgen_drv
xd1b p1b_i p1b p1b_b vdd vss clkgen_drv
xd1d p1d_i p1d p1d_b vdd vss clkgen_drv
xd2 p2_i p2 p2_b vdd vss clkgen_drv
xd2d p2d_i p2d p2d_b vdd vss clkgen_drv
* pc drives two comparators' clock inputs (~30 fF): a quarter-size driver
xdpc pc_i pc pc_b vdd vss clkgen_drv wn=1.5u wp=3u
.ends clkgen
