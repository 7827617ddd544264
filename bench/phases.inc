* phases.inc: int1's and int2's phases from sources, each through a driver of clkgen's size

* The corner's phase edges (p1a_r, p1a_f, ...: each line's rising and falling edge at the pin, from
* clk's vdd/2 crossing) and the drivers' lead (from a source edge's start to the pin's vdd/2
* crossing) come as .param lines from bench/alone.py. Needs .param vdd, tclk and tck0.
.param tck50={tck0+0.5n} tedge=0.2n

* phase driver: clkgen's last two stages (1.5/3 um into 6/12 um), for edges of clkgen's size
* (0.04-0.24 ns at the pins)
.subckt phdrv in out vdd vss
xn1 mid in vss vss sg13_lv_nmos w=1.5u l=0.13u
xp1 mid in vdd vdd sg13_lv_pmos w=3u l=0.13u
xn2 out mid vss vss sg13_lv_nmos w=6u l=0.13u
xp2 out mid vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3
.ends phdrv

* phases high in phi1
Vp1a s_p1a 0 pulse(0 {vdd} {tck50+p1a_r-lead} {tedge} {tedge} {p1a_f-p1a_r-tedge} {tclk})
Vp1b s_p1b 0 pulse(0 {vdd} {tck50+p1b_r-lead} {tedge} {tedge} {p1b_f-p1b_r-tedge} {tclk})
Vp1d s_p1d 0 pulse(0 {vdd} {tck50+p1d_r-lead} {tedge} {tedge} {p1d_f-p1d_r-tedge} {tclk})
Vpc s_pc 0 pulse(0 {vdd} {tck50+pc_r-lead} {tedge} {tedge} {pc_f-pc_r-tedge} {tclk})
Vp2b s_p2_b 0 pulse(0 {vdd} {tck50+p2_b_r-lead} {tedge} {tedge} {p2_b_f-p2_b_r-tedge} {tclk})
Vp2db s_p2d_b 0 pulse(0 {vdd} {tck50+p2d_b_r-lead} {tedge} {tedge} {p2d_b_f-p2d_b_r-tedge} {tclk})

* phases high in phi2 and through power-up
Vp1ab s_p1a_b 0 pulse({vdd} 0 {tck50+p1a_b_f-lead} {tedge} {tedge} {p1a_b_r-p1a_b_f-tedge} {tclk})
Vp1bb s_p1b_b 0 pulse({vdd} 0 {tck50+p1b_b_f-lead} {tedge} {tedge} {p1b_b_r-p1b_b_f-tedge} {tclk})
Vp1db s_p1d_b 0 pulse({vdd} 0 {tck50+p1d_b_f-lead} {tedge} {tedge} {p1d_b_r-p1d_b_f-tedge} {tclk})
Vp2 s_p2 0 pulse({vdd} 0 {tck50+p2_f-lead} {tedge} {tedge} {p2_r-p2_f-tedge} {tclk})
Vp2d s_p2d 0 pulse({vdd} 0 {tck50+p2d_f-lead} {tedge} {tedge} {p2d_r-p2d_f-tedge} {tclk})

* drivers, one a line
xdp1a s_p1a p1a vdd 0 phdrv
xdp1ab s_p1a_b p1a_b vdd 0 phdrv
xdp1b s_p1b p1b vdd 0 phdrv
xdp1bb s_p1b_b p1b_b vdd 0 phdrv
xdp1d s_p1d p1d vdd 0 phdrv
xdp1db s_p1d_b p1d_b vdd 0 phdrv
xdp2 s_p2 p2 vdd 0 phdrv
xdp2b s_p2_b p2_b vdd 0 phdrv
xdp2d s_p2d p2d vdd 0 phdrv
xdp2db s_p2d_b p2d_b vdd 0 phdrv
xdpc s_pc pc vdd 0 phdrv
