* BAGEL transconductor, its cascode and the bias references
.subckt bagel_gm rf tail ibias nbias vdd vss
* bench current into a long-channel copy pair
XMBL   ibias ibias vss vss sg13_lv_nmos w=4u l=4u ng=1         ; 16 um2, so the copy holds within a few % over the seeds
XMCOPY pfeed ibias vss vss sg13_lv_nmos w=4u l=4u ng=1         ; equal to XMBL, 20 uA into the PMOS mirror
* PMOS mirror, 2.5 uA a 2u/2u finger
XMPD   pfeed pfeed vdd vdd sg13_lv_pmos w=16u l=2u ng=8        ; 8 fingers, 20 uA
XMPS   nbias pfeed vdd vdd sg13_lv_pmos w=16u l=2u ng=8        ; 8 fingers, 20 uA into the nbias reference
XMPB   mref pfeed vdd vdd sg13_lv_pmos w=14u l=2u ng=7         ; 7 fingers, 17.5 uA into M3's reference
XMPV   vcas pfeed vdd vdd sg13_lv_pmos w=4u l=2u ng=2          ; 2 fingers, 5 uA into the cascode bias
* nbias reference for the DAC and the LO CM feed
XMREF  nbias nbias vss vss sg13_lv_nmos w=20u l=2u ng=20       ; 1 uA a 1u/2u finger
* cascode gate bias
* The narrow long diode sets vcas high, so in OFF overlap, where the tail dips to about
* 0.15 V at each crossing, the cascode is a low series resistance rather than a second
* device that M3 has to share its drain voltage with. It saturates once the tail is above
* about 0.55 V, as in the ON reference.
XMV    vcas vcas vss vss sg13_lv_nmos w=0.25u l=4u ng=1        ; vcas near 0.9 V
XCV    vcas vss cap_cmim w=20u l=20u                           ; 0.6 pF, holds vcas against the tail's 2 f_LO ripple through XMC
* M3's reference, cascoded like M3 so both see the same drain voltage
XMBC   mref vcas xb vss sg13_lv_nmos w=1.4u l=0.25u ng=1       ; XMC's density at 17.5 uA
XMB    xb mref vss vss sg13_lv_nmos w=5u l=0.13u ng=1          ; one finger of M3, so M3 runs at 60 x 17.5 uA
XRG    mref gate vss rhigh w=1u l=13.5u                        ; about 20 kohm, far above the 50 ohm source at f_LO
XCC    rf gate cap_cmim w=51u l=51u                            ; about 4 pF, for a small divider loss against M3's gate
* transconductor and cascode
XM3    x gate vss vss sg13_lv_nmos w=300u l=0.13u ng=60        ; gm/Id near 17 at 1 mA for the gain budget
XMC    tail vcas x vss sg13_lv_nmos w=80u l=0.25u ng=16        ; tail near 0.12 pF while saturated, about 0.45 pF at an OFF crossing in triode
.ends bagel_gm
