BAGEL transconductor: rf to tail transconductance at 2.44 GHz
* The tail is held where a conducting switch leaves it, so the figure is the
* current that M3 and its cascode hand to the pair per volt at the rf pin.
Xgm rf tail ibias nbias vdd vss bagel_gm
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 20u
Vsource source 0 dc 0 ac 1
Rsource source rf 50
Vtail tail 0 dc 0.5
.ac lin 1 2.44G 2.44G
.control
set num_threads=1
run
let transconductance_ms = 1e3 * abs(i(vtail)) / abs(v(rf))
print transconductance_ms
.endc
.end
