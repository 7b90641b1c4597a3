.subckt int1 vdd vss sump sumn x1p x1n iint1 vcm rst rstb en enb
* BIAS
xmb iint1 iint1 vdd vdd sg13_lv_pmos w=10u l=1u           ; diode for the 10 uA sunk at iint1
xmbu iint1 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u         ; pull-up in power-down
xmpn bn iint1 vdd vdd sg13_lv_pmos w=5u l=1u              ; 5 uA into the n diode
xmnd bn bn bnx vss sg13_lv_nmos w=2u l=0.5u               ; low saturation voltage for the tails at 0.5 V common mode
xmndx bnx en vss vss sg13_lv_nmos w=2u l=0.13u            ; power-down cut
xmndd bn enb vss vss sg13_lv_nmos w=0.5u l=0.13u          ; pull-down in power-down

* FIRST STAGE
xmt tail bn tx vss sg13_lv_nmos w=10u l=0.5u ng=5         ; 25 uA, fingers as wide as the diode
xmtx tx en vss vss sg13_lv_nmos w=10u l=0.13u             ; power-down cut, same drop as the diode's
xmi1 o1n sump tail vss sg13_lv_nmos w=20u l=1u ng=2       ; long enough for a low threshold, short enough for 90 fF of gate
xmi2 o1p sumn tail vss sg13_lv_nmos w=20u l=1u ng=2
xml1 o1p cm vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4         ; 10 uA of the 12.5 uA load, from the sense diode
xml2 o1n cm vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xmf1 o1p cr vdd vdd sg13_lv_pmos w=2u l=0.5u              ; 2.5 uA from the reference diode, lowers the loop gain
xmf2 o1n cr vdd vdd sg13_lv_pmos w=2u l=0.5u
xmu1 o1p en vdd vdd sg13_lv_pmos w=0.5u l=0.13u           ; turns the output stage off in power-down
xmu2 o1n en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* OUTPUT STAGE
xmo1 x1p o1p vdd vdd sg13_lv_pmos w=24u l=0.3u ng=3       ; 70 uA, gm near 0.9 mS for the second pole
xmo2 x1n o1n vdd vdd sg13_lv_pmos w=24u l=0.3u ng=3
xms1 x1p bn vss vss sg13_lv_nmos w=28u l=0.5u ng=14       ; 70 uA, fingers as wide as the diode
xms2 x1n bn vss vss sg13_lv_nmos w=28u l=0.5u ng=14
xcc1 o1p zp cap_cmim w=14.1u l=14.1u                      ; 0.3 pF, loop unity gain near 85 MHz
xcc2 o1n zn cap_cmim w=14.1u l=14.1u
xrz1 zp x1p vss rppd w=0.5u l=5u                          ; 2.6 kohm, left-half-plane zero on the second pole
xrz2 zn x1n vss rppd w=0.5u l=5u

* INTEGRATING CAPACITORS
xc1p x1p sump cap_cmim w=18.2u l=18.2u                    ; 0.5 pF, b1 = 0.1 V per DAC pulse
xc1n x1n sumn cap_cmim w=18.2u l=18.2u

* COMMON-MODE FEEDBACK
xmc1 cm x1p ct vss sg13_lv_nmos w=12u l=1u ng=3           ; weak inversion, so ct leaves the tail 60 mV at 0 C and 1.08 V
xmc2 cm x1n ct vss sg13_lv_nmos w=12u l=1u ng=3
xmc3 cr vcm ct vss sg13_lv_nmos w=12u l=1u ng=3
xmc4 cr vcm ct vss sg13_lv_nmos w=12u l=1u ng=3
xmcd cm cm vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2          ; sense diode, 5 uA
xmcr cr cr vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2          ; reference diode, 5 uA
xmcu cm en vdd vdd sg13_lv_pmos w=0.5u l=0.13u            ; pull-ups in power-down
xmcv cr en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmct ct bn cx vss sg13_lv_nmos w=4u l=0.5u ng=2           ; 10 uA, two fifths of the main tail
xmcx cx en vss vss sg13_lv_nmos w=4u l=0.13u              ; power-down cut

* RESET
xmr1 sump rst sumn vss sg13_lv_nmos w=2u l=0.3u           ; 0.3 um for a 0.46 V threshold at 0.5 V in ss
xmr2 sump rstb sumn vdd sg13_lv_pmos w=2u l=0.13u         ; carries the reset where the n side is weak
xmr3 x1p rst x1n vss sg13_lv_nmos w=2u l=0.3u
xmr4 x1p rstb x1n vdd sg13_lv_pmos w=2u l=0.13u
xmr5 o1p rst o1n vss sg13_lv_nmos w=2u l=0.3u
xmr6 o1p rstb o1n vdd sg13_lv_pmos w=2u l=0.13u
.ends int1
