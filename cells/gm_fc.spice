.subckt gm_fc vdd vss inp inn outp outn sump sumn igm vcm en enb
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
xmwt bcn bcn bwb vss sg13_lv_nmos w=0.5u l=2.7u           ; weak, puts the fold nodes 65 to 80 mV above the sinks' saturation
xmwb bwb bn bwx vss sg13_lv_nmos w=6.67u l=10u            ; twice a sink's width for its current, so in triode
xmwx bwx en vss vss sg13_lv_nmos w=2u l=0.13u             ; power-down cut
xmpk bp bp vdd vdd sg13_lv_pmos w=1u l=2.5u               ; weak diode, shares the PMOS stack between the loads and the p-cascodes
xmnk bp bcb bpx vss sg13_lv_nmos w=8u l=2u ng=4           ; 2.5 uA, a copy of the tail diode, whose saturation voltage is lower than a sink's
xmnkx bpx en vss vss sg13_lv_nmos w=2u l=0.13u            ; power-down cut

* INPUT PAIR
xmt tail igm vdd vdd sg13_lv_pmos w=40u l=2u ng=4         ; 20 uA tail
xmi1 fp inp tail vdd sg13_lv_pmos w=80u l=1u ng=8         ; 80 um2 in weak inversion, gm 0.22 mS at 10 uA; chopped, so a third less gate for the input chopper to swap
xmi2 fn inn tail vdd sg13_lv_pmos w=80u l=1u ng=8

* FOLDED CASCODE
xmn1 fp bn vss vss sg13_lv_nmos w=20u l=10u ng=3          ; 15 uA sink, 200 um2 at 0.2 V overdrive
xmn2 fn bn vss vss sg13_lv_nmos w=20u l=10u ng=3
xmc1 outp bcn fp vss sg13_lv_nmos w=8u l=1u ng=2          ; 5 uA cascode at a low overdrive, so it saturates under the summing nodes' level
xmc2 outn bcn fn vss sg13_lv_nmos w=8u l=1u ng=2
xmq1 outp bp lp vdd sg13_lv_pmos w=8u l=0.5u ng=2         ; p cascode at a low overdrive
xmq2 outn bp ln vdd sg13_lv_pmos w=8u l=0.5u ng=2
xml1 lp cg vdd vdd sg13_lv_pmos w=4u l=1u                 ; 5 uA load; W/L 4 keeps its saturation voltage near 0.2 V at 1.08 V and 85 C
xml2 ln cg vdd vdd sg13_lv_pmos w=4u l=1u

* COMMON-MODE FEEDBACK
* The sense pair reads the summing nodes behind the output chopper, which do not toggle, so that its gates do not
* load the Gm's chopped outputs.
xms1 cs sump ct vss sg13_lv_nmos w=10u l=2u               ; weak inversion, leaves room for the tail
xms2 cs sumn ct vss sg13_lv_nmos w=10u l=2u
xmr1 cg vcm ct vss sg13_lv_nmos w=10u l=2u               ; reference half of the CMFB pair, same size as the sense half
xmr2 cg vcm ct vss sg13_lv_nmos w=10u l=2u
xmd cg cg vdd vdd sg13_lv_pmos w=2u l=1u                  ; half a load
xms cs cs vdd vdd sg13_lv_pmos w=2u l=1u                  ; same drain voltage on the sense side
xmdu cg en vdd vdd sg13_lv_pmos w=0.5u l=0.13u            ; pull-up in power-down
xmt2 ct bcb ctx vss sg13_lv_nmos w=16u l=2u ng=8          ; 5 uA tail
xmtx ctx en vss vss sg13_lv_nmos w=2u l=0.13u             ; power-down cut
.ends gm_fc
