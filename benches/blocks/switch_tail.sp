BAGEL switching pair: tail capacitance at an OFF-mode crossing
* Both gates sit at the LO common mode with the tail at the transconductor's
* floor, where the tail capacitance carries gate noise at 2.44 GHz.
Xsw if_p if_n g_p g_n tail vss bagel_switch
Vss vss 0 0
Vifp if_p 0 {vdd - 0.25}
Vifn if_n 0 {vdd - 0.25}
Vgp g_p 0 0.52
Vgn g_n 0 0.52
Vtail tail 0 dc 0.2 ac 1
.ac lin 1 2.44G 2.44G
.control
set num_threads=1
run
let admittance = -i(vtail)
let capacitance = imag(admittance) / (2 * pi * 2.44e9)
let tail_capacitance_ff = 1e15 * capacitance
print tail_capacitance_ff
.endc
.end
