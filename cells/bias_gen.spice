.subckt bias_gen vdd vss ibias en enb igm iint1 iint2 idac icol vcm vqh vql vcmg
* reference diode
xmref ibias ibias sref vss sg13_lv_nmos w=4u l=2u      ; 10 uA; long for matching and output resistance
xsref sref en vss vss sg13_lv_nmos w=2u l=0.13u         ; series cut-off, about 30 ohm on, minimum length for a real off state
xpnb ibias enb vss vss sg13_lv_nmos w=0.5u l=0.13u      ; holds the mirror gates at ground in power-down, when the bench source is off too

* output sinks, one per block, each a copy of the diode
xmo1 igm ibias s1 vss sg13_lv_nmos w=4u l=2u               ; 10 uA to gm_fc
xso1 s1 en vss vss sg13_lv_nmos w=2u l=0.13u             ; series cut-off, as for the diode
xmo2 iint1 ibias s2 vss sg13_lv_nmos w=4u l=2u             ; 10 uA to int1
xso2 s2 en vss vss sg13_lv_nmos w=2u l=0.13u
xmo3 iint2 ibias s3 vss sg13_lv_nmos w=4u l=2u             ; 10 uA to int2
xso3 s3 en vss vss sg13_lv_nmos w=2u l=0.13u
xmo4 idac ibias s4 vss sg13_lv_nmos w=4u l=2u              ; 10 uA to dac_rz
xso4 s4 en vss vss sg13_lv_nmos w=2u l=0.13u
xmo5 icol ibias s5 vss sg13_lv_nmos w=4u l=2u              ; 10 uA to column_source
xso5 s5 en vss vss sg13_lv_nmos w=2u l=0.13u

* common-mode and threshold divider
xsdt vdd enb dt vdd sg13_lv_pmos w=2u l=0.13u           ; top cut-off, a few ohm against 59 kohm
xrt dt vcmg vss rhigh w=0.5u l=18.04u                   ; 58.75 kohm, so the divider stays 120 kohm
xrg vcmg vqh vss rhigh w=0.5u l=1.059u                  ; 3.75 kohm: vcmg = 0.51 VDD for the summing nodes, 62.5 mV above vcm at 1.2 V
xrh vqh vcm vss rhigh w=0.5u l=0.673u                   ; 2.5 kohm: vqh = vcm + 25 mV at 10 uA
xrl vcm vql vss rhigh w=0.5u l=0.673u                   ; 2.5 kohm: vql = vcm - 25 mV
xrb vql db vss rhigh w=0.5u l=16.1u                     ; 52.5 kohm: vcm = 22/48 of VDD, 0.55 V at 1.2 V
xsdb db en vss vss sg13_lv_nmos w=2u l=0.13u            ; bottom cut-off
xcvcm vcm vss cap_cmim w=30u l=30u                      ; 1.35 pF holds vcm against switched-capacitor kicks
xcvqh vqh vss cap_cmim w=15u l=15u                      ; 0.34 pF against comparator kickback
xcvql vql vss cap_cmim w=15u l=15u                       ; as vqh
xcvcmg vcmg vss cap_cmim w=15u l=15u                    ; 0.34 pF against the DAC's dump and the chopper's edges
.ends bias_gen
