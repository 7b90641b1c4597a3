bridge cell: output of one selected cell fed from its column source, one mismatch sample
vss vss 0 0
vsupply vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
ibias vdd ibias 10u
rbias vdd ibias 20meg                                     ; the system's cascoded mirror

* SOURCE AND CELL
xbias vdd vss ibias en enb vdd vdd vdd vdd icol vcm vqh vql vcmg bias_gen
xsrc vdd vss top icol en enb column_source
vrow row_sel 0 {vdd}
xdrow vdd vss row_sel row row_driver
xcell top spl snl row vss bridge_cell

* GM INPUTS
* Only gate leakage flows in the sense lines, so the Gm is left out.
rspl spl vss 1e12
rsnl snl vss 1e12

.control
op
let bridge_mv = 1e3*(v(spl) - v(snl))
let top_v = v(top)
print bridge_mv top_v
.endc
.end
