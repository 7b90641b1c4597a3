.subckt logic_switch vdd vss en enb vddl kv k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15 k16 k17 k18 k19
* SUPPLY HEADER
xphead header_mid enb vdd vdd sg13_lv_pmos w=200u l=0.13u ng=40     ; pair in series, 28 mV drop at 1 mA at ss_cold
xphead2 vddl enb header_mid vdd sg13_lv_pmos w=200u l=0.13u ng=40   ; stacked, 180 nA off leakage at ff_hot
xndis vddl enb vss vss sg13_lv_nmos w=1u l=0.13u                     ; grounds the collapsed supply so no logic output floats mid-rail

* OUTPUT CLAMPS
* The header and clamps act on enb alone, so en is left unconnected.
xnkv kv enb vss vss sg13_lv_nmos w=0.5u l=0.13u                      ; holds a gate input, sinks no current
xnk0 k0 enb vss vss sg13_lv_nmos w=0.5u l=0.13u                      ; as for kv
xnk1 k1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u                      ; as for kv
xnk2 k2 enb vss vss sg13_lv_nmos w=0.5u l=0.13u                      ; as for kv
xnk3 k3 enb vss vss sg13_lv_nmos w=0.5u l=0.13u                      ; as for kv
xnk4 k4 enb vss vss sg13_lv_nmos w=0.5u l=0.13u                      ; as for kv
xnk5 k5 enb vss vss sg13_lv_nmos w=0.5u l=0.13u                      ; as for kv
xnk6 k6 enb vss vss sg13_lv_nmos w=0.5u l=0.13u                      ; as for kv
xnk7 k7 enb vss vss sg13_lv_nmos w=0.5u l=0.13u                      ; as for kv
xnk8 k8 enb vss vss sg13_lv_nmos w=0.5u l=0.13u                      ; as for kv
xnk9 k9 enb vss vss sg13_lv_nmos w=0.5u l=0.13u                      ; as for kv
xnk10 k10 enb vss vss sg13_lv_nmos w=0.5u l=0.13u                     ; as for kv
xnk11 k11 enb vss vss sg13_lv_nmos w=0.5u l=0.13u                     ; as for kv
xnk12 k12 enb vss vss sg13_lv_nmos w=0.5u l=0.13u                     ; as for kv
xnk13 k13 enb vss vss sg13_lv_nmos w=0.5u l=0.13u                     ; as for kv
xnk14 k14 enb vss vss sg13_lv_nmos w=0.5u l=0.13u                     ; as for kv
xnk15 k15 enb vss vss sg13_lv_nmos w=0.5u l=0.13u                     ; as for kv
xnk16 k16 enb vss vss sg13_lv_nmos w=0.5u l=0.13u                     ; as for kv
xnk17 k17 enb vss vss sg13_lv_nmos w=0.5u l=0.13u                     ; as for kv
xnk18 k18 enb vss vss sg13_lv_nmos w=0.5u l=0.13u                     ; as for kv
xnk19 k19 enb vss vss sg13_lv_nmos w=0.5u l=0.13u                     ; as for kv
.ends logic_switch
