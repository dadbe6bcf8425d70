* BAGEL switching pair
.subckt bagel_switch if_p if_n g_p g_n tail vss
XM1 if_p g_p tail vss sg13_lv_nmos w=40u l=0.13u ng=8           ; 5 um fingers, carries 1 mA with 0.2 V drop at the LO peak
XM2 if_n g_n tail vss sg13_lv_nmos w=40u l=0.13u ng=8           ; equal to M1, common-centroid with it
.ends bagel_switch
