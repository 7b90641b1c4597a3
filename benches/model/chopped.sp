model chopped: residual offset of many chopped Gm copies, each with its own mismatch draw
* Each copy is the readout's input chopper, Gm and output chopper, fed its bias as bias_gen delivers it (10 uA of
* 1.4 Mohm). Its inputs sit at the bridge's common mode through 600 ohm and 45 fF a side, as the selected cell and
* its sense line present them, and a 0 V source across its summing nodes stands for int1's virtual ground, so the
* source's current is the copy's differential output current. A current-controlled source integrates it on 1 pF,
* so that the charge comes from the simulator's own integration and not from the printed points (1 mV a fC). The
* chop phases have clock_gen's edges and gap and reach each copy through 100 ohm of its own. copies.spice, which
* the model bench writes, holds the instances and the transient.
.option rshunt=1e10 klu
vss vss 0 0
vsupply vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vvcm vcm 0 {vdd*61.25/120}
vcmin incm 0 0.17

* CHOP PHASES
* Toggles every 50 ns, break before make by 0.4 ns, the first at 25 ns.
vch1 ch1 0 pulse(0 {vdd} 25.4n 200p 200p 49.6n 100n)
vch2 ch2 0 pulse(0 {vdd} 75.4n 200p 200p 49.6n 100n)

.subckt chopped_copy vdd vss incm vcm en enb ch1 ch2
isg igm vss 10u
rsg igm vss 1.4meg
xrsp incm sp vss rppd w=0.5u l=0.9u
xrsn incm sn vss rppd w=0.5u l=0.9u
cw_sp sp vss 45f
cw_sn sn vss 45f
rch1 ch1 c1 100
rch2 ch2 c2 100
cw_c1 c1 vss 40f
cw_c2 c2 vss 40f
xchi vss sp sn gip gin c1 c2 chopper w=4u l=0.13u
xgm vdd vss gip gin gop gon sump sumn igm vcm en enb gm_fc
xcho vss gop gon sump sumn c1 c2 chopper w=2u l=0.3u
vnull sump sumn 0
fcharge 0 charge vnull 1
ccharge charge 0 1p
.ends chopped_copy

.include copies.spice

.end
