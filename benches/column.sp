column: wake-up and three test cells of one column, whole readout on transistors with the logic co-simulated
* Row 0 holds a +2 mV cell, row 1 +0.5 mV and row 2 -0.5 mV; the other rows are balanced and wait.
* Test cells lengthen or shorten one rppd leg, sized for their nominal dV at tt, where the column source gives the
* highest bridge voltage, so that |dV| is no larger at any other corner. column_post.py prints each cell's dV.
.param t_en=200n chop_mode=1
.param dl0=-0.0636u dl1=-0.01603u dl2=0.01603u
.param dl3=0 dl4=0 dl5=0 dl6=0 dl7=0 dl8=0 dl9=0 dl10=0 dl11=0 dl12=0 dl13=0 dl14=0 dl15=0 dl16=0 dl17=0 dl18=0 dl19=0
.include column_rig.spice
vchop chop_src 0 {chop_mode*vdd}
rchop chop_src chop 200
.model ctrl d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/rtl/bridgekey_col.vvp"]

.control
set wr_singlescale
set wr_vecnames
save v(xcol.xro.x1p) v(xcol.xro.x1n) v(xcol.xro.x2p) v(xcol.xro.x2n) v(vdd) v(xcol.row3) v(lclk) v(xcol.rst) v(up) v(dn) v(en_in) v(spl) v(snl) v(xcol.row0) v(xcol.row1) v(xcol.row2) v(key0) v(key1) v(key2) i(vsupply) i(vrowsupply)
stop when v(xcol.row3) > 0.6
tran 1n 24u
let lclk = v(lclk)
let rst = v(xcol.rst)
let up = v(up)
let dn = v(dn)
let en = v(en_in)
let dv = v(spl) - v(snl)
let row0 = v(xcol.row0)
let row1 = v(xcol.row1)
let row2 = v(xcol.row2)
let key0 = v(key0)
let key1 = v(key1)
let key2 = v(key2)
let x1 = v(xcol.xro.x1p) - v(xcol.xro.x1n)
let x2 = v(xcol.xro.x2p) - v(xcol.xro.x2n)
wrdata column.txt lclk rst up dn en dv row0 row1 row2 key0 key1 key2 x1 x2
* power while the three cells convert, the row drivers' supply at 1/16; the logic's own power comes from the flow
meas tran i_column avg i(vsupply) from=1.9u to=2.9u
meas tran i_rows avg i(vrowsupply) from=1.9u to=2.9u
meas tran supply avg v(vdd) from=1.9u to=2.9u
let active_mw = -1e3*supply*(i_column + i_rows/16)
print active_mw
.endc
.end
