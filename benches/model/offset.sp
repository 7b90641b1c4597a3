model offset: DC null of Gm copies for their transconductance and the outputs of many bridge cells, each with its own mismatch draw
* Each copy is fed its bias as bias_gen delivers it (10 uA of 1.4 Mohm) and its summing nodes are tied by a 0 V
* source, as int1's virtual ground holds them, while the Gm's own CMFB sets their common mode. The source's
* current is the copy's differential output current, and two input points give its null. copies.spice, which the
* model bench writes, holds the instances and the sweep.
.option rshunt=1e10 klu
vss vss 0 0
vsupply vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vvcm vcm 0 {vdd*61.25/120}
vcmin incm 0 0.17
vdiff din 0 0
bp inp 0 v = v(incm) + 0.5*v(din)
bn inn 0 v = v(incm) - 0.5*v(din)

* Each bridge cell is held at 0.3 V, so only its own resistors set the spread of dV over the bridge voltage. The
* column source sets that voltage, which the noise deck measures at each condition.
.subckt bridge_copy vdd vss spl snl top
vbr top vss 0.3
xcell top spl snl vdd vss bridge_cell
.ends bridge_copy

.subckt gm_copy vdd vss inp inn vcm en enb
isg igm vss 10u
rsg igm vss 1.4meg
xgm vdd vss inp inn sump sumn sump sumn igm vcm en enb gm_fc
vnull sump sumn 0
.ends gm_copy

.include copies.spice

.end
