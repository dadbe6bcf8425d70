ngspice wrdata and log samples for the measurement tests
* writes the wrdata_*.txt files beside it, and wrdata.log with: ngspice -b wrdata.sp > wrdata.log
Bsignal a 0 v = 0.1 + sin(2*pi*1e6*time) + 0.3*cos(2*pi*3e6*time + 0.5)
Rfilter a b 1k
Cfilter b 0 100p
Vdc c 0 dc 0.5
.meas tran vmax max v(b)
.meas tran vfail find v(b) when v(b)=10
.control
set num_threads=1
tran 20n 2u 0 1n
linearize v(a) v(b) v(c)
wrdata wrdata_pairs.txt v(a) v(b) v(c)
set wr_vecnames
wrdata wrdata_named.txt v(a) v(b) v(c)
set wr_singlescale
wrdata wrdata_single.txt v(a) v(b) v(c)
let gain = 3.5
print gain
echo "cg_db = 12.5"
.endc
.end
