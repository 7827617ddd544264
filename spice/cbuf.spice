* cbuf: chopped compensation buffer of int1

* cbuf_amp: the DDA amplifier, re-sized for white noise (pair current 1.5x, loads of lower gm at
* L = 2u and higher Vov), so pairs A and B dominate its noise
.subckt cbuf_amp vdd vss inp inn oap oan fbp fbn vrefn ib
* --- bias: the 10 uA sunk out of ib sets a PMOS diode; every current is a mirror of it
xmb  ib ib vdd vdd sg13_lv_pmos w=8u l=1u ng=2
* --- pair tails, 45 uA each (4.5x the diode); L = 1u, 36 um^2: the tails' match sets gmA/gmB, so
* g (weak-inversion gm follows I)
xmta ta ib vdd vdd sg13_lv_pmos w=36u l=1u ng=9
xmtb tb ib vdd vdd sg13_lv_pmos w=36u l=1u ng=9
* --- pair A (inputs): ~0.45 mS at 22.5 uA (gm/Id ~ 20, weak inversion: most gm per current, so
* least white noise), 30 um^2; ~0.2 pF seen from each X node (with the chopper); inp drains into ap
xm1a ap inp ta vdd sg13_lv_pmos w=60u l=0.5u ng=12
xm2a an inn ta vdd sg13_lv_pmos w=60u l=0.5u ng=12
* --- pair B (feedback): the same devices; fbp drains into an (the sign of the DDA)
xm1b an fbp tb vdd sg13_lv_pmos w=60u l=0.5u ng=12
xm2b ap fbn tb vdd sg13_lv_pmos w=60u l=0.5u ng=12
* --- stage-1 loads, 45 uA per side: 3x the CMFB-driven diode cs (15 uA). L = 2u and a small W/L
* raise Vov, so their gm and white noise are well below the pairs'. All of the load follows
* cs, none is fixed: with the outputs high and pair B cut off, pair A still lifts ap/an and turns
* stage 2 on, so there is no latched state with the outputs at vdd. ng=3: three 1.5u fingers, the
* diode's own finger, so the 3:1 ratio holds (one 4.5u finger against 1.5u read 3.3:1 at tt from
* the narrow-width Vt shift, and the CMFB made it up by pulling the output CM 22 mV low at ff_hot).
xmlp ap cs vss vss sg13_lv_nmos w=4.5u l=2u ng=3
xmln an cs vss vss sg13_lv_nmos w=4.5u l=2u ng=3
* --- stage 2: NMOS common source, 50 uA from PMOS sources (5x the diode); gm2 ~0.58 mS. Its gate
* (ap, an) is the loads' drain: at 25 uA it sat at 0.29 V at ff_hot against the loads' 0.56 V gate
* (loads in triode, output CM 278 mV); at 50 uA it sits at 0.35 V (ff_hot) to 0.50 V (ss_cold).
* The same density at L = 2u (ap = cs exactly) cost stage 2 its gm and the loop its margin (37 deg).
xm2p oap ap vss vss sg13_lv_nmos w=7.5u l=0.5u ng=3
xm2n oan an vss vss sg13_lv_nmos w=7.5u l=0.5u ng=3
xmsp oap ib vdd vdd sg13_lv_pmos w=40u l=1u ng=10
xmsn oan ib vdd vdd sg13_lv_pmos w=40u l=1u ng=10
* --- Miller compensation: Cc ~ 1.45 pF (31x31 um MIM); Rz ~ 4.2 kohm (16 sq rppd) > 1/gm2 puts a
* left-half-plane zero below the crossover, the phase lead the p1b loop (output pole gm2/Cs1)
* needs. Rz was 24 sq (~6.3 kohm) until an edit of the output resistors shortened it by mistake
* (docs/failures.md); every figure since, the CI runs of c593289 and fa32900 among them, is at
* 16 sq (cbuf_loop, CI run of fa32900: pm 99.0/95.5/88.6 deg, CM pm 85.1/96.1/74.9 deg at tt/ss_cold/ff_hot). With gm2 doubled, Rz 7.3 kohm left the idle loop 44 deg at ss_cold and 5.7 kohm the CM
* p1b loop 52 deg at ff_hot; Cc up from 1 pF lowers the bandwidth over which p1b samples cbuf's
* noise (ff_hot: 11.2 -> 10.6 uV) at the cost of rho at ss_cold (1.5 -> 2.2%, cbuf_loop)
xccp oap czp cap_cmim w=31u l=31u
xrzp czp ap vss rppd w=0.5u l=8u
xccn oan czn cap_cmim w=31u l=31u
xrzn czn an vss rppd w=0.5u l=8u
* --- CMFB: two pairs, 15 uA tails; the output-side halves into the diode cs (15 uA), the vrefn
* halves into the dummy diode cr. The pairs' gm sets the output CM error: any mismatch between the
* tails' and the loads' currents (a few %) needs dI/gm of CM to balance. 4u/0.5u (gm/Id ~ 11, about
* twice the first cut's 2u/1u) holds the output CM within 12 mV of vrefn at every corner; wider and
* longer (8u/1u) put more cap on cs and cost the CM p1b loop its margin at ff_hot.
* Sign: outputs high -> less current into cs -> less load current -> stage 2 sinks more
xmtc1 tc1 ib vdd vdd sg13_lv_pmos w=12u l=1u ng=3
xmtc2 tc2 ib vdd vdd sg13_lv_pmos w=12u l=1u ng=3
xmc1 cs fbp tc1 vdd sg13_lv_pmos w=4u l=0.5u ng=1
xmc2 cr vrefn tc1 vdd sg13_lv_pmos w=4u l=0.5u ng=1
xmc3 cs fbn tc2 vdd sg13_lv_pmos w=4u l=0.5u ng=1
xmc4 cr vrefn tc2 vdd sg13_lv_pmos w=4u l=0.5u ng=1
xmcs cs cs vss vss sg13_lv_nmos w=1.5u l=2u ng=1
xmcr cr cr vss vss sg13_lv_nmos w=1.5u l=2u ng=1
* --- output caps, ~730 fF (22x22 um MIM): hold the idle loop's crossover (outputs bare but for
* ~40 fF) below ~200 MHz once Rz's zero has flattened its gain (stage 2's gm doubled with its
* current); nothing next to Cs1 in p1b
xcop oap vss cap_cmim w=22u l=22u
xcon oan vss cap_cmim w=22u l=22u
.ends cbuf_amp

* cbuf_inv: a static inverter, minimum unless sized (the chopper's logic)
.subckt cbuf_inv a y vdd vss wn=0.5u wp=1u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends cbuf_inv

* cbuf_nor: a two-input NOR, series PMOS at 4x (the non-overlap gates and the flip-flop's reset)
.subckt cbuf_nor a b y vdd vss
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u
xpa m a vdd vdd sg13_lv_pmos w=2u l=0.13u
xpb y b m vdd sg13_lv_pmos w=2u l=0.13u
.ends cbuf_nor

* cbuf_chop: the chopper's clock. A toggle flip-flop (master transparent while its clock ck is
* low, slave while ck is high, so q toggles at each rising edge of ck); rst high forces
* q = 0 (the slave's output gate is a NOR). Two NORs then make the break-before-make enables e0
* (state 0: straight) and e1 (state 1: crossed), each with its complement: the input chopper must
* never short xa to xb, even for a moment.
.subckt cbuf_chop vdd vss ck ck_b rst e0 e0_b e1 e1_b
* master: d = s (= not q after the NOR) while ck is low; held by a feedback inverter while ck
* is high.
* Its forward gate is a NOR with rst too (rst high: mb = 0), like the slave's: with either latch
* built of a NOR and an inverter, the DC operating point finds a state instead of the latch's
* metastable middle when the phases are held (the noise bench)
xtm1 s m ck_b ck vdd vss tg wn=0.5u
xim m rst mb vdd vss cbuf_nor
xihm mb mh vdd vss cbuf_inv
xtm2 mh m ck ck_b vdd vss tg wn=0.5u
* slave: s = mb while ck is high, held while ck is low; q = nor(s, rst)
xts1 mb s ck ck_b vdd vss tg wn=0.5u
xnq s rst q vdd vss cbuf_nor
xihs q sh vdd vss cbuf_inv
xts2 sh s ck_b ck vdd vss tg wn=0.5u
* non-overlap without feedback: qd = q four inverters (~0.3 ns) late, qdb its complement;
* e0 = nor(q, qd) (straight, state 0), e1 = nor(qb, qdb) (crossed, state 1): each enable falls with
* q's edge and rises only after qd has followed, so the two never overlap. The gap must outlast
* the enables' own edges into their switches' gates and wiring (e0_b and e1_b drive 72 um of PMOS
* gate): with minimum buffers the drawn int1's two switch sets overlapped at ss_cold and shorted
* xa to xb at the start of phi2 (beta -2.2e-3; with the buffers at 4x and 2x minimum +1.96e-4,
* docs/failures.md). Eight inverters in the chain as well made the drawing 55,700 um^2 and read
* worse (tt -9.7e-3).
xiq q qb vdd vss cbuf_inv
xd1 q d1 vdd vss cbuf_inv
xd2 d1 d2 vdd vss cbuf_inv
xd3 d2 qdb vdd vss cbuf_inv
xd4 qdb qd vdd vss cbuf_inv
xn0 q qd n0 vdd vss cbuf_nor
xn1 qb qdb n1 vdd vss cbuf_nor
* e0_b, e1_b: 72 um of PMOS gate (input and output chopper TGs); e0, e1: 24 um of NMOS gate
xb0a n0 e0_b vdd vss cbuf_inv wn=2u wp=4u
xb0b e0_b e0 vdd vss cbuf_inv wn=1u wp=2u
xb1a n1 e1_b vdd vss cbuf_inv wn=2u wp=4u
xb1b e1_b e1 vdd vss cbuf_inv wn=1u wp=2u
.ends cbuf_chop

* cbuf_core: chopper clock, input chopper, amplifier, output chopper. It brings out the amplifier
* outputs (oap, oan) and the feedback nodes (fbp, fbn: pair B and CM-sense gates) so that
* bench/cbuf_loop.sp can break the loop between them; cbuf ties fbp to oap and fbn to oan.
.subckt cbuf_core vdd vss inp inn outp outn oap oan fbp fbn vrefn ib p2 p2_b rst
* The chopper swaps at the end of phi2 (p2 falling), where x has settled and the OTA holds: swapped
* at phi2's start, in the bottom plates' charge step, the drawn int1 read a pole error of -1.75e-3
* at ss, 1.08 V, 85 C, where the chopper's logic with its wiring switched 2-4 ns into that step
* (docs/failures.md). cbuf is next used in p1b, about 30 ns later.
xck vdd vss p2_b p2 rst e0 e0_b e1 e1_b cbuf_chop
* --- input chopper: state 0 ga = inp, gb = inn; state 1 crossed. wn = 4u: ~0.5 kohm at 0.30 V
* (NMOS strong), whose 3 nV/rtHz stays below pair A's 6 nV/rtHz; ~20 fF of junctions on each X
xci1 inp ga e0 e0_b vdd vss tg wn=4u
xci2 inn gb e0 e0_b vdd vss tg wn=4u
xci3 inp gb e1 e1_b vdd vss tg wn=4u
xci4 inn ga e1 e1_b vdd vss tg wn=4u
xamp vdd vss ga gb oap oan fbp fbn vrefn ib cbuf_amp
* --- output chopper: state 0 outp from oap, state 1 outp from oan (the loop itself closes at
* oap/oan, ahead of it, so what follows adds no pole to the loop)
xco1 oap op_c e0 e0_b vdd vss tg wn=8u
xco2 oan on_c e0 e0_b vdd vss tg wn=8u
xco3 oan op_c e1 e1_b vdd vss tg wn=8u
xco4 oap on_c e1 e1_b vdd vss tg wn=8u
* --- output resistors, 20 sq rppd (~5.2 kohm): with Cs1 (4 pF) behind the p1b TG they form a
* ~25 ns RC that narrows the band over which Cs1 samples cbuf's white noise (1 sq, ~260 ohm, let
* it sample cbuf's whole ~50-100 MHz: 10.5 uV in band at ff_hot on the drawn int1, 7.3 uV now).
* The copy of X then settles only in part by p1b's end, which costs beta about beta0*rho, within
* the row at every corner (docs/failures.md). 24 sq read 0.2 uV less (schematic, ff_hot) but
* pushed int1's drawing over its area goal. No DC flows through them or the chopper, so g and
* the offset are not touched.
xrip op_c outp vss rppd w=0.5u l=10u
xrin on_c outn vss rppd w=0.5u l=10u
.ends cbuf_core

* cbuf: the core with its feedback nodes on the amplifier's outputs
.subckt cbuf vdd vss inp inn outp outn vrefn ib p2 p2_b rst
xcore vdd vss inp inn outp outn oap oan oap oan vrefn ib p2 p2_b rst cbuf_core
.ends cbuf
