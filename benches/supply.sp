BAGEL supply current while receiving
.include benches/include/bagel_bench.spice
.include spice/bagel.spice

Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
Xlo lo_p lo_n 0 lo_balun
Rrf rf 0 50
Xbb if_p if_n 0 baseband_load

* trimmed code 100000, comparator clock stopped
Vclk comp_clk 0 0
Vd5 d5 0 {vdd}
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0
Vdone done 0 {vdd}
Xdut rf lo_p lo_n if_p if_n ibias comp_clk cmp d0 d1 d2 d3 d4 d5 done vdd 0 bagel

.control
set num_threads=1
save i(vdd)
tran 10p 300n 0 10p
* 488 whole LO periods after the LO CM network has settled
meas tran idd_average avg i(vdd) from=100n to=300.0000000n
let idd_ma = -idd_average*1000
print idd_ma
.endc
.end
