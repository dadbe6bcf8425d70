* BAGEL mixer with LO bias and offset comparator
.subckt bagel rf lo_p lo_n if_p if_n ibias comp_clk cmp d0 d1 d2 d3 d4 d5 done vdd vss
Xcore rf if_p if_n g_p g_n tail d0 d1 d2 d3 d4 d5 done ibias nbias vdd vss bagel_core
Xlocm lo_p lo_n g_p g_n vcm nbias vdd vss bagel_locm
Xcomp if_p if_n comp_clk cmp vdd vss bagel_comp
* estimated wire loads on the nets between the drawn core and the undrawn blocks:
* LO gates from the CM network, IF to the comparator, nbias to the CM network's feed
Cwire_g_p g_p vss 20f
Cwire_g_n g_n vss 20f
Cwire_if_p if_p vss 20f
Cwire_if_n if_n vss 20f
Cwire_nbias nbias vss 20f
.ends bagel
