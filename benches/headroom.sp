headroom: saturation margin of the Gm and int1 at zero input and at a full-scale cell's current
* Two front ends, each with its own bias, column source and bridge cell: one cell balanced, one at about +5 mV,
* the chopped full scale at tt, so that the Gm drives about 1 uA of differential current. The operating point
* has int1 in reset, as between conversions, so that the Gm's current flows through the reset switches and the
* summing nodes sit where int1's virtual ground holds them. The choppers are held in one phase, as clock_gen
* leaves them between toggles. headroom_post.py picks the smallest margin and its device.
.param dl_full=-0.17u
.option rshunt=1e10

* SUPPLIES AND CONTROLS
vss vss 0 0
vsupply vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vrst rst 0 {vdd}
vrstb rstb 0 0
vlow low 0 0
vch1 ch1_src 0 {vdd}
vch2 ch2_src 0 0
vrow row 0 {vdd}

.subckt front vdd vss en enb rst rstb low ch1_src ch2_src row dl=0
* The system's bias source: a cascoded mirror of 20 Mohm and 0.5 pF
ibias vdd ibias 10u
rbias vdd ibias 20meg
xbias vdd vss ibias en enb igm iint1 iint2 idac icol vcm vqh vql vcmg bias_gen
rint2 iint2 vdd 10k                ; int2 is not held, so its bias line sinks into 10 kohm
xsrc vdd vss top icol en enb column_source
xcell top spl snl row vss bridge_cell dl={dl}
rch1 ch1_src ch1 100
rch2 ch2_src ch2 100
xchi vss spl snl gip gin ch1 ch2 chopper w=4u l=0.13u
xgm vdd vss gip gin gop gon sump sumn igm vcmg en enb gm_fc
xcho vss gop gon sump sumn ch1 ch2 chopper w=2u l=0.3u
xint1 vdd vss sump sumn x1p x1n iint1 vcm rst rstb en enb int1
xdac vdd vss sump sumn low low low idac vcmg en enb dac_rz
clx1p x1p vss 150f
clx1n x1n vss 150f
.ends front

xz vdd vss en enb rst rstb low ch1_src ch2_src row front dl=0
xf vdd vss en enb rst rstb low ch1_src ch2_src row front dl={dl_full}

.control
op
let sum_cm_mv = 1e3*(v(xz.sump) + v(xz.sumn))/2
let vcmg_mv = 1e3*v(xz.vcmg)
let full_mv = 1e3*(v(xf.spl) - v(xf.snl))
let out_drop_mv = 1e3*abs(v(xf.gop) - v(xf.sump))
print sum_cm_mv vcmg_mv full_mv out_drop_mv
show all : vsat vds vdss > headroom.txt
.endc
.end
