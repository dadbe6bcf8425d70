* BAGEL IF load and low-pass
.subckt bagel_load if_p if_n vdd vss
XRP vdd if_p vss rppd w=8u l=17.3u                               ; about 570 ohm, IF above 0.70 V at ss_cold with the DAC at an end code
XRN vdd if_n vss rppd w=8u l=17.3u                               ; equal to XRP
XCD1 if_p if_n cap_cmim w=66u l=66u                              ; two halves of about 6.5 pF across the IF for a 10 MHz pole,
XCD2 if_n if_p cap_cmim w=66u l=66u                              ; swapped plates so each side sees the same bottom plate
.ends bagel_load
