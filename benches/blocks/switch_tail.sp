BAGEL switching pair: tail capacitance at an OFF-mode crossing
* Both gates sit at this corner's LO common mode with the tail at the transconductor's
* floor, where the tail capacitance carries gate noise at 2.44 GHz.
.include spice/bagel_gm.spice
.include spice/bagel_locm.spice
Xsw if_p if_n g_p g_n tail vss bagel_switch
Vss vss 0 0
Vdd vdd 0 {vdd}
Vifp if_p 0 {vdd - 0.25}
Vifn if_n 0 {vdd - 0.25}
Vgp g_p 0 0.5
Vgn g_n 0 0.5
Vtail tail 0 dc 0.2 ac 1

* OFF-mode vcm from the replica, fed as in the mixer
Ibias vdd ibias 20u
Xgm rf gm_tail ibias nbias vdd vss bagel_gm
Vgm_tail gm_tail 0 0.6
Rrf rf 0 50
Xlocm lo_p lo_n lo_gate_p lo_gate_n vcm nbias vdd vss bagel_locm
Rlo_p lo_p 0 50
Rlo_n lo_n 0 50

.control
set num_threads=1
op
let common_mode = v(vcm)
echo vcm_v = $&common_mode
alter vgp dc = common_mode
alter vgn dc = common_mode
ac lin 1 2.44G 2.44G
let admittance = -i(vtail)
let capacitance = imag(admittance) / (2 * pi * 2.44e9)
let tail_capacitance_ff = 1e15 * capacitance
print tail_capacitance_ff
.endc
.end
