* BAGEL mixer with LO bias and offset comparator
.subckt bagel rf lo_p lo_n if_p if_n ibias comp_clk cmp d0 d1 d2 d3 d4 d5 done vdd vss
Xcore rf if_p if_n g_p g_n tail d0 d1 d2 d3 d4 d5 done ibias nbias vdd vss bagel_core
Xlocm lo_p lo_n g_p g_n vcm nbias vdd vss bagel_locm
Xcomp if_p if_n comp_clk cmp vdd vss bagel_comp
* estimated wire loads on the LO gate nets
Cwire_g_p g_p vss 20f
Cwire_g_n g_n vss 20f
.ends bagel
