* BAGEL offset comparator: input RC, StrongARM latch, NAND SR latch
.subckt bagel_comp in_p in_n clk out vdd vss
* input low-pass
XRFP in_p fp vss rppd w=1u l=27u                                ; 7 kohm, pole near 22 MHz with XCFP
XRFN in_n fn vss rppd w=1u l=27u                                ; equal to XRFP
XCFP fp vss cap_cmim w=26u l=26u                                ; 1 pF, LO ripple 40 dB down, absorbs kickback
XCFN fn vss cap_cmim w=26u l=26u                                ; equal to XCFP
* StrongARM latch, evaluates while clk is high
XMT  tail clk vss vss sg13_lv_nmos w=1u l=1u ng=1               ; tail, limits current so the pair integrates at high gm/Id
XM1  xp fp tail vss sg13_lv_nmos w=48u l=1u ng=8                ; input pair, 48 um2 against the 3.9 mV um Vth mismatch
XM2  xn fn tail vss sg13_lv_nmos w=48u l=1u ng=8                ; equal to XM1
XM3  op on xp vss sg13_lv_nmos w=16u l=1u ng=2                  ; NMOS latch pair, 16 um2 against Vth mismatch
XM4  on op xn vss sg13_lv_nmos w=16u l=1u ng=2                  ; equal to XM3
XM5  op on vdd vdd sg13_lv_pmos w=8u l=1u ng=2                  ; PMOS latch pair, 8 um2
XM6  on op vdd vdd sg13_lv_pmos w=8u l=1u ng=2                  ; equal to XM5
* precharge while clk is low
XMP1 op clk vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1              ; output reset, 0.5 um2 against Vth mismatch
XMP2 on clk vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1              ; equal to XMP1
XMP3 xp clk vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1              ; input pair drain reset, clears memory
XMP4 xn clk vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1              ; equal to XMP3
* output buffers
* The same inverter loads op and on in the same state at every clock edge. Driving the
* NAND gates directly made the load depend on the held decision, which favoured it.
XBP1 sp op vdd vdd sg13_lv_pmos w=0.5u l=0.5u  ng=1             ; weak pull-up, threshold below mid-supply
XBN1 sp op vss vss sg13_lv_nmos w=2u l=0.13u ng=1               ; ignores the common-mode dip of op
XBP2 sb sp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1               ; set, active low
XBN2 sb sp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1             ; set, active low
XBP3 rp on vdd vdd sg13_lv_pmos w=0.5u l=0.5u  ng=1             ; equal to XBP1
XBN3 rp on vss vss sg13_lv_nmos w=2u l=0.13u ng=1               ; equal to XBN1
XBP4 rb rp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1               ; reset, active low
XBN4 rb rp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1             ; reset, active low
* NAND SR latch, holds the decision while clk is low
XSP1 out sb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1              ; set
XSP2 out outb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1            ; feedback
XSN1 out sb sa vss sg13_lv_nmos w=1u l=0.13u ng=1               ; pull-down stack
XSN2 sa outb vss vss sg13_lv_nmos w=1u l=0.13u ng=1             ; pull-down stack
XRP1 outb rb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1             ; reset
XRP2 outb out vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1            ; feedback
XRN1 outb rb ra vss sg13_lv_nmos w=1u l=0.13u ng=1              ; pull-down stack
XRN2 ra out vss vss sg13_lv_nmos w=1u l=0.13u ng=1              ; pull-down stack
.ends bagel_comp
