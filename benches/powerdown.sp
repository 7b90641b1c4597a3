powerdown: supply current of one readout and its column with EN low

* SUPPLIES, ONE PER BLOCK
vss vss 0 0
vbias vdd_bias 0 {vdd}
vclk vdd_clk 0 {vdd}
vsrc vdd_src 0 {vdd}
vgm vdd_gm 0 {vdd}
vint1 vdd_int1 0 {vdd}
vint2 vdd_int2 0 {vdd}
vcmp vdd_cmp 0 {vdd}
vdac vdd_dac 0 {vdd}
vrst vdd_rst 0 {vdd}
vrow vdd_row 0 {vdd}
vls vdd_ls 0 {vdd}

* STIMULUS
* EN held low behind its driver's resistance; the clock keeps running, as the system's clock may.
ven en_src 0 0
ren en_src en_in 200
vchop chop_src 0 {vdd}
rchop chop_src chop 200
vclock clk_src 0 pulse(0 {vdd} 5n 200p 200p 24.8n 50n)
rclock clk_src clk 100
* The logic is behind its header, so its outputs to the row and reset drivers sit low.
vsel sel_off 0 0

* READOUT, BLOCK BY BLOCK
xbias vdd_bias vss ibias en enb igm iint1 iint2 idac icol vcm vqh vql vcmg bias_gen
xclk vdd_clk vss clk en_in en enb p1 p1b p2 p2b ck lclk lrstb chop ch1 ch2 clock_gen
xsrc vdd_src vss top icol en enb column_source
xchi vss spl snl gip gin ch1 ch2 chopper w=4u l=0.13u
xgm vdd_gm vss gip gin gop gon sump sumn igm vcmg en enb gm_fc
xcho vss gop gon sump sumn ch1 ch2 chopper w=2u l=0.3u
xint1 vdd_int1 vss sump sumn x1p x1n iint1 vcm rst rstb en enb int1
xint2 vdd_int2 vss x1p x1n x2p x2n p1 p1b p2 p2b iint2 vcm rst rstb en enb int2
xcmpu vdd_cmp vss ck x2p x2n x1p x1n vqh vql up upb en strongarm
xcmpd vdd_cmp vss ck x2n x2p x1n x1p vqh vql dn dnb en strongarm
xdac vdd_dac vss sump sumn up dn p1 idac vcmg en enb dac_rz
xdrst vdd_rst vss sel_off rst row_driver
xdrstb vdd_rst vss sel_off rstb row_driver

* COLUMN
xcell0 top spl snl row0 vss bridge_cell
xdrow0 vdd_row vss sel_off row0 row_driver
cw_row0 row0 vss 735f
xcell1 top spl snl row1 vss bridge_cell
xdrow1 vdd_row vss sel_off row1 row_driver
cw_row1 row1 vss 735f
xcell2 top spl snl row2 vss bridge_cell
xdrow2 vdd_row vss sel_off row2 row_driver
cw_row2 row2 vss 735f
xcell3 top spl snl row3 vss bridge_cell
xdrow3 vdd_row vss sel_off row3 row_driver
cw_row3 row3 vss 735f
xcell4 top spl snl row4 vss bridge_cell
xdrow4 vdd_row vss sel_off row4 row_driver
cw_row4 row4 vss 735f
xcell5 top spl snl row5 vss bridge_cell
xdrow5 vdd_row vss sel_off row5 row_driver
cw_row5 row5 vss 735f
xcell6 top spl snl row6 vss bridge_cell
xdrow6 vdd_row vss sel_off row6 row_driver
cw_row6 row6 vss 735f
xcell7 top spl snl row7 vss bridge_cell
xdrow7 vdd_row vss sel_off row7 row_driver
cw_row7 row7 vss 735f
xcell8 top spl snl row8 vss bridge_cell
xdrow8 vdd_row vss sel_off row8 row_driver
cw_row8 row8 vss 735f
xcell9 top spl snl row9 vss bridge_cell
xdrow9 vdd_row vss sel_off row9 row_driver
cw_row9 row9 vss 735f
xcell10 top spl snl row10 vss bridge_cell
xdrow10 vdd_row vss sel_off row10 row_driver
cw_row10 row10 vss 735f
xcell11 top spl snl row11 vss bridge_cell
xdrow11 vdd_row vss sel_off row11 row_driver
cw_row11 row11 vss 735f
xcell12 top spl snl row12 vss bridge_cell
xdrow12 vdd_row vss sel_off row12 row_driver
cw_row12 row12 vss 735f
xcell13 top spl snl row13 vss bridge_cell
xdrow13 vdd_row vss sel_off row13 row_driver
cw_row13 row13 vss 735f
xcell14 top spl snl row14 vss bridge_cell
xdrow14 vdd_row vss sel_off row14 row_driver
cw_row14 row14 vss 735f
xcell15 top spl snl row15 vss bridge_cell
xdrow15 vdd_row vss sel_off row15 row_driver
cw_row15 row15 vss 735f
xcell16 top spl snl row16 vss bridge_cell
xdrow16 vdd_row vss sel_off row16 row_driver
cw_row16 row16 vss 735f
xcell17 top spl snl row17 vss bridge_cell
xdrow17 vdd_row vss sel_off row17 row_driver
cw_row17 row17 vss 735f
xcell18 top spl snl row18 vss bridge_cell
xdrow18 vdd_row vss sel_off row18 row_driver
cw_row18 row18 vss 735f
xcell19 top spl snl row19 vss bridge_cell
xdrow19 vdd_row vss sel_off row19 row_driver
cw_row19 row19 vss 735f
cw_spl spl vss 45f
cw_snl snl vss 45f
cw_top top vss 60f

* LOGIC HEADER AND CLAMPS
* 50 kohm stands for the logic's leakage path below its header; the header's off current is what flows.
xls vdd_ls vss en enb vddl kv k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15 k16 k17 k18 k19 logic_switch
rlogic vddl vss 50k
clogic vddl vss 2p
ckv kv vss 20f
ck0 k0 vss 20f
ck1 k1 vss 20f
ck2 k2 vss 20f
ck3 k3 vss 20f
ck4 k4 vss 20f
ck5 k5 vss 20f
ck6 k6 vss 20f
ck7 k7 vss 20f
ck8 k8 vss 20f
ck9 k9 vss 20f
ck10 k10 vss 20f
ck11 k11 vss 20f
ck12 k12 vss 20f
ck13 k13 vss 20f
ck14 k14 vss 20f
ck15 k15 vss 20f
ck16 k16 vss 20f
ck17 k17 vss 20f
ck18 k18 vss 20f
ck19 k19 vss 20f

.control
tran 0.2n 3u
meas tran i_bias avg i(vbias) from=2u to=3u
meas tran i_clock avg i(vclk) from=2u to=3u
meas tran i_source avg i(vsrc) from=2u to=3u
meas tran i_gm avg i(vgm) from=2u to=3u
meas tran i_int1 avg i(vint1) from=2u to=3u
meas tran i_int2 avg i(vint2) from=2u to=3u
meas tran i_strongarm avg i(vcmp) from=2u to=3u
meas tran i_dac avg i(vdac) from=2u to=3u
meas tran i_reset_drivers avg i(vrst) from=2u to=3u
meas tran i_row_drivers avg i(vrow) from=2u to=3u
meas tran i_logic_switch avg i(vls) from=2u to=3u
let bias_gen_na = -1e9*i_bias
let clock_gen_na = -1e9*i_clock
let column_source_na = -1e9*i_source
let gm_fc_na = -1e9*i_gm
let int1_na = -1e9*i_int1
let int2_na = -1e9*i_int2
let strongarm_na = -1e9*i_strongarm
let dac_rz_na = -1e9*i_dac
let reset_drivers_na = -1e9*i_reset_drivers
let row_driver_share_na = -1e9*i_row_drivers/16
let logic_switch_share_na = -1e9*i_logic_switch/16
let idd_ua = (bias_gen_na + clock_gen_na + column_source_na + gm_fc_na + int1_na + int2_na + strongarm_na + dac_rz_na + reset_drivers_na + row_driver_share_na + logic_switch_share_na)/1000
print bias_gen_na clock_gen_na column_source_na gm_fc_na int1_na int2_na strongarm_na dac_rz_na reset_drivers_na row_driver_share_na logic_switch_share_na
print idd_ua

* OUTPUT LATCHES
* The comparators' output latches must sit at UP and DN low. A latch left balanced between its states conducts
* through both of its gates and the DAC's steering gates.
meas tran up_v max v(up) from=2u to=3u
meas tran dn_v max v(dn) from=2u to=3u
let outputs_low = (up_v lt 0.1)*(dn_v lt 0.1)
print outputs_low
.endc
.end
