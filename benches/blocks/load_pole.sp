BAGEL IF load: differential pole into the baseband input
* A differential test current into if_p and if_n with vdd at AC ground;
* the pole is where the differential impedance falls 3 dB below its low-frequency value.
.include benches/include/bagel_bench.spice
Xload if_p if_n vdd vss bagel_load
Xbb if_p if_n vss baseband_load
Vdd vdd 0 {vdd}
Vss vss 0 0
Itest if_n if_p dc 0 ac 1
.ac dec 200 10k 1g
.control
set num_threads=1
run
let impedance = mag(v(if_p) - v(if_n))
let low = impedance[0]
let corner = low / sqrt(2)
meas ac if_pole_hz when impedance = corner fall=1
let if_pole_mhz = if_pole_hz / 1e6
let differential_resistance_ohm = low
print if_pole_mhz differential_resistance_ohm
.endc
.end
