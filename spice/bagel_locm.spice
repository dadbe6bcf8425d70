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
* The replica sets vcm by current density. It equals a switch, so a switch at vcm with the
* tail at ground carries the replica's 5 uA scaled only by its higher drain voltage (about
* 2.5 times at 0.9 V against 0.38 V), about 12 uA or 1.6% of the 0.75 mA M3 current.
* A quarter-size replica read 6.9% at tt and 9.8% at ff_hot, over the 5% limit.
XMR  vcm vcm vss vss sg13_lv_nmos w=40u l=0.13u ng=8             ; equal to a switch
.ends bagel_locm
