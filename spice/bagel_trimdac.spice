* BAGEL trim DAC: 6-bit binary current steering with search shift
.subckt bagel_trimdac if_p if_n d0 d1 d2 d3 d4 d5 done nbias vdd vss
* A unit sink is two 2.05u/2u devices in series. It keeps the 2 um length of the
* nbias reference, so the ratio tracks over corners, with four times the area of
* a 1u/2u finger against mismatch. Bit k is 2^k fingers of each.
* bit 0
XU0  s0 nbias t0 vss sg13_lv_nmos w=2.05u l=2u ng=1              ; unit, upper half
XL0  t0 nbias vss vss sg13_lv_nmos w=2.05u l=2u ng=1             ; unit, lower half
XP0  if_p d0 s0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1            ; 0.5 um of switch a unit, same drop on every bit
XN0  if_n b0 s0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1            ; equal to XP0
XIP0 b0 d0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1               ; complement for XN0
XIN0 b0 d0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1             ; complement for XN0
* bit 1
XU1  s1 nbias t1 vss sg13_lv_nmos w=4.1u l=2u ng=2              ; 2 units
XL1  t1 nbias vss vss sg13_lv_nmos w=4.1u l=2u ng=2             ; 2 units
XP1  if_p d1 s1 vss sg13_lv_nmos w=1u l=0.13u ng=2              ; 2 switch units
XN1  if_n b1 s1 vss sg13_lv_nmos w=1u l=0.13u ng=2              ; equal to XP1
XIP1 b1 d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1               ; complement for XN1
XIN1 b1 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1             ; complement for XN1
* bit 2
XU2  s2 nbias t2 vss sg13_lv_nmos w=8.2u l=2u ng=4              ; 4 units
XL2  t2 nbias vss vss sg13_lv_nmos w=8.2u l=2u ng=4             ; 4 units
XP2  if_p d2 s2 vss sg13_lv_nmos w=2u l=0.13u ng=4              ; 4 switch units
XN2  if_n b2 s2 vss sg13_lv_nmos w=2u l=0.13u ng=4              ; equal to XP2
XIP2 b2 d2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1               ; complement for XN2
XIN2 b2 d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1             ; complement for XN2
* bit 3
XU3  s3 nbias t3 vss sg13_lv_nmos w=16.4u l=2u ng=8             ; 8 units
XL3  t3 nbias vss vss sg13_lv_nmos w=16.4u l=2u ng=8            ; 8 units
XP3  if_p d3 s3 vss sg13_lv_nmos w=4u l=0.13u ng=8              ; 8 switch units
XN3  if_n b3 s3 vss sg13_lv_nmos w=4u l=0.13u ng=8              ; equal to XP3
XIP3 b3 d3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1               ; complement for XN3
XIN3 b3 d3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1             ; complement for XN3
* bit 4
XU4  s4 nbias t4 vss sg13_lv_nmos w=32.8u l=2u ng=16            ; 16 units
XL4  t4 nbias vss vss sg13_lv_nmos w=32.8u l=2u ng=16           ; 16 units
XP4  if_p d4 s4 vss sg13_lv_nmos w=8u l=0.13u ng=16             ; 16 switch units
XN4  if_n b4 s4 vss sg13_lv_nmos w=8u l=0.13u ng=16             ; equal to XP4
XIP4 b4 d4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1               ; complement, wider for the 8 um gate
XIN4 b4 d4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1               ; complement, wider for the 8 um gate
* bit 5
XU5  s5 nbias t5 vss sg13_lv_nmos w=65.6u l=2u ng=32            ; 32 units
XL5  t5 nbias vss vss sg13_lv_nmos w=65.6u l=2u ng=32           ; 32 units
XP5  if_p d5 s5 vss sg13_lv_nmos w=16u l=0.13u ng=32            ; 32 switch units
XN5  if_n b5 s5 vss sg13_lv_nmos w=16u l=0.13u ng=32            ; equal to XP5
XIP5 b5 d5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1               ; complement, wider for the 16 um gate
XIN5 b5 d5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1               ; complement, wider for the 16 um gate
* search shift
* One unit on if_n moves the differential IF by half an LSB while the search runs.
* At done it goes to vdd rather than off, so its drain never collapses.
XUS  ss nbias ts vss sg13_lv_nmos w=2.05u l=2u ng=1              ; unit, upper half
XLS  ts nbias vss vss sg13_lv_nmos w=2.05u l=2u ng=1             ; unit, lower half
XNS  if_n bs ss vss sg13_lv_nmos w=0.5u l=0.13u ng=1            ; to if_n during the search
XVS  vdd done ss vss sg13_lv_nmos w=0.5u l=0.13u ng=1           ; to vdd once done
XIPS bs done vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1             ; complement for XNS
XINS bs done vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1           ; complement for XNS
.ends bagel_trimdac
