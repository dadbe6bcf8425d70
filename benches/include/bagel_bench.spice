* BAGEL bench stimuli
* LO: 2.44 GHz, +6 dBm available from 50 ohm, so the EMF is 1.265 V peak.
* The balun is a centre-tapped 1:1 transformer with k = 0.999, large enough
* that its magnetising reactance (3 kohm) and leakage (0.4 nH) stay out of the way.
.subckt lo_balun lo_p lo_n vss
Vlo   emf vss dc 0 sin(0 1.265 2.44g 0 0 0)
Rsrc  emf primary 50
Lpri  primary vss 200n
Lsec1 lo_p centre 50n
Lsec2 centre lo_n 50n
Kps1  Lpri Lsec1 0.999
Kps2  Lpri Lsec2 0.999
Ks12  Lsec1 Lsec2 0.999
Rct   centre vss 1m
.ends lo_balun

* calibration clock: 10 MHz, 0.5 ns edges, 50 ohm source
.subckt calibration_clock clk vss params: high=1.2
Vclk  emf vss pulse(0 {high} 50n 0.5n 0.5n 49.5n 100n)
Rsrc  emf clk 50
.ends calibration_clock

* baseband input: 2 pF on each IF node
.subckt baseband_load if_p if_n vss
Cbb_p if_p vss 2p
Cbb_n if_n vss 2p
.ends baseband_load
