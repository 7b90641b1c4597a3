.subckt int2 vdd vss x1p x1n x2p x2n p1 p1b p2 p2b iint2 vcm rst rstb en enb
* BIAS
* Mirror devices are drawn in 2 um fingers. A single wide finger carries far more current than its
* width ratio in this kit's models, which upsets every ratio against a narrow reference.
xmbd iint2 iint2 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2     ; diode for the 10 uA sunk by bias_gen
xmbp vbn iint2 vdd vdd sg13_lv_pmos w=2u l=0.5u            ; half the diode, 5 uA
xmbq vbs iint2 vdd vdd sg13_lv_pmos w=2u l=0.5u            ; half the diode, 5 uA
xmbn vbn vbn vssq vss sg13_lv_nmos w=8u l=2u ng=4          ; weak inversion, so the tail saturates below 0.1 V
xmbs vbs vbs vssq vss sg13_lv_nmos w=2u l=1u               ; 2.5 uA/um, keeps the output sinks small
xmft vssq en vss vss sg13_lv_nmos w=20u l=0.13u            ; shared footer, 5 mV at 120 uA

* INPUT COMMON MODE
* The op-amp inputs sit at 0.55 vdd instead of vcm. At ss_cold vcm is 0.5 V, which leaves the tail
* source in triode. The summing nodes float in operation, so no other block sees this level.
xmih vtop enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u          ; cuts the divider in power-down
xrit vtop vcmi vss rhigh w=0.5u l=70u                      ; 225 kohm, 2.4 uA through the divider
xrib vcmi vssq vss rhigh w=0.5u l=86u                      ; 275 kohm for 0.55 vdd
xcid vcmi vss cap_cmim w=11.43u l=11.43u                   ; 200 fF, holds vcmi against the switched charge

* INPUT STAGE
xm1 gn sp tail vss sg13_lv_nmos w=24u l=0.5u ng=12         ; weak inversion for gm and a low gate voltage
xm2 gp sn tail vss sg13_lv_nmos w=24u l=0.5u ng=12         ; pairs with xm1
xmt tail vbn vssq vss sg13_lv_nmos w=40u l=2u ng=20        ; 28 uA, long to weaken common-mode feedback through the tail
xm3 gn lcm vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2           ; half of xm5, sets its current
xm4 gp lcm vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2           ; pairs with xm3
xrlp gn lcm vss rhigh w=0.5u l=120u                        ; 400 kohm, first-stage common mode at little cost in gain
xrln gp lcm vss rhigh w=0.5u l=120u                        ; pairs with xrlp

* OUTPUT STAGE
xm5 x2p gp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4           ; twice the load, 28 uA
xm6 x2n gn vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4           ; pairs with xm5
xm7 x2p vbs vssq vss sg13_lv_nmos w=8u l=1u ng=4           ; fixed 20 uA of the sink
xm8 x2n vbs vssq vss sg13_lv_nmos w=8u l=1u ng=4           ; pairs with xm7
xm7c x2p vcmn vssq vss sg13_lv_nmos w=4u l=1u ng=2         ; 10 uA nominal, set by the output common-mode loop
xm8c x2n vcmn vssq vss sg13_lv_nmos w=4u l=1u ng=2         ; pairs with xm7c
xrzp gp zp vss rppd w=0.5u l=8u                            ; 4 kohm puts the Miller zero in the left half plane
xrzn gn zn vss rppd w=0.5u l=8u                            ; pairs with xrzp
xccp zp x2p cap_cmim w=16u l=16u                           ; 0.4 pF for 55 MHz loop bandwidth
xccn zn x2n cap_cmim w=16u l=16u                           ; pairs with xccp

* COMMON-MODE FEEDBACK
xrsp x2p cms vss rhigh w=0.5u l=120u                       ; 400 kohm sense, light load on the output
xrsn x2n cms vss rhigh w=0.5u l=120u                       ; pairs with xrsp
xcsp x2p cms cap_cmim w=6u l=6u                            ; 55 fF lead, large against the sense gates
xcsn x2n cms cap_cmim w=6u l=6u                            ; pairs with xcsp
xmc1 cmp cms ctail vss sg13_lv_nmos w=8u l=0.5u ng=4       ; weak inversion at the 0.5 V of vcm at ss_cold
xmc2 vdd vcm ctail vss sg13_lv_nmos w=8u l=0.5u ng=4       ; pairs with xmc1
xmct ctail vbn vssq vss sg13_lv_nmos w=16u l=2u ng=8       ; 11 uA
xmc3 cmp cmp vdd vdd sg13_lv_pmos w=2u l=0.5u              ; diode for half the error pair
xmc5 vcmn cmp vdd vdd sg13_lv_pmos w=2u l=0.5u             ; 1:1 copy
xmc6 vcmn vcmn vssq vss sg13_lv_nmos w=2u l=1u             ; half of xm7c

* SAMPLING AND TRANSFER
xcsap ap bp cap_cmim w=8.08u l=8.08u                       ; Cs 100 fF
xcsan an bn cap_cmim w=8.08u l=8.08u                       ; Cs 100 fF
xcip sp x2p cap_cmim w=11.43u l=11.43u                     ; Ci 200 fF
xcin sn x2n cap_cmim w=11.43u l=11.43u                     ; Ci 200 fF
xs1p x1p p1 ap vss sg13_lv_nmos w=4u l=0.3u                ; L 0.3u has the lowest threshold, 5 kohm at ss_cold
xs1n x1n p1 an vss sg13_lv_nmos w=4u l=0.3u                ; pairs with xs1p
xs2p bp p1 vcmi vss sg13_lv_nmos w=4u l=0.3u               ; same as xs1p
xs2n bn p1 vcmi vss sg13_lv_nmos w=4u l=0.3u               ; same as xs1p
xs3 ap p2 an vss sg13_lv_nmos w=4u l=0.3u                  ; shorts the left plates, so nothing is drawn from vcm
xs4p bp p2 sp vss sg13_lv_nmos w=4u l=0.3u                 ; in series with Cs only, not in the Ci loop
xs4n bn p2 sn vss sg13_lv_nmos w=4u l=0.3u                 ; pairs with xs4p

* RESET
xr1p sp rst vcmi vss sg13_lv_nmos w=2u l=0.3u              ; reset lasts a period, 10 kohm is plenty
xr1n sn rst vcmi vss sg13_lv_nmos w=2u l=0.3u              ; pairs with xr1p
xr2 x2p rst x2n vss sg13_lv_nmos w=4u l=0.3u               ; clears X2 to well under a millivolt
xr3 gp rst gn vss sg13_lv_nmos w=1u l=0.3u                 ; keeps the op-amp out of open loop

* POWER-DOWN
xpd1 iint2 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u          ; minimum size, carries no current
xpd2 lcm en vdd vdd sg13_lv_pmos w=0.5u l=0.13u            ; gp and gn follow through the load resistors
xpd3 cmp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u            ; minimum size
xpd4 vbn enb vss vss sg13_lv_nmos w=0.5u l=0.13u           ; minimum size
xpd5 vbs enb vss vss sg13_lv_nmos w=0.5u l=0.13u           ; minimum size
xpd6 vcmn enb vss vss sg13_lv_nmos w=0.5u l=0.13u          ; minimum size
.ends int2
