.subckt gm_fc vdd vss inp inn sump sumn igm vcm en enb
* BIAS
xmb igm igm vdd vdd sg13_lv_pmos w=20u l=2u ng=2          ; diode for the 10 uA sunk at igm, 10 um fingers
xmbu igm en vdd vdd sg13_lv_pmos w=0.5u l=0.13u           ; pull-up in power-down
xmpn bn igm vdd vdd sg13_lv_pmos w=10u l=2u               ; 5 uA into the sink diode
xmnd bn bn bnd vss sg13_lv_nmos w=6.67u l=10u             ; one finger of a sink
xmndx bnd en vss vss sg13_lv_nmos w=2u l=0.13u            ; power-down cut
xmndd bn enb vss vss sg13_lv_nmos w=0.5u l=0.13u          ; pull-down in power-down
xmpc bcb igm vdd vdd sg13_lv_pmos w=5u l=2u               ; 2.5 uA into the tail diode
xmcb bcb bcb bcx vss sg13_lv_nmos w=8u l=2u ng=4          ; wide, so the common-mode tail saturates below 0.15 V
xmcx bcx en vss vss sg13_lv_nmos w=2u l=0.13u             ; power-down cut
xmcd bcb enb vss vss sg13_lv_nmos w=0.5u l=0.13u          ; pull-down in power-down
xmpw bcn igm vdd vdd sg13_lv_pmos w=5u l=2u               ; 2.5 uA into the cascode bias
xmwt bcn bcn bwb vss sg13_lv_nmos w=0.5u l=4u             ; weak, puts the fold nodes 60 mV above the sinks' saturation
xmwb bwb bn bwx vss sg13_lv_nmos w=6.67u l=10u            ; twice a sink's width for its current, so in triode
xmwx bwx en vss vss sg13_lv_nmos w=2u l=0.13u             ; power-down cut
xmpk bp bp vdd vdd sg13_lv_pmos w=1u l=6u                 ; about 0.3 V across the loads
xmnk bp bn bpx vss sg13_lv_nmos w=3.33u l=10u             ; 2.5 uA, half a sink finger
xmnkx bpx en vss vss sg13_lv_nmos w=2u l=0.13u            ; power-down cut

* INPUT PAIR
xmt tail igm vdd vdd sg13_lv_pmos w=40u l=2u ng=4         ; 20 uA tail
xmi1 fp inp tail vdd sg13_lv_pmos w=120u l=1u ng=12       ; 120 um2 for offset and flicker noise, gm 0.26 mS at 10 uA; 1 um so dl mismatch stays small
xmi2 fn inn tail vdd sg13_lv_pmos w=120u l=1u ng=12

* FOLDED CASCODE
xmn1 fp bn vss vss sg13_lv_nmos w=20u l=10u ng=3          ; 15 uA sink, 200 um2 at 0.2 V overdrive for offset
xmn2 fn bn vss vss sg13_lv_nmos w=20u l=10u ng=3
xmc1 sump bcn fp vss sg13_lv_nmos w=4u l=2u               ; 5 uA cascode, long for output resistance
xmc2 sumn bcn fn vss sg13_lv_nmos w=4u l=2u
xmq1 sump bp lp vdd sg13_lv_pmos w=4u l=1u                ; p cascode
xmq2 sumn bp ln vdd sg13_lv_pmos w=4u l=1u
xml1 lp cg vdd vdd sg13_lv_pmos w=1.4u l=2.8u             ; 5 uA load; W/L 0.5 for a low gm against offset and flicker, 4 um2 keeps the CMFB pole
xml2 ln cg vdd vdd sg13_lv_pmos w=1.4u l=2.8u

* COMMON-MODE FEEDBACK
xms1 cs sump ct vss sg13_lv_nmos w=10u l=2u               ; weak inversion, leaves room for the tail at 0.5 V
xms2 cs sumn ct vss sg13_lv_nmos w=10u l=2u
xmr1 cg vcm ct vss sg13_lv_nmos w=10u l=2u               ; reference half of the CMFB pair, same size as the sense half
xmr2 cg vcm ct vss sg13_lv_nmos w=10u l=2u
xmd cg cg vdd vdd sg13_lv_pmos w=0.7u l=2.8u              ; half a load
xms cs cs vdd vdd sg13_lv_pmos w=0.7u l=2.8u              ; same drain voltage on the sense side
xmdu cg en vdd vdd sg13_lv_pmos w=0.5u l=0.13u            ; pull-up in power-down
xmt2 ct bcb ctx vss sg13_lv_nmos w=16u l=2u ng=8          ; 5 uA tail
xmtx ctx en vss vss sg13_lv_nmos w=2u l=0.13u             ; power-down cut
.ends gm_fc
