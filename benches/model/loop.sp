model loop: X1 step of one DAC pulse, full scale, int2's gain and the first period, on the readout's own blocks
* The readout of levels/readout.spice with its quantizer opened: the bench drives the DAC's UP and DN through row
* drivers, switching 3 ns after CLK falls as the comparators' latch does, while the comparators still load X1 and
* X2. The input is +1 mV for five periods and -1 mV after, with one UP pulse in period 4 and one DN pulse in
* period 7, so quiet periods give the Gm's ramp and pulse periods the DAC's step. X1 and X2 are read just before
* each CLK rise, where no DAC pulse is running.
.param n_wake=4 n_run=10
.param t_rel={(n_wake - 0.5)*50n + 1n}
.param t_end={t_rel + n_run*50n}
.param t_up={(n_wake + 2)*50n + 28n}
.param t_dn={(n_wake + 5)*50n + 28n}
.param t_flip={(n_wake + 4)*50n + 25n}
* Gear, because the trapezoidal rule rings in the comparators' regeneration: on this deck it flipped decisions
* of the staircase copies up to 7 mV from their threshold. trtol = 1 as in the offset bench: with the choppers the
* default stopped on 'timestep too small' at node ibias at tt.
.option rshunt=1e10 klu method=gear trtol=1

* SUPPLIES AND STIMULUS
vss vss 0 0
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 20meg
cbias vdd ibias 0.5p
cw_ibias ibias vss 0.3p
vclock clk_src 0 pulse(0 {vdd} 0 200p 200p 24.8n 50n)
rclock clk_src clk 100
ven en_src 0 {vdd}
ren en_src en_in 200
vchop chop_src 0 {vdd}
rchop chop_src chop 200

* INTEGRATOR RESET AND FORCED DECISIONS
vrst rst_sel 0 pwl(0 {vdd} {t_rel} {vdd} {t_rel + 100p} 0)
vrstb rstb_sel 0 pwl(0 0 {t_rel} 0 {t_rel + 100p} {vdd})
xdrst vdd vss rst_sel rst row_driver
xdrstb vdd vss rstb_sel rstb row_driver
vup up_sel 0 pwl(0 0 {t_up} 0 {t_up + 100p} {vdd} {t_up + 50n} {vdd} {t_up + 50.1n} 0)
vdn dn_sel 0 pwl(0 0 {t_dn} 0 {t_dn + 100p} {vdd} {t_dn + 50n} {vdd} {t_dn + 50.1n} 0)
xdup vdd vss up_sel up row_driver
xddn vdd vss dn_sel dn row_driver

* READOUT BLOCKS
xbias vdd vss ibias en enb igm iint1 iint2 idac icol vcm vqh vql vcmg bias_gen
xclk vdd vss clk en_in en enb p1 p1b p2 p2b ck lclk lrstb chop ch1 ch2 clock_gen
xsrc vdd vss top icol en enb column_source
xchi vss inp inn gip gin ch1 ch2 chopper w=4u l=0.13u
xgm vdd vss gip gin gop gon sump sumn igm vcmg en enb gm_fc
xcho vss gop gon sump sumn ch1 ch2 chopper w=2u l=0.3u
xint1 vdd vss sump sumn x1p x1n iint1 vcm rst rstb en enb int1
xint2 vdd vss x1p x1n x2p x2n p1 p1b p2 p2b iint2 vcm rst rstb en enb int2
xcmpu vdd vss ck x2p x2n x1p x1n vqh vql cup cupb en strongarm
xcmpd vdd vss ck x2n x2p x1n x1p vqh vql cdn cdnb en strongarm
xdac vdd vss sump sumn up dn p1 idac vcmg en enb dac_rz
.ic v(xcmpu.xa)={vdd} v(xcmpu.xb)=0 v(xcmpd.xa)={vdd} v(xcmpd.xb)=0
.ic v(cup)=0 v(cupb)={vdd} v(cdn)=0 v(cdnb)={vdd}

* ESTIMATED WIRE LOADS
* As in levels/readout.spice.
cw_sump sump vss 5f
cw_sumn sumn vss 5f
cw_gip gip vss 5f
cw_gin gin vss 5f
cw_gop gop vss 5f
cw_gon gon vss 5f
cw_ch1 ch1 vss 40f
cw_ch2 ch2 vss 40f
cw_x1p x1p vss 10f
cw_x1n x1n vss 10f
cw_x2p x2p vss 20f
cw_x2n x2n vss 20f
cw_vcm vcm vss 40f
cw_p1 p1 vss 40f
cw_p1b p1b vss 40f
cw_p2 p2 vss 40f
cw_p2b p2b vss 40f
cw_ck ck vss 30f
cw_up up vss 20f
cw_dn dn vss 20f
cw_rst rst vss 40f
cw_rstb rstb vss 40f
cw_lclk lclk vss 30f
cw_igm igm vss 15f
cw_iint1 iint1 vss 15f
cw_iint2 iint2 vss 20f
cw_idac idac vss 15f
cw_icol icol vss 25f
cw_vqh vqh vss 20f
cw_vql vql vss 20f
cw_top top vss 60f

* INPUT
* The bridge cell sets the Gm's input common mode through 600 ohm a side, as in the offset bench.
vrow row_sel 0 {vdd}
xdrow vdd vss row_sel row row_driver
cw_row row vss 735f
xcell top bspl bsnl row vss bridge_cell
vstep din 0 pwl(0 1m {t_flip} 1m {t_flip + 100p} -1m)
bsp sp 0 v = 0.5*(v(bspl) + v(bsnl)) + 0.5*v(din)
bsn sn 0 v = 0.5*(v(bspl) + v(bsnl)) - 0.5*v(din)
xrsp sp inp vss rppd w=0.5u l=0.9u
xrsn sn inn vss rppd w=0.5u l=0.9u
cw_inp inp vss 45f
cw_inn inn vss 45f

* COMPARATOR THRESHOLDS
* Four more comparators, wired as the readout's UP comparator, see staircases that rise by 1 mV each period, two
* from 14 mV and two from 27 mV, one of each pair on its X2 input with X1 at zero and the other on its X1 input
* with X2 at zero. The step at which each first decides gives Vq and Vq / k. Without mismatch the DN comparator is
* the same circuit with both inputs swapped, so it has the same thresholds. Each input comes through 1 kohm and
* 100 fF of its own, so that one copy's kickback does not reach another.
bstaira staira 0 v = 14m + 1m*floor(time/50n)
bstairb stairb 0 v = 27m + 1m*floor(time/50n)
bqpa qpa 0 v = v(vcm) + 0.5*v(staira)
bqna qna 0 v = v(vcm) - 0.5*v(staira)
bqpb qpb 0 v = v(vcm) + 0.5*v(stairb)
bqnb qnb 0 v = v(vcm) - 0.5*v(stairb)
.subckt stair_pair vdd vss ck qp qn vcm vqh vql q2 q1 en
rq2p qp q2p 1k
rq2n qn q2n 1k
rq2m vcm q2m 1k
rq1p qp q1p 1k
rq1n qn q1n 1k
rq1m vcm q1m 1k
cw_q2p q2p vss 100f
cw_q2n q2n vss 100f
cw_q2m q2m vss 100f
cw_q1p q1p vss 100f
cw_q1n q1n vss 100f
cw_q1m q1m vss 100f
xq2 vdd vss ck q2p q2n q2m q2m vqh vql q2 q2b en strongarm
xq1 vdd vss ck q1m q1m q1p q1n vqh vql q1 q1b en strongarm
.ends stair_pair
xsa vdd vss ck qpa qna vcm vqh vql q2a q1a en stair_pair
xsb vdd vss ck qpb qnb vcm vqh vql q2b q1b en stair_pair
.ic v(xsa.xq2.xa)={vdd} v(xsa.xq2.xb)=0 v(xsa.xq1.xa)={vdd} v(xsa.xq1.xb)=0
.ic v(xsb.xq2.xa)={vdd} v(xsb.xq2.xb)=0 v(xsb.xq1.xa)={vdd} v(xsb.xq1.xb)=0
.ic v(q2a)=0 v(xsa.q2b)={vdd} v(q1a)=0 v(xsa.q1b)={vdd} v(q2b)=0 v(xsb.q2b)={vdd} v(q1b)=0 v(xsb.q1b)={vdd}

.tran 1n {t_end}

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(rstb) v(up) v(dn) v(x1p) v(x1n) v(x2p) v(x2n) v(inp) v(inn) v(ch1) v(ch2) v(staira) v(stairb) v(q2a) v(q1a) v(q2b) v(q1b)
run
let clk = v(clk)
let rstb = v(rstb)
let up = v(up)
let dn = v(dn)
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
let dv = v(inp) - v(inn)
let ch1 = v(ch1)
let ch2 = v(ch2)
let staira = v(staira)
let stairb = v(stairb)
let q2a = v(q2a)
let q1a = v(q1a)
let q2b = v(q2b)
let q1b = v(q1b)
wrdata loop.txt clk rstb up dn x1 x2 dv ch1 ch2 staira stairb q2a q1a q2b q1b
.endc
.end
