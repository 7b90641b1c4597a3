* SUPPLIES
* Every node gets 10 Gohm to ground (at most 0.13 nA). In power-down X1, X2, the summing nodes and int2's plates
* sit between off devices with no DC path, and without it the operating point is found only by source stepping.
* 1 Tohm was too weak for the extracted front end at ss_cold.
* The column decks run the trapezoidal rule on KLU: on a 2.5 us cut with the extracted front end that took 294 s
* against 380 s with gear on KLU, which column_word's 30 minutes need. No column deck runs .noise.
* reltol = 2e-3: a 3 us cut of the chopped column took 6.4 minutes against 8.0 with the default, with the same
* votes and dV to 0.1 uV.
.option rshunt=1e10 klu method=trap reltol=2e-3
* vdd feeds the column's own circuits, vddr the row drivers, which 16 columns share.
vss vss 0 0
vsupply vdd 0 {vdd}
vrowsupply vddr 0 {vdd}

* STIMULUS
* The system's bias source and clock, each behind a real output resistance, with 200 ps edges. The bias source
* is a cascoded mirror of 20 Mohm and 0.5 pF, with 0.3 pF of line to the macro.
ibias vdd ibias 10u
rbias vdd ibias 20meg
cbias vdd ibias 0.5p
cw_ibias ibias vss 0.3p
vclock clk_src 0 pulse(0 {vdd} 0 200p 200p 24.8n 50n)
rclock clk_src clk 100
ven en_src 0 pwl(0 0 {t_en} 0 {t_en + 1n} {vdd})
ren en_src en_in 200
* CHOP comes from the deck, which sets chop_mode.

* COLUMN UNDER TEST
.include ../levels/readout.spice
.include ../levels/column.spice
xcol vdd vss vddr ibias clk en_in chop sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 rst_in rstb_in up dn lclk lrstb en enb spl snl top column dl0={dl0} dl1={dl1} dl2={dl2} dl3={dl3} dl4={dl4} dl5={dl5} dl6={dl6} dl7={dl7} dl8={dl8} dl9={dl9} dl10={dl10} dl11={dl11} dl12={dl12} dl13={dl13} dl14={dl14} dl15={dl15} dl16={dl16} dl17={dl17} dl18={dl18} dl19={dl19}

* CONTROL LOGIC
* The RTL runs in Icarus, from the image that the deck's model card ctrl names. Its inputs are sampled from the column's logic clock, reset release and latched decisions.
* Its outputs reach the row and reset drivers. Its key bits go to bench nodes that only the measurement reads; the
* logic's header and output clamps are simulated in the powerdown bench.
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model logic_inv d_inverter rise_delay=100p fall_delay=100p
ain [dn up lrstb lclk] [dn_d up_d rstn_d clk_d] logic_in
actrl [dn_d up_d rstn_d clk_d] [kv_d rst_d sel19_d sel18_d sel17_d sel16_d sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d key19_d key18_d key17_d key16_d key15_d key14_d key13_d key12_d key11_d key10_d key9_d key8_d key7_d key6_d key5_d key4_d key3_d key2_d key1_d key0_d] ctrl
arstb rst_d rstb_d logic_inv
aout [kv_d rst_d sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d sel8_d sel9_d sel10_d sel11_d sel12_d sel13_d sel14_d sel15_d sel16_d sel17_d sel18_d sel19_d rstb_d key0_d key1_d key2_d key3_d key4_d key5_d key6_d key7_d key8_d key9_d key10_d key11_d key12_d key13_d key14_d key15_d key16_d key17_d key18_d key19_d] [kv rst_in sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 rstb_in key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15 key16 key17 key18 key19] logic_out
