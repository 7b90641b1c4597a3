model column: wake-up, a 2 mV and a 0.05 mV cell of one column, whole readout on transistors with the logic co-simulated
* The transistor side of the model's agreement rows. Row 0 holds the column bench's +2 mV cell, row 1 a +0.05 mV
* cell, one tenth of the column bench's 0.5 mV skew, and the run stops when row 2 is selected.
.param t_en=200n chop_mode=1
.param dl0=-0.0636u dl1=-0.001603u
.param dl2=0 dl3=0 dl4=0 dl5=0 dl6=0 dl7=0 dl8=0 dl9=0 dl10=0 dl11=0 dl12=0 dl13=0 dl14=0 dl15=0 dl16=0 dl17=0 dl18=0 dl19=0
.include ../column_rig.spice
vchop chop_src 0 {chop_mode*vdd}
rchop chop_src chop 200
.model ctrl d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/rtl/bridgekey_col.vvp"]

.control
set wr_singlescale
set wr_vecnames
save v(xcol.xro.x1p) v(xcol.xro.x1n) v(xcol.xro.x2p) v(xcol.xro.x2n) v(lclk) v(xcol.rst) v(up) v(dn) v(en_in) v(spl) v(snl) v(xcol.row0) v(xcol.row1) v(xcol.row2) v(key0) v(key1)
stop when v(xcol.row2) > 0.6
tran 1n 9u
let lclk = v(lclk)
let rst = v(xcol.rst)
let up = v(up)
let dn = v(dn)
let en = v(en_in)
let dv = v(spl) - v(snl)
let row0 = v(xcol.row0)
let row1 = v(xcol.row1)
let key0 = v(key0)
let key1 = v(key1)
let x1 = v(xcol.xro.x1p) - v(xcol.xro.x1n)
let x2 = v(xcol.xro.x2p) - v(xcol.xro.x2n)
wrdata column.txt lclk rst up dn en dv row0 row1 key0 key1 x1 x2
.endc
.end
