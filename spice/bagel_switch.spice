* BAGEL switching pair
.subckt bagel_switch if_p if_n g_p g_n tail vss
XM1 if_p g_p tail vss sg13_lv_nmos w=20u l=0.13u ng=4           ; 5 um fingers, narrow for a small tail capacitance
XM2 if_n g_n tail vss sg13_lv_nmos w=20u l=0.13u ng=4           ; equal to M1, common-centroid with it
.ends bagel_switch
