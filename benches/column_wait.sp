column_wait: a strong cell that stops early, the longest wait in reset, then a weak cell, with the logic co-simulated
* A second enabled column never votes, so each row runs to the 128-period timeout. Row 0 holds a +8 mV cell that
* stops after a few periods and waits in reset for the rest of the row. Row 1 holds a -0.5 mV cell, which must
* decide as it does from a fresh start. Cells are sized for their nominal dV at ss_cold, and column_post.py prints
* the actual dV of each cell.
.param t_en=200n chop_mode=1
.param dl0=-0.2299u dl1=0.01437u
.param dl2=0 dl3=0 dl4=0 dl5=0 dl6=0 dl7=0 dl8=0 dl9=0 dl10=0 dl11=0 dl12=0 dl13=0 dl14=0 dl15=0 dl16=0 dl17=0 dl18=0 dl19=0

.include column_rig.spice
vchop chop_src 0 {chop_mode*vdd}
rchop chop_src chop 200
.model ctrl d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/rtl/bridgekey_col_wait.vvp"]

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(lclk) v(xcol.rst) v(up) v(dn) v(en_in) v(spl) v(snl) v(xcol.row0) v(xcol.row1) v(key0) v(key1) v(xcol.xro.x1p) v(xcol.xro.x1n) v(xcol.xro.sump) v(xcol.xro.sumn)

* The run ends at row 1's decision, about 8.9 us. Row 2 is selected only after row 1's own 6.5 us wait, which
* would take the run past its time limit and show nothing new. Row 1 is released at about 8.35 us.
stop when time > 8.45u when v(xcol.rst) > 1.0
tran 1n 24u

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
let sum = v(xcol.xro.sump) - v(xcol.xro.sumn)
wrdata column.txt lclk rst up dn en dv row0 row1 key0 key1 x1 sum

* WAIT OF ROW 0
* The wait starts one period after row 0's stop, which leaves the reset switches that period to discharge the
* loop's last X1.
let half = v(vdd)[0]/2
meas tran release0 when rst=$&half fall=1
meas tran release1 when rst=$&half fall=2
meas tran stop0 when rst=$&half rise=1 td=$&release0
let wait0 = stop0 + 50n
meas tran x1_high max x1 from=$&wait0 to=$&release1
meas tran x1_low min x1 from=$&wait0 to=$&release1
meas tran sum_high max sum from=$&wait0 to=$&release1
meas tran sum_low min sum from=$&wait0 to=$&release1
meas tran x1_release find x1 at=$&release1
let x1_wait_max_mv = 1e3*max(abs(x1_high), abs(x1_low))
let sum_wait_max_mv = 1e3*max(abs(sum_high), abs(sum_low))
let x1_release_mv = 1e3*x1_release
print x1_wait_max_mv sum_wait_max_mv x1_release_mv
.endc
.end
