.subckt readout vdd vss ibias clk en_in chop spl snl top rst rstb up dn lclk lrstb en enb
xbias vdd vss ibias en enb igm iint1 iint2 idac icol vcm vqh vql vcmg bias_gen
xclk vdd vss clk en_in en enb p1 p1b p2 p2b ck lclk lrstb chop ch1 ch2 clock_gen
xsrc vdd vss top icol en enb column_source
xchi vss spl snl gip gin ch1 ch2 chopper w=4u l=0.13u   ; 340 ohm at ss_cold and 0.19 V, a tenth of the input's noise resistance
xgm vdd vss gip gin gop gon sump sumn igm vcmg en enb gm_fc
xcho vss gop gon sump sumn ch1 ch2 chopper w=2u l=0.3u   ; 0.3 um for its threshold at 0.55 V, 8 kohm at ss_cold settles 50 fF in 0.4 ns
xint1 vdd vss sump sumn x1p x1n iint1 vcm rst rstb en enb int1
xint2 vdd vss x1p x1n x2p x2n p1 p1b p2 p2b iint2 vcm rst rstb en enb int2
xcmpu vdd vss ck x2p x2n x1p x1n vqh vql up upb en strongarm
xcmpd vdd vss ck x2n x2p x1n x1p vqh vql dn dnb en strongarm
xdac vdd vss sump sumn up dn p1 idac vcmg en enb dac_rz

* ESTIMATED WIRE LOADS
* Metal2/3 at about 0.2 fF/um over the readout's 150 um height, plus vias. The drawn gm_fc and int1 carry their
* own extracted wiring (16 to 22 fF on SUMP, SUMN, X1P and X1N), so only the branches to dac_rz, int2 and the
* comparators are estimated here.
cw_sump sump vss 5f
cw_sumn sumn vss 5f
cw_gip gip vss 5f
cw_gin gin vss 5f
cw_gop gop vss 5f
cw_gon gon vss 5f
cw_ch1 ch1 vss 40f
cw_ch2 ch2 vss 40f
cw_x1p x1p vss 10f
cw_x1n x1n vss 10f
cw_x2p x2p vss 20f
cw_x2n x2n vss 20f
cw_vcm vcm vss 40f
cw_vcmg vcmg vss 30f
cw_p1 p1 vss 40f
cw_p1b p1b vss 40f
cw_p2 p2 vss 40f
cw_p2b p2b vss 40f
cw_ck ck vss 30f
cw_up up vss 20f
cw_dn dn vss 20f
cw_rst rst vss 40f
cw_rstb rstb vss 40f
cw_lclk lclk vss 30f
* Bias lines from bias_gen to each block.
cw_igm igm vss 15f
cw_iint1 iint1 vss 15f
cw_iint2 iint2 vss 20f
cw_idac idac vss 15f
cw_icol icol vss 25f
cw_vqh vqh vss 20f
cw_vql vql vss 20f
.ends readout
