chopper: chop phases from clock_gen, both choppers with their loads

.param chop_level=1 polarity=1
.param vd=0.5m isig=0.1u                                   ; half-millivolt input, Gm current of about that level
.param input_width=4u
.csparam vsupply={vdd}
.csparam vd={vd}

* SUPPLIES
* Both choppers are open until EN rises, which leaves the Gm gates with no DC path at the operating point.
* Every node gets 10 Gohm to ground, as in the column decks.
.option rshunt=1e10
vss vss 0 0
vclk vdd_clk 0 {vdd}
vpair vdd_pair 0 {vdd}

* STIMULUS
* CHOP flips to the other level at 100 ns, after the EN rise, and must be ignored.
vclock clk_src 0 pulse(0 {vdd} 5n 200p 200p 24.8n 50n)
rclock clk_src clk 100
ven en_src 0 pwl(0 0 20n 0 21n {vdd})
ren en_src en_in 200
vchop chop_src 0 pwl(0 {chop_level*vdd} 100n {chop_level*vdd} 101n {(1 - chop_level)*vdd})
rchop chop_src chop 200

* CLOCK GENERATOR
* The other outputs carry the loads that their drivers were sized for.
xclk vdd_clk vss clk en_in en enb p1 p1b p2 p2b ck lclk lrstb chop ch1 ch2 clock_gen
cw_ch1 ch1 vss 40f
cw_ch2 ch2 vss 40f
cw_p1 p1 vss 150f
cw_p1b p1b vss 150f
cw_p2 p2 vss 150f
cw_p2b p2b vss 150f
cw_ck ck vss 50f
cw_lclk lclk vss 30f

* INPUT CHOPPER
* Bridge sides of 600 ohm from the sense line common mode, then the Gm's input pair at its operating point:
* a 20 uA tail from a bench source and the fold nodes held at 0.25 V.
vbridge bridge 0 0.17
vsp sp_src bridge {polarity*vd/2}
vsn sn_src bridge {-polarity*vd/2}
xrp sp_src spl vss rppd w=0.5u l=0.9u
xrn sn_src snl vss rppd w=0.5u l=0.9u
cw_spl spl vss 45f
cw_snl snl vss 45f
xchi vss spl snl gip gin ch1 ch2 chopper w={input_width} l=0.13u   ; 340 ohm at ss_cold and 0.19 V, a tenth of the input's noise resistance
cw_gip gip vss 5f
cw_gin gin vss 5f
itail vdd_pair tail 20u
xmi1 fp gip tail vdd_pair sg13_lv_pmos w=120u l=1u ng=12
xmi2 fn gin tail vdd_pair sg13_lv_pmos w=120u l=1u ng=12
vfp fp 0 0.25
vfn fn 0 0.25

* OUTPUT CHOPPER
* The Gm's outputs as current sources of 10 Mohm to their common mode, with 50 fF a side. The 0 V sources
* stand for int1's virtual ground and measure the charge into the summing nodes. They sit at 0.55 V at every
* corner, above vcm at ss_cold, where the switches are weakest.
igp 0 gop {polarity*isig/2}
ign 0 gon {-polarity*isig/2}
vgcm gcm 0 0.55
rgp gop gcm 10meg
rgn gon gcm 10meg
cgp gop vss 50f
cgn gon vss 50f
xcho vss gop gon sump sumn ch1 ch2 chopper w=2u l=0.3u           ; 8 kohm at ss_cold and 0.55 V, settles 50 fF in 0.4 ns
cw_sump sump vss 5f
cw_sumn sumn vss 5f
vsump sump sumcm 0
vsumn sumn sumcm 0
vsum sumcm 0 0.55

.control
save v(clk) v(ch1) v(ch2) v(gip) v(gin) i(vsump) i(vsumn)

* CHOPPING
tran 10p 750n 0 50p
let half = vsupply/2
let low = 0.3*vsupply
let bottom = 0.1*vsupply
let top = 0.9*vsupply

* EDGES AFTER EACH CLK RISE
* The phase that is high 10 ns after the CLK rise is the one that rose. The gap is taken at 0.3 vdd, where
* the input switches start to conduct, and its largest value at half supply. Intermediate measurements go
* to meas.log, so that only the figures are printed.
let gap_min = 1
let gap_max = 0
let delay_max = 0
let edge_max = 0
let k = 1
while k le 10
  meas tran clk_rise when v(clk)=$&half rise=$&k td=200n >> meas.log
  let late = clk_rise + 10n
  meas tran ch1_late find v(ch1) at=$&late >> meas.log
  meas tran ch1_mid when v(ch1)=$&half cross=1 td=$&clk_rise >> meas.log
  meas tran ch2_mid when v(ch2)=$&half cross=1 td=$&clk_rise >> meas.log
  meas tran ch1_low when v(ch1)=$&low cross=1 td=$&clk_rise >> meas.log
  meas tran ch2_low when v(ch2)=$&low cross=1 td=$&clk_rise >> meas.log
  meas tran ch1_bottom when v(ch1)=$&bottom cross=1 td=$&clk_rise >> meas.log
  meas tran ch2_bottom when v(ch2)=$&bottom cross=1 td=$&clk_rise >> meas.log
  meas tran ch1_top when v(ch1)=$&top cross=1 td=$&clk_rise >> meas.log
  meas tran ch2_top when v(ch2)=$&top cross=1 td=$&clk_rise >> meas.log
  let ch1_rose = ch1_late gt half
  let gap_low = ch1_rose*(ch1_low - ch2_low) + (1 - ch1_rose)*(ch2_low - ch1_low)
  let gap_half = ch1_rose*(ch1_mid - ch2_mid) + (1 - ch1_rose)*(ch2_mid - ch1_mid)
  let delay = ch1_rose*ch1_mid + (1 - ch1_rose)*ch2_mid - clk_rise
  let edge1 = abs(ch1_top - ch1_bottom)
  let edge2 = abs(ch2_top - ch2_bottom)
  let edge = (edge1 gt edge2)*edge1 + (edge1 le edge2)*edge2
  let gap_min = (gap_low lt gap_min)*gap_low + (gap_low ge gap_min)*gap_min
  let gap_max = (gap_half gt gap_max)*gap_half + (gap_half le gap_max)*gap_max
  let delay_max = (delay gt delay_max)*delay + (delay le delay_max)*delay_max
  let edge_max = (edge gt edge_max)*edge + (edge le edge_max)*edge_max
  let k = k + 1
end
let gap_min_ns = 1e9*gap_min
let gap_max_ns = 1e9*gap_max
let delay_max_ns = 1e9*delay_max
let edge_max_ns = 1e9*edge_max
print gap_min_ns gap_max_ns delay_max_ns edge_max_ns

* CHARGE AND INPUT, FIRST SIGN
* Five chop periods from the middle of a phase, so that the Gm current itself integrates to zero.
meas tran charge_p integ i(vsump) from=230n to=730n >> meas.log
meas tran charge_n integ i(vsumn) from=230n to=730n >> meas.log
let demodulated = (2*(v(ch1) gt v(ch2)) - 1)*(v(gip) - v(gin))
meas tran input_avg avg demodulated from=230n to=730n >> meas.log
set charge_p_first = $&charge_p
set charge_n_first = $&charge_n
set input_first = $&input_avg

* CHARGE AND INPUT, OTHER SIGN
* The mean of the two signs cancels the Gm current's share of unequal phases and the input's own level.
alterparam polarity = -1
reset
tran 10p 750n 0 50p
meas tran charge_p integ i(vsump) from=230n to=730n >> meas.log
meas tran charge_n integ i(vsumn) from=230n to=730n >> meas.log
let demodulated = (2*(v(ch1) gt v(ch2)) - 1)*(v(gip) - v(gin))
meas tran input_avg avg demodulated from=230n to=730n >> meas.log
let residual_fc = 1e15*(charge_p - charge_n + $charge_p_first - $charge_n_first)/20
let input_offset_uv = 1e6*(input_avg + $input_first)/2
let input_gain = ($input_first - input_avg)/(2*vd)
print residual_fc input_offset_uv input_gain

* STRAIGHT MODE
alterparam chop_level = 0
reset
tran 10p 750n 0 50p
meas tran ch1_min min v(ch1) from=150n to=750n >> meas.log
meas tran ch2_max max v(ch2) from=150n to=750n >> meas.log
let straight_ok = (ch1_min gt 0.9*vsupply)*(ch2_max lt 0.1*vsupply)
print straight_ok
.endc
.end
