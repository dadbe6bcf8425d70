* BAGEL LO coupling and OFF overlap bias
.subckt bagel_locm lo_p lo_n g_p g_n vcm nbias vdd vss
* LO coupling
XCP  lo_p g_p cap_cmim w=26u l=26u                               ; about 1 pF, 20 times the switch gate
XCN  lo_n g_n cap_cmim w=26u l=26u                               ; equal to XCP
XRP  vcm g_p vss rhigh w=1u l=2u                                 ; about 3 kohm, corner near 50 MHz with XCP
XRN  vcm g_n vss rhigh w=1u l=2u                                 ; equal to XRP
* replica feed
XMF  feed nbias vss vss sg13_lv_nmos w=5u l=2u ng=5              ; a quarter of the 20 uA reference
XMPD feed feed vdd vdd sg13_lv_pmos w=4u l=1u ng=1               ; diode of the feed mirror
XMPS vcm feed vdd vdd sg13_lv_pmos w=4u l=1u ng=1                ; 5 uA into the replica
* replica
XMR  vcm vcm floor vss sg13_lv_nmos w=8u l=0.13u ng=1            ; 2.5 times narrower than a switch, 1.2% of M3 at equal Vgs
XRF  floor vss vss rhigh w=1u l=22u                              ; about 33 kohm, the tail level at a crossing
.ends bagel_locm
