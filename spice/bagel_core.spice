* BAGEL drawn core: transconductor, switching pair, loads and trim DAC
.subckt bagel_core rf if_p if_n g_p g_n tail d0 d1 d2 d3 d4 d5 done ibias nbias vdd vss
Xgm   rf tail ibias nbias vdd vss bagel_gm
Xsw   if_p if_n g_p g_n tail vss bagel_switch
Xload if_p if_n vdd vss bagel_load
Xdac  if_p if_n d0 d1 d2 d3 d4 d5 done nbias vdd vss bagel_trimdac
.ends bagel_core
