* BAGEL LO coupling and OFF overlap bias
.subckt bagel_locm lo_p lo_n g_p g_n vcm nbias vdd vss
* LO coupling
XCP lo_p g_p cap_cmim w=26u l=26u                                ; about 1 pF, 20 times the switch gate
XCN lo_n g_n cap_cmim w=26u l=26u                                ; equal to XCP
XRP vcm g_p vss rhigh w=1u l=13.5u                               ; about 20 kohm, corner 8 MHz with XCP
XRN vcm g_n vss rhigh w=1u l=13.5u                               ; equal to XRP
* replica feed
XMF  feed nbias vss vss sg13_lv_nmos w=5u l=2u ng=5              ; a quarter of the 20 uA reference
XMPD feed feed vdd vdd sg13_lv_pmos w=4u l=1u ng=1               ; diode of the feed mirror
XMPS vcm feed vdd vdd sg13_lv_pmos w=4u l=1u ng=1                ; 5 uA into the replica
* The replica sets vcm by current density. A switch at vcm with the tail at ground carries
* (40/10) x 5 uA = 20 uA, 2% of the M3 current, so both switches are off at each crossing.
XMR  vcm vcm vss vss sg13_lv_nmos w=10u l=0.13u ng=2             ; a quarter of a switch
.ends bagel_locm
