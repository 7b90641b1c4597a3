offset: input-referred offset and full scale of one readout, and the output of one bridge cell, in one sample
* The Gm inputs see the bridge cell's own common mode through 600 ohm a side, about what the cell's sense nodes
* present. Phase A holds zero input and phase B +2 mV, with three and a half periods of reset between them as
* between rows. offset_post.py reads X1 just before every rising edge and fits each phase's ramp a period apart
* from the steps of the DAC pulses, which it counts from up and dn. The ramp carries no quantization error, so 8
* periods a phase are enough. With CHOP high the offset is the chopped readout's residual. The releases lie 12
* periods apart, so the free-running chop divider starts both phases in the same state.
* EN is high from the operating point on, so the bias is settled without a wake-up transient, and four periods
* bring the clocked circuits to their steady state before the first release.
.param n_wake=4 n_a=8 n_gap=4 n_b=8
.param t_a={(n_wake - 0.5)*50n + 1n}
.param t_a_end={t_a + (n_a + 0.5)*50n}
.param t_b={t_a_end + (n_gap - 0.5)*50n}
.param t_b_end={t_b + (n_b + 0.5)*50n}
.param dv_b=2m
.include ../levels/readout.spice

* SUPPLIES
* Every node gets 10 Gohm to ground (at most 0.13 nA), so that int2's plates between open switches have a DC path.
* With the default trtol of 7 one sample in about sixty stopped with 'timestep too small' at a clock edge; trtol = 1
* keeps the truncation-error steps tighter, at about 1.8 times the run time. KLU gives the same figures on the
* extraction in three quarters of the time (offset, u_fs and bridge of one sample to 0.1 uV).
.option rshunt=1e10 trtol=1 klu
vss vss 0 0
vsupply vdd 0 {vdd}

* STIMULUS
* Bias source and clock as the system gives them, each behind a real output resistance, with 200 ps edges. The
* bias source is a cascoded mirror of 20 Mohm and 0.5 pF, with 0.3 pF of line to the macro.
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

* INTEGRATOR RESET
* The selects switch 1 ns after a CLK edge, where the logic's reset flip-flops would: the release after a falling
* edge, half a period before the lclk edge that the decimator drops, and the stop after a rising edge.
vrst rst_sel 0 pwl(0 {vdd} {t_a} {vdd} {t_a + 100p} 0 {t_a_end} 0 {t_a_end + 100p} {vdd}
+ {t_b} {vdd} {t_b + 100p} 0 {t_b_end} 0 {t_b_end + 100p} {vdd})
vrstb rstb_sel 0 pwl(0 0 {t_a} 0 {t_a + 100p} {vdd} {t_a_end} {vdd} {t_a_end + 100p} 0
+ {t_b} 0 {t_b + 100p} {vdd} {t_b_end} {vdd} {t_b_end + 100p} 0)
xdrst vdd vss rst_sel rst row_driver
xdrstb vdd vss rstb_sel rstb row_driver

* READOUT UNDER TEST
xro vdd vss ibias clk en_in chop inp inn top rst rstb up dn lclk lrstb en enb readout
* CK is high while CLK is low, so the comparators evaluate at the operating point, and gmin stepping leaves their
* latches at the metastable point. Both are held decided to 0 for the operating point, which nodesets did not do.
.ic v(xro.xcmpu.xa)={vdd} v(xro.xcmpu.xb)=0 v(xro.xcmpd.xa)={vdd} v(xro.xcmpd.xb)=0
.ic v(up)=0 v(xro.upb)={vdd} v(dn)=0 v(xro.dnb)={vdd}
cw_top top vss 60f

* BRIDGE CELL
* Fed from the readout's own column source and read at its sense nodes, which no Gm loads here.
vrow row_sel 0 {vdd}
xdrow vdd vss row_sel row row_driver
cw_row row vss 735f
xcell top bspl bsnl row vss bridge_cell
cw_bspl bspl vss 45f
cw_bsnl bsnl vss 45f

* DIFFERENTIAL INPUT
* The step to phase B comes 10 ns into the reset gap and has settled long before the release.
vstep din 0 pwl(0 0 {t_a_end + 10n} 0 {t_a_end + 11n} {dv_b})
bsp sp 0 v = 0.5*(v(bspl) + v(bsnl)) + 0.5*v(din)
bsn sn 0 v = 0.5*(v(bspl) + v(bsnl)) - 0.5*v(din)
xrsp sp inp vss rppd w=0.5u l=0.9u                    ; 600 ohm, a bridge leg pair in parallel
xrsn sn inn vss rppd w=0.5u l=0.9u
cw_inp inp vss 45f
cw_inn inn vss 45f

.tran 1n {t_b_end + 5n}

.control
set wr_singlescale
set wr_vecnames
save v(lclk) v(rst) v(up) v(dn) v(xro.x1p) v(xro.x1n) v(inp) v(inn) v(bspl) v(bsnl)
run
let lclk = v(lclk)
let rst = v(rst)
let up = v(up)
let dn = v(dn)
let x1 = v(xro.x1p) - v(xro.x1n)
let dv = v(inp) - v(inn)
let bridge = v(bspl) - v(bsnl)
wrdata offset.txt lclk rst up dn x1 dv bridge
.endc
.end
