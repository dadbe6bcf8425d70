BAGEL trim DAC: differential current step at mid-scale
* The IF nodes are held at the IF common mode and nbias comes from a diode of
* the size of the transconductor's nbias reference fed with 20 uA. The step is
* taken across the major carry (011111 to 100000), where DNL is largest.
Xdac if_p if_n d0 d1 d2 d3 d4 d5 done nbias vdd vss bagel_trimdac
Vdd vdd 0 {vdd}
Vss vss 0 0
Vifp if_p 0 {vdd - 0.3}
Vifn if_n 0 {vdd - 0.3}

* nbias reference
Iref vdd nbias 20u
XMREF nbias nbias vss vss sg13_lv_nmos w=20u l=2u ng=20

* code 011111, search running
Vd0 d0 0 {vdd}
Vd1 d1 0 {vdd}
Vd2 d2 0 {vdd}
Vd3 d3 0 {vdd}
Vd4 d4 0 {vdd}
Vd5 d5 0 0
Vdone done 0 0

.control
set num_threads=1
op
let below = i(vifn) - i(vifp)
alter vd0 dc=0
alter vd1 dc=0
alter vd2 dc=0
alter vd3 dc=0
alter vd4 dc=0
alter vd5 dc=$&vdd
op
let above = i(vifn) - i(vifp)
let step_ua = 1e6 * (above - op1.below)
print step_ua
.endc
.end
