* BAGEL IF load and low-pass
.subckt bagel_load if_p if_n vdd vss
XRP vdd if_p vss rppd w=8u l=23u                                 ; about 750 ohm, large area against body 1/f
XRN vdd if_n vss rppd w=8u l=23u                                 ; equal to XRP
XCD1 if_p if_n cap_cmim w=56u l=56u                              ; two halves of about 9.5 pF across the IF,
XCD2 if_n if_p cap_cmim w=56u l=56u                              ; swapped plates so each side sees the same bottom plate
.ends bagel_load
