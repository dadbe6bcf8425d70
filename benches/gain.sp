BAGEL conversion gain and IF bandwidth
.include benches/include/bagel_bench.spice
.include spice/bagel.spice
.param fl=2.44g
.options method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Idd_bias vdd ibias 20u
Xlo lo_p lo_n 0 lo_balun

* RF: eight -40 dBm tones at f_LO + 1 to 32 MHz from 50 ohm (6.32 mV EMF each), all on
* a 1 MHz grid, so that one 1 us IF period holds a whole number of cycles of each
Brf rfemf 0 v = 6.32m*(sin(2*pi*(2.44e9+1e6)*time) + sin(2*pi*(2.44e9+2e6)*time)
+ + sin(2*pi*(2.44e9+4e6)*time) + sin(2*pi*(2.44e9+8e6)*time)
+ + sin(2*pi*(2.44e9+12e6)*time) + sin(2*pi*(2.44e9+16e6)*time) + sin(2*pi*(2.44e9+24e6)*time)
+ + sin(2*pi*(2.44e9+32e6)*time))
Rrf rfemf rf 50

* idle comparator, code at mid scale
Vclk comp_clk 0 0
Vd5 d5 0 {vdd}
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0
Vdone done 0 {vdd}
Xdut rf lo_p lo_n if_p if_n ibias comp_clk cmp d0 d1 d2 d3 d4 d5 done vdd 0 bagel
Xbb if_p if_n 0 baseband_load

.control
set num_threads=1
save v(rf) v(if_p) v(if_n) i(vdd)
tran 10p 1.1u 0 10p
linearize v(rf) v(if_p) v(if_n)
wrdata gain_wave.txt v(rf) v(if_p) v(if_n)
.endc
.end
