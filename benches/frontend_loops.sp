front end loop stability: int1 differential and common-mode loops, gm_fc common-mode loop

* METHOD
* Each loop closes inside its own cell, so no port can be split for a large-L break or a Middlebrook probe.
* The loop gains are taken from port admittances instead. Ports are driven or held at ac ground through
* 1 F, dc is left to the circuit (or to 1 MH on vcm), and each measurement has its own copy of the front end.
* Differential: two-port Y at the summing nodes and X1, Gm and X1 loads attached. C1 is the only path from
* X1 back to the summing nodes, so -Y12 is its admittance and T = -Y12 (Y21 - Y12) / (Y11 Y22 - Y12^2),
* the gain of a break at the op-amp gates.
* Common mode: vcm reaches each cell only at its CMFB reference gates. Driving vcm with the output held gives
* the loop's transadmittance, driving the output gives that plus the output admittance, and T is their ratio.
* The reference gates pull slightly less than the sensing gates (the CMFB pair's common-mode leak); the
* shortfall is read at 1 kHz, where the loop gain is in the hundreds, and divided out.

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}
vbr bridge 0 0.17                                          ; sense line common mode

* BIAS
* Each copy gets its bias as bias_gen delivers it, so that the bench holds no block but the drawn Gm and int1:
* 10 uA sinks of 1.4 Mohm (its outputs move 7% a volt), and vcm at 55/120 of VDD behind the divider's 30 kohm
* and its 1.35 pF, and vcmg, the Gm's reference for the summing nodes, at 61.25/120 of VDD behind 30 kohm and 0.34 pF.
vvcm vcmsrc 0 {vdd*55/120}
vvcmg vcmgsrc 0 {vdd*61.25/120}

* COPY 1: SUMMING NODES DRIVEN, X1 HELD
isg1 igm1 0 10u
rsg1 igm1 0 1.4meg
isi1 iint11 0 10u
rsi1 iint11 0 1.4meg
rcm1 vcmsrc vcm1 30k
ccm1 vcm1 0 1.35p
rcg1 vcmgsrc vcmg1 30k
ccg1 vcmg1 0 0.34p
xrp1 bridge inp1 0 rppd w=0.5u l=0.9u                     ; 600 ohm, one bridge side
xrn1 bridge inn1 0 rppd w=0.5u l=0.9u
xg1 vdd 0 inp1 inn1 sp1 sn1 sp1 sn1 igm1 vcmg1 en enb gm_fc
xi1 vdd 0 sp1 sn1 xp1 xn1 iint11 vcm1 rst rstb en enb int1
clp1 xp1 0 150f                                            ; int2's Cs, comparator gates and wiring
cln1 xn1 0 150f
csp1 sp1 dsp1 1
vdsp1 dsp1 0 dc 0 ac 0.5
csn1 sn1 dsn1 1
vdsn1 dsn1 0 dc 0 ac 0.5 180
cxp1 xp1 gxp1 1
vgxp1 gxp1 0 0
cxn1 xn1 gxn1 1
vgxn1 gxn1 0 0

* COPY 2: X1 DRIVEN, SUMMING NODES HELD
isg2 igm2 0 10u
rsg2 igm2 0 1.4meg
isi2 iint12 0 10u
rsi2 iint12 0 1.4meg
rcm2 vcmsrc vcm2 30k
ccm2 vcm2 0 1.35p
rcg2 vcmgsrc vcmg2 30k
ccg2 vcmg2 0 0.34p
xrp2 bridge inp2 0 rppd w=0.5u l=0.9u
xrn2 bridge inn2 0 rppd w=0.5u l=0.9u
xg2 vdd 0 inp2 inn2 sp2 sn2 sp2 sn2 igm2 vcmg2 en enb gm_fc
xi2 vdd 0 sp2 sn2 xp2 xn2 iint12 vcm2 rst rstb en enb int1
clp2 xp2 0 150f
cln2 xn2 0 150f
cxp2 xp2 dxp2 1
vdxp2 dxp2 0 dc 0 ac 0.5
cxn2 xn2 dxn2 1
vdxn2 dxn2 0 dc 0 ac 0.5 180
csp2 sp2 gsp2 1
vgsp2 gsp2 0 0
csn2 sn2 gsn2 1
vgsn2 gsn2 0 0

* COPY 3: INT1 REFERENCE DRIVEN, X1 HELD
isg3 igm3 0 10u
rsg3 igm3 0 1.4meg
isi3 iint13 0 10u
rsi3 iint13 0 1.4meg
rcm3 vcmsrc vcm3 30k
ccm3 vcm3 0 1.35p
rcg3 vcmgsrc vcmg3 30k
ccg3 vcmg3 0 0.34p
xrp3 bridge inp3 0 rppd w=0.5u l=0.9u
xrn3 bridge inn3 0 rppd w=0.5u l=0.9u
xg3 vdd 0 inp3 inn3 sp3 sn3 sp3 sn3 igm3 vcmg3 en enb gm_fc
xi3 vdd 0 sp3 sn3 xp3 xn3 iint13 ref3 rst rstb en enb int1
clp3 xp3 0 150f
cln3 xn3 0 150f
lref3 vcm3 ref3 1meg
cref3 ref3 dref3 1
vdref3 dref3 0 dc 0 ac 1
cxp3 xp3 gxp3 1
vgxp3 gxp3 0 0
cxn3 xn3 gxn3 1
vgxn3 gxn3 0 0

* COPY 4: X1 COMMON MODE DRIVEN, INT1 REFERENCE HELD
isg4 igm4 0 10u
rsg4 igm4 0 1.4meg
isi4 iint14 0 10u
rsi4 iint14 0 1.4meg
rcm4 vcmsrc vcm4 30k
ccm4 vcm4 0 1.35p
rcg4 vcmgsrc vcmg4 30k
ccg4 vcmg4 0 0.34p
xrp4 bridge inp4 0 rppd w=0.5u l=0.9u
xrn4 bridge inn4 0 rppd w=0.5u l=0.9u
xg4 vdd 0 inp4 inn4 sp4 sn4 sp4 sn4 igm4 vcmg4 en enb gm_fc
xi4 vdd 0 sp4 sn4 xp4 xn4 iint14 ref4 rst rstb en enb int1
clp4 xp4 0 150f
cln4 xn4 0 150f
lref4 vcm4 ref4 1meg
cref4 ref4 gref4 1
vgref4 gref4 0 0
cxp4 xp4 dxp4 1
vdxp4 dxp4 0 dc 0 ac 1
cxn4 xn4 dxn4 1
vdxn4 dxn4 0 dc 0 ac 1

* COPY 5: GM REFERENCE DRIVEN, SUMMING NODES HELD
isg5 igm5 0 10u
rsg5 igm5 0 1.4meg
isi5 iint15 0 10u
rsi5 iint15 0 1.4meg
rcm5 vcmsrc vcm5 30k
ccm5 vcm5 0 1.35p
rcg5 vcmgsrc vcmg5 30k
ccg5 vcmg5 0 0.34p
xrp5 bridge inp5 0 rppd w=0.5u l=0.9u
xrn5 bridge inn5 0 rppd w=0.5u l=0.9u
xg5 vdd 0 inp5 inn5 sp5 sn5 sp5 sn5 igm5 ref5 en enb gm_fc
xi5 vdd 0 sp5 sn5 xp5 xn5 iint15 vcm5 rst rstb en enb int1
clp5 xp5 0 150f
cln5 xn5 0 150f
lref5 vcmg5 ref5 1meg
cref5 ref5 dref5 1
vdref5 dref5 0 dc 0 ac 1
csp5 sp5 gsp5 1
vgsp5 gsp5 0 0
csn5 sn5 gsn5 1
vgsn5 gsn5 0 0

* COPY 6: SUMMING NODE COMMON MODE DRIVEN, GM REFERENCE HELD
isg6 igm6 0 10u
rsg6 igm6 0 1.4meg
isi6 iint16 0 10u
rsi6 iint16 0 1.4meg
rcm6 vcmsrc vcm6 30k
ccm6 vcm6 0 1.35p
rcg6 vcmgsrc vcmg6 30k
ccg6 vcmg6 0 0.34p
xrp6 bridge inp6 0 rppd w=0.5u l=0.9u
xrn6 bridge inn6 0 rppd w=0.5u l=0.9u
xg6 vdd 0 inp6 inn6 sp6 sn6 sp6 sn6 igm6 ref6 en enb gm_fc
xi6 vdd 0 sp6 sn6 xp6 xn6 iint16 vcm6 rst rstb en enb int1
clp6 xp6 0 150f
cln6 xn6 0 150f
lref6 vcmg6 ref6 1meg
cref6 ref6 gref6 1
vgref6 gref6 0 0
csp6 sp6 dsp6 1
vdsp6 dsp6 0 dc 0 ac 1
csn6 sn6 dsn6 1
vdsn6 dsn6 0 dc 0 ac 1

.control
ac dec 20 1e3 1e10

* INT1 DIFFERENTIAL LOOP
* Currents are taken into the cells, differential quantities as p minus n.
let y11 = -(i(vdsp1) - i(vdsn1))
let y21 = -(i(vgxp1) - i(vgxn1))
let y12 = -(i(vgsp2) - i(vgsn2))
let y22 = -(i(vdxp2) - i(vdxn2))
let loop = -y12*(y21 - y12)/(y11*y22 - y12*y12)
let loop_db = db(loop)
let loop_deg = 180/pi*ph(loop)
meas ac int1_ugf_hz when loop_db=0 fall=1
meas ac int1_phase find loop_deg at=int1_ugf_hz
let int1_pm_deg = int1_phase + 180 - 360*(int1_phase gt 0)
meas ac int1_loop_1mhz_db find loop_db at=1e6
set wr_singlescale
set wr_vecnames
wrdata int1_loop.txt loop_db loop_deg

* INT1 COMMON-MODE LOOP
let iref = -(i(vgxp3) + i(vgxn3))
let iout = -(i(vdxp4) + i(vdxn4))
let leak = 1 + iref[0]/iout[0]
let gloop = -iref*(1 - 1e-6)/(1 - leak)
let cmloop = gloop/(iout - gloop)
let cm_db = db(cmloop)
let cm_deg = 180/pi*ph(cmloop)
meas ac int1_cmfb_ugf_hz when cm_db=0 fall=1
meas ac int1_cmfb_phase find cm_deg at=int1_cmfb_ugf_hz
let int1_cmfb_pm_deg = int1_cmfb_phase + 180 - 360*(int1_cmfb_phase gt 0)

* GM COMMON-MODE LOOP
let iref = -(i(vgsp5) + i(vgsn5))
let iout = -(i(vdsp6) + i(vdsn6))
let leak = 1 + iref[0]/iout[0]
let gloop = -iref*(1 - 1e-6)/(1 - leak)
let cmloop = gloop/(iout - gloop)
let cm_db = db(cmloop)
let cm_deg = 180/pi*ph(cmloop)
meas ac gm_cmfb_ugf_hz when cm_db=0 fall=1
meas ac gm_cmfb_phase find cm_deg at=gm_cmfb_ugf_hz
let gm_cmfb_pm_deg = gm_cmfb_phase + 180 - 360*(gm_cmfb_phase gt 0)

print int1_pm_deg int1_cmfb_pm_deg gm_cmfb_pm_deg
.endc
.end
