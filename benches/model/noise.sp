model noise: input-referred noise of the front end with its bridge cell, converting
* The selected cell is fed from its column source and read through the input chopper by the Gm, int1 integrates
* through the output chopper with its reset released, and the DAC idles into its dump node. CLK stands still, so
* the choppers hold one state and their switches add their thermal noise. vin sits in series with the chopper's
* positive input, so the input-referred noise is that of a bridge imbalance and holds the bridge resistors, the
* switches, the Gm and int1.
.include ../../levels/readout.spice
.option rshunt=1e10

* SUPPLIES AND CONTROLS
vss vss 0 0
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 20meg
ven en_in 0 {vdd}
vchop chop 0 {vdd}
vclk clk 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}
vup up 0 0
vdn dn 0 0
vp1 p1 0 0

* BIAS, CLOCK AND COLUMN SOURCE
xbias vdd vss ibias en enb igm iint1 iint2 idac icol vcm vqh vql vcmg bias_gen
xclk vdd vss clk en_in en enb cp1 cp1b cp2 cp2b ck lclk lrstb chop ch1 ch2 clock_gen
xsrc vdd vss top icol en enb column_source

* SELECTED CELL
vrow row_sel 0 {vdd}
xdrow vdd vss row_sel row row_driver
xcell top spl snl row vss bridge_cell
cw_top top vss 60f
cw_spl spl vss 100f
cw_snl snl vss 100f

* FRONT END
vin spl inp dc 0 ac 1
xchi vss inp snl gip gin ch1 ch2 chopper w=4u l=0.13u
xgm vdd vss gip gin gop gon sump sumn igm vcmg en enb gm_fc
xcho vss gop gon sump sumn ch1 ch2 chopper w=2u l=0.3u
xint1 vdd vss sump sumn x1p x1n iint1 vcm rst rstb en enb int1
xdac vdd vss sump sumn up dn p1 idac vcmg en enb dac_rz
cw_x1p x1p vss 150f
cw_x1n x1n vss 150f
* The integrator has no DC path of its own, so 1 Gohm across each C1 sets the operating point. Its corner
* lies near 300 Hz, and its own noise is 16 pV/rtHz at the input.
rdc1 x1p sump 1g
rdc2 x1n sumn 1g

.control
op
let bridge_v = v(top) - v(xcell.foot)
echo "bridge_v = $&bridge_v"
noise v(x1p, x1n) vin dec 2 1 100meg 1
setplot noise1
set filetype=ascii
write noise.raw
.endc
.end
