tgtest: on-resistance of int1's input switch (spice/tg.spice, wn = 40u) across the input range
.include ../spice/tg.spice
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Va a 0 0.55
* 10 uA forced through the closed gate
Ib 0 b 10u
xs a b en enb vdd 0 tg wn=40u
* --- Measure: the resistance at each input level
.control
foreach va 0.30 0.45 0.55 0.65 0.80
alter va dc=$va
op
let r = (v(b)-v(a))/10u
print r
end
.endc
.end
