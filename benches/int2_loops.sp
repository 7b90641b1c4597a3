int2 loop stability in the transfer phase
* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
iref vdd ibias 10u
rref vdd ibias 20meg                                       ; the system's cascoded mirror
cref vdd ibias 0.8p
xbias vdd 0 ibias en enb vdd vdd iint2 vdd vdd vcmb vqh vql vcmg bias_gen

* PHASES HELD IN TRANSFER
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}
vck ck 0 {vdd}                                             ; the comparators hold their decision through p2

* INTEGRATOR AND ITS LOADS
xint2 vdd 0 vcmb vcmb x2p x2n p1 p1b p2 p2b iint2 vcmb rst rstb en enb int2
xup vdd 0 ck x2p x2n vcmb vcmb vqh vql up upb en strongarm
xdn vdd 0 ck x2n x2p vcmb vcmb vqh vql dn dnb en strongarm
cwp x2p 0 15f                                              ; routing to both comparators
cwn x2n 0 15f

* DIFFERENTIAL LOOP BREAK
* Tian's method (Tian et al., IEEE Circuits and Devices, 2001) inside each Ci, between the summing node
* and the capacitor's inner plate. The 55 mohm series resistor inside the kit's cap_cmim is opened in the
* control section, so the sources carry all of Ci. Every differential path from X2 back to the summing
* nodes passes through Ci.
vbrp xint2.sp xint2.xcip.1 dc 0 ac 0
vbrn xint2.sn xint2.xcin.1 dc 0 ac 0
ibrp 0 xint2.sp dc 0 ac 0
ibrn 0 xint2.sn dc 0 ac 0
bdcp sdcp 0 v=v(xint2.vcmi)+0.5*(v(x2p)-v(x2n))            ; summing nodes at their own common mode
bdcn sdcn 0 v=v(xint2.vcmi)+0.5*(v(x2n)-v(x2p))
rdcp sdcp xint2.xcip.1 1g                                  ; closes the loop at dc only, through the break
rdcn sdcn xint2.xcin.1 1g

* COMMON-MODE LOOP BREAK
* Tian's method at the gate of the CMFB sense device. That device is scaled to nothing in the control
* section and this copy of it, the same size, takes its place with its gate on the break.
xmc1 xint2.cmp cmx xint2.ctail 0 sg13_lv_nmos w=8u l=0.5u ng=4
vcbr cmx xint2.cms dc 0 ac 0
icbr 0 cmx dc 0 ac 0

.control
alter r.xint2.xcip.r1 r=1e15
alter r.xint2.xcin.r1 r=1e15
alter n.xint2.xmc1.nsg13_lv_nmos mult=1e-9

* voltage injection
alter vbrp acmag=1
alter vbrn acmag=1
alter vbrn acphase=180
ac dec 40 1e3 1e10

* current injection
alter vbrp acmag=0
alter vbrn acmag=0
alter ibrp acmag=1
alter ibrn acmag=1
alter ibrn acphase=180
ac dec 40 1e3 1e10

* common-mode voltage and current injection
alter ibrp acmag=0
alter ibrn acmag=0
alter vcbr acmag=1
ac dec 40 1e3 1e10
alter vcbr acmag=0
alter icbr acmag=1
ac dec 40 1e3 1e10

* DIFFERENTIAL LOOP GAIN
setplot ac2
let vx = (ac1.v(xint2.sp) - ac1.v(xint2.sn))/2
let vy = (ac1.v(xint2.xcip.1) - ac1.v(xint2.xcin.1))/2
let iy = (i(vbrp) - i(vbrn))/2
let tv = -vy/vx
let ti = iy/(1 - iy)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let loop_deg = loop_deg - 360*floor((loop_deg[0] + 180)/360)
meas ac int2_ugf_hz when loop_db=0 fall=1
meas ac int2_phase find loop_deg when loop_db=0 fall=1
let int2_pm_deg = 180 + int2_phase
print int2_pm_deg
* loop gain at 10 kHz, above the 1 Gohm dc path
meas ac int2_gain_db find loop_db at=1e4

* COMMON-MODE LOOP GAIN
setplot ac4
let vx = ac3.v(cmx)
let vy = ac3.v(xint2.cms)
let iy = i(vcbr)
let tv = -vy/vx
let ti = iy/(1 - iy)
let cmloop = (tv*ti - 1)/(tv + ti + 2)
let cm_db = db(cmloop)
let cm_deg = 180/pi*cph(cmloop)
let cm_deg = cm_deg - 360*floor((cm_deg[0] + 180)/360)
meas ac int2_cmfb_ugf_hz when cm_db=0 fall=1
meas ac int2_cmfb_phase find cm_deg when cm_db=0 fall=1
let int2_cmfb_pm_deg = 180 + int2_cmfb_phase
print int2_cmfb_pm_deg
.endc
.end
