* BAGEL transconductor and bias reference
.subckt bagel_gm rf tail ibias nbias vdd vss
* M3 bias straight from the bench current
XMB    ibias ibias vss vss sg13_lv_nmos w=6u l=0.13u ng=1      ; one 6 um finger of M3, so M3 runs at 50 x 20 uA
XRG    ibias gate vss rhigh w=1u l=13.5u                       ; about 20 kohm, far above the 50 ohm source at f_LO
XCC    rf gate cap_cmim w=36u l=36u                            ; about 2 pF, 33 ohm at 2.44 GHz
XM3    tail gate vss vss sg13_lv_nmos w=300u l=0.13u ng=50     ; gm/Id near 18 at 1 mA for the gain budget
* copy turned round into the long-channel reference
XMCOPY pfeed ibias vss vss sg13_lv_nmos w=6u l=0.13u ng=1      ; equal to XMB, 20 uA
XMPD   pfeed pfeed vdd vdd sg13_lv_pmos w=10u l=1u ng=2        ; long so the mirror tracks over supply
XMPS   nbias pfeed vdd vdd sg13_lv_pmos w=10u l=1u ng=2        ; 20 uA into the reference
XMREF  nbias nbias vss vss sg13_lv_nmos w=20u l=2u ng=20       ; 1 uA a 1 um finger for the DAC and LO CM feed
.ends bagel_gm
