model chopped: residual offset of chopped front ends with their first integrator, each with its own mismatch draw
* Each copy holds xchi, xgm, xcho and xint1 wired as in levels/readout.spice, with its bias as bias_gen delivers it.
* int1 holds the summing nodes at its own offset, which the Gm's chopped outputs take up again at every toggle.
* A 0 V source on each summing node, between the output chopper and int1, carries what int1 integrates, and half
* their difference is integrated on 1 pF by current-controlled sources (1 mV a fC), because the printed points
* miss the charge of each toggle. A positive input draws current out of sump, so the charge is taken from sumn to
* sump and grows with the input. copies.spice, which the model bench writes, holds the instances and the transient.
.option rshunt=1e10 klu
vss vss 0 0
vsupply vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vvcm vcmsrc 0 {vdd*55/120}
vvcmg vcmgsrc 0 {vdd*61.25/120}
vcmin incm 0 0.17

* CHOP PHASES AND RESET
* CLK falls at -0.3 ns and rises at 24.7 ns, every 50 ns. The phases toggle 0.6 ns after each rise with 0.4 ns
* between them, ch2 holding from the operating point. The integrators are held in reset at the operating point and
* released 1.2 ns after the CLK fall, as in the readout, so the first toggle comes half a period later. A release
* one period later, after a toggle in reset, moved the 24 residuals by 0.02 uV rms (tt, schematic) and took a
* fifth longer. Phases and reset reach each copy through 100 ohm and 40 fF of its own.
vch1 ch1 0 pulse(0 {vdd} 25.4n 200p 200p 49.6n 100n)
vch2 ch2 0 pulse({vdd} 0 25n 200p 200p 50.4n 100n)
vrst rst 0 pwl(0 {vdd} 0.8n {vdd} 0.95n 0)
vrstb rstb 0 pwl(0 0 0.8n 0 0.95n {vdd})

.subckt chopped_copy vdd vss incm vcmsrc vcmgsrc en enb ch1 ch2 rst rstb
* BIAS
* 10 uA sinks of 1.4 Mohm, and vcm and vcmg behind the divider's 30 kohm and their own capacitors.
isg igm vss 10u
rsg igm vss 1.4meg
isi iint1 vss 10u
rsi iint1 vss 1.4meg
rcm vcmsrc vcm 30k
ccm vcm vss 1.35p
rcg vcmgsrc vcmg 30k
ccg vcmg vss 0.34p

* INPUT
* The bridge's common mode through 600 ohm and 45 fF a side, as the selected cell and its sense line present it.
xrsp incm sp vss rppd w=0.5u l=0.9u
xrsn incm sn vss rppd w=0.5u l=0.9u
cw_sp sp vss 45f
cw_sn sn vss 45f

* CONTROLS
rch1 ch1 c1 100
rch2 ch2 c2 100
rrst rst r1 100
rrstb rstb r2 100
cw_c1 c1 vss 40f
cw_c2 c2 vss 40f
cw_r1 r1 vss 40f
cw_r2 r2 vss 40f

* FRONT END
xchi vss sp sn gip gin c1 c2 chopper w=4u l=0.13u
xgm vdd vss gip gin gop gon sump sumn igm vcmg en enb gm_fc
xcho vss gop gon op on c1 c2 chopper w=2u l=0.3u
vsensp op sump 0
vsensn on sumn 0
xint1 vdd vss sump sumn x1p x1n iint1 vcm r1 r2 en enb int1

* LOADS
* X1 carries int2's sampling capacitor, the comparator gates and their wiring.
cl_x1p x1p vss 150f
cl_x1n x1n vss 150f
* Wire loads as in levels/readout.spice.
cw_sump sump vss 5f
cw_sumn sumn vss 5f
cw_gip gip vss 5f
cw_gin gin vss 5f
cw_gop gop vss 5f
cw_gon gon vss 5f

* DIFFERENTIAL CHARGE
fchargep charge 0 vsensp 0.5
fchargen 0 charge vsensn 0.5
ccharge charge 0 1p
.ends chopped_copy

.include copies.spice

.end
