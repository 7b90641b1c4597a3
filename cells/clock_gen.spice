.subckt clock_gen vdd vss clk en_in en enb p1 p1b p2 p2b ck lclk lrstb chop ch1 ch2
* ENABLE BUFFERS
xpeni en_in_b en_in vdd vdd sg13_lv_pmos w=0.5u l=0.13u       ; drives only the two en buffer gates
xneni en_in_b en_in vss vss sg13_lv_nmos w=0.3u l=0.13u       ; small, off in power-down
xpen en_stack en_in_b vdd vdd sg13_lv_pmos w=4u l=0.18u       ; pair in series charges about 0.2 pF of switch gates in 1 ns
xpen2 en en_in_b en_stack vdd sg13_lv_pmos w=4u l=0.18u       ; off in power-down, 0.18 um long and stacked for leakage
xnen en en_in_b vss vss sg13_lv_nmos w=2u l=0.13u             ; pulls en low within 1 ns
xpenb enb en vdd vdd sg13_lv_pmos w=4u l=0.13u                ; turns the logic header off within 2 ns
xnenb enb en enb_stack vss sg13_lv_nmos w=4u l=0.13u          ; pair in series turns the 1 pF header gate on in about 1 ns
xnenb2 enb_stack en vss vss sg13_lv_nmos w=4u l=0.13u         ; off in power-down, stacked for leakage

* RESET RELEASE
* lrstb = NOR(enb, delayed enb), so it falls with enb and rises only once the slow copy has fallen.
xprs reset_slow enb vdd vdd sg13_lv_pmos w=0.3u l=1u          ; weak pull-up, with the capacitor gives about 2 ns after enb falls
xnrs reset_slow enb vss vss sg13_lv_nmos w=0.3u l=0.13u       ; fast discharge when enb rises
xcrs reset_slow vss cap_cmim w=4u l=4u                         ; 24 fF load for the release delay
xprd reset_late reset_slow vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; drives one NOR input
xnrd reset_late reset_slow vss vss sg13_lv_nmos w=0.3u l=0.13u   ; small, off in power-down
xprr reset_stack enb vdd vdd sg13_lv_pmos w=1u l=0.13u        ; NOR pull-up pair, both off in power-down
xprr2 lrstb reset_late reset_stack vdd sg13_lv_pmos w=1u l=0.13u   ; 20 fF of reset input in under 1 ns
xnrr lrstb enb vss vss sg13_lv_nmos w=0.5u l=0.13u            ; asserts the logic reset within 1 ns of enb
xnrr2 lrstb reset_late vss vss sg13_lv_nmos w=0.5u l=0.13u    ; matches the other pull-down

* CLOCK GATING
* The en device sits next to the output, so a running CLK cannot pump the stack node in power-down.
xpg clock_n clk vdd vdd sg13_lv_pmos w=1u l=0.13u             ; sharp edges into both phase paths
xpg2 clock_n en vdd vdd sg13_lv_pmos w=0.5u l=0.13u           ; static, holds clock_n high in power-down
xng clock_n en clock_n_stack vss sg13_lv_nmos w=1u l=0.13u    ; series pair matches the pull-up
xng2 clock_n_stack clk vss vss sg13_lv_nmos w=1u l=0.13u      ; series pair matches the pull-up
xph clock_p clock_n vdd vdd sg13_lv_pmos w=1u l=0.13u         ; same strength as the first gate
xph2 clock_p en vdd vdd sg13_lv_pmos w=0.5u l=0.13u           ; static, holds clock_p high in power-down
xnh clock_p en clock_p_stack vss sg13_lv_nmos w=1u l=0.13u    ; series pair matches the pull-up
xnh2 clock_p_stack clock_n vss vss sg13_lv_nmos w=1u l=0.13u  ; series pair matches the pull-up

* NON-OVERLAP
xpa p1_stack p2_fb vdd vdd sg13_lv_pmos w=2u l=0.18u          ; one of the pair is off in power-down, 0.18 um cuts its leakage 3x
xpa2 p1_int clock_n p1_stack vdd sg13_lv_pmos w=2u l=0.18u    ; series pair drives the two phase 1 inverters
xna p1_int clock_n vss vss sg13_lv_nmos w=0.5u l=0.13u        ; ends phase 1 quickly at the CLK fall
xna2 p1_int p2_fb vss vss sg13_lv_nmos w=0.5u l=0.13u         ; holds phase 1 off while phase 2 is high
xpb p2_stack p1_fb vdd vdd sg13_lv_pmos w=2u l=0.18u          ; as for phase 1
xpb2 p2_int clock_p p2_stack vdd sg13_lv_pmos w=2u l=0.18u    ; as for phase 1
xnb p2_int clock_p vss vss sg13_lv_nmos w=0.5u l=0.13u        ; ends phase 2 quickly at the CLK rise
xnb2 p2_int p1_fb vss vss sg13_lv_nmos w=0.5u l=0.13u         ; holds phase 2 off while phase 1 is high

* PHASE 1 DRIVERS
xpp1b p1b p1_int vdd vdd sg13_lv_pmos w=3u l=0.13u            ; 150 fF of switch gates and wire in about 0.5 ns
xnp1b p1b p1_int p1b_stack vss sg13_lv_nmos w=3u l=0.13u      ; pair in series for the same edge, off in power-down
xnp1b2 p1b_stack p1_int vss vss sg13_lv_nmos w=3u l=0.13u     ; second of the stacked pair
xpm1 p1_mid p1_int vdd vdd sg13_lv_pmos w=1u l=0.13u          ; drives the p1 output stage
xnm1 p1_mid p1_int vss vss sg13_lv_nmos w=0.5u l=0.13u        ; small, off in power-down
xpp1 p1_pstack p1_mid vdd vdd sg13_lv_pmos w=5u l=0.18u       ; pair in series, 150 fF in about 0.6 ns
xpp12 p1 p1_mid p1_pstack vdd sg13_lv_pmos w=5u l=0.18u       ; off in power-down, 0.18 um long and stacked for leakage
xnp1 p1 p1_mid vss vss sg13_lv_nmos w=1.5u l=0.13u            ; 150 fF in about 0.3 ns, ends the DAC pulse sharply

* PHASE 2 DRIVERS
xpp2b p2b p2_int vdd vdd sg13_lv_pmos w=3u l=0.13u            ; as for p1b
xnp2b p2b p2_int p2b_stack vss sg13_lv_nmos w=3u l=0.13u      ; as for p1b
xnp2b2 p2b_stack p2_int vss vss sg13_lv_nmos w=3u l=0.13u     ; as for p1b
xpm2 p2_mid p2_int vdd vdd sg13_lv_pmos w=1u l=0.13u          ; as for phase 1
xnm2 p2_mid p2_int vss vss sg13_lv_nmos w=0.5u l=0.13u        ; as for phase 1
xpp2 p2_pstack p2_mid vdd vdd sg13_lv_pmos w=5u l=0.18u       ; as for p1
xpp22 p2 p2_mid p2_pstack vdd sg13_lv_pmos w=5u l=0.18u       ; as for p1
xnp2 p2 p2_mid vss vss sg13_lv_nmos w=1.5u l=0.13u            ; as for p1

* FEEDBACK DELAYS
* The slow rise of the first inverter sets the gap between one phase falling and the other rising.
xpf1 p1_late p1 vdd vdd sg13_lv_pmos w=0.3u l=0.6u            ; weak pull-up, 0.4 ns of non-overlap at ff_hot
xnf1 p1_late p1 vss vss sg13_lv_nmos w=0.3u l=0.13u           ; small, off in power-down
xpf12 p1_fb p1_late vdd vdd sg13_lv_pmos w=0.5u l=0.18u       ; off in power-down, 0.18 um for leakage
xnf12 p1_fb p1_late vss vss sg13_lv_nmos w=0.3u l=0.13u       ; drives two NOR gates
xpf2 p2_late p2 vdd vdd sg13_lv_pmos w=0.3u l=0.6u            ; as for phase 1
xnf2 p2_late p2 vss vss sg13_lv_nmos w=0.3u l=0.13u           ; as for phase 1
xpf22 p2_fb p2_late vdd vdd sg13_lv_pmos w=0.5u l=0.18u       ; as for phase 1
xnf22 p2_fb p2_late vss vss sg13_lv_nmos w=0.3u l=0.13u       ; as for phase 1

* COMPARATOR CLOCK
xpc1 ck_a clock_p vdd vdd sg13_lv_pmos w=0.5u l=0.18u         ; off in power-down, 0.18 um for leakage
xnc1 ck_a clock_p vss vss sg13_lv_nmos w=0.3u l=0.13u         ; first of a 1:2:6 taper
xpc2 ck_b ck_a vdd vdd sg13_lv_pmos w=1u l=0.13u              ; second of the taper
xnc2 ck_b ck_a vss vss sg13_lv_nmos w=0.5u l=0.13u            ; small, off in power-down
xpc3 ck_stack ck_b vdd vdd sg13_lv_pmos w=3u l=0.18u          ; pair in series, 50 fF of StrongARM clock in 0.3 ns
xpc32 ck ck_b ck_stack vdd sg13_lv_pmos w=3u l=0.18u          ; off in power-down, 0.18 um long and stacked for leakage
xnc3 ck ck_b vss vss sg13_lv_nmos w=1u l=0.13u                ; resets both comparators within 0.3 ns

* LOGIC CLOCK
xpl1 lclk_a clock_n vdd vdd sg13_lv_pmos w=0.5u l=0.18u       ; off in power-down, 0.18 um for leakage
xnl1 lclk_a clock_n vss vss sg13_lv_nmos w=0.3u l=0.13u       ; first of a 1:2:6 taper
xpl2 lclk_b lclk_a vdd vdd sg13_lv_pmos w=1u l=0.13u          ; second of the taper
xnl2 lclk_b lclk_a vss vss sg13_lv_nmos w=0.5u l=0.13u        ; small, off in power-down
xpl3 lclk_stack lclk_b vdd vdd sg13_lv_pmos w=3u l=0.18u      ; pair in series, drives the clock tree input
xpl32 lclk lclk_b lclk_stack vdd sg13_lv_pmos w=3u l=0.18u    ; off in power-down, 0.18 um long and stacked for leakage
xnl3 lclk lclk_b vss vss sg13_lv_nmos w=1u l=0.13u            ; holds lclk low while the logic is off

* CHOP MODE LATCH
* Transparent while en is low, so CHOP is taken at the EN rise and held while the readout runs.
xpmi mode_in_stack chop vdd vdd sg13_lv_pmos w=0.5u l=0.18u      ; clocked input inverter, 0.18 um for leakage
xpmi2 mode_n en mode_in_stack vdd sg13_lv_pmos w=0.5u l=0.18u    ; on in power-down
xnmi2 mode_n enb mode_in_nstack vss sg13_lv_nmos w=0.3u l=0.13u  ; on in power-down
xnmi mode_in_nstack chop vss vss sg13_lv_nmos w=0.3u l=0.13u     ; small, drives one inverter
xpmo mode mode_n vdd vdd sg13_lv_pmos w=0.5u l=0.18u             ; 0.18 um for leakage
xnmo mode mode_n vss vss sg13_lv_nmos w=0.3u l=0.13u             ; small, drives the run gate and the keeper
xpmk mode_k_stack mode vdd vdd sg13_lv_pmos w=0.3u l=0.18u       ; keeper, off in power-down
xpmk2 mode_n enb mode_k_stack vdd sg13_lv_pmos w=0.3u l=0.18u    ; keeper, on while en is high
xnmk2 mode_n en mode_k_nstack vss sg13_lv_nmos w=0.3u l=0.13u    ; keeper, on while en is high
xnmk mode_k_nstack mode vss vss sg13_lv_nmos w=0.3u l=0.13u      ; keeper, off in power-down

* RUN GATE
xprn run_b en vdd vdd sg13_lv_pmos w=0.5u l=0.13u                ; run_b = NAND(en, mode), on in power-down
xprm run_b mode vdd vdd sg13_lv_pmos w=0.5u l=0.13u              ; no voltage across it in power-down
xnrn run_b en run_stack vss sg13_lv_nmos w=0.5u l=0.13u          ; off in power-down, stacked for leakage
xnrm run_stack mode vss vss sg13_lv_nmos w=0.5u l=0.13u          ; series pair, three small gates of load
xpru run run_b vdd vdd sg13_lv_pmos w=0.5u l=0.18u               ; off in power-down, 0.18 um for leakage
xnru run run_b vss vss sg13_lv_nmos w=0.3u l=0.13u               ; small, two keeper gates of load

* DIVIDER CLOCK
* clock_d is the local inverse of clock_n, so the divider rests in its CLK-low state in power-down.
xpdc clock_d clock_n vdd vdd sg13_lv_pmos w=1u l=0.18u           ; off in power-down, 0.18 um for leakage
xndc clock_d clock_n vss vss sg13_lv_nmos w=0.8u l=0.13u         ; four clocked gates, 0.1 ns behind clock_n at ss_cold

* DIVIDE BY TWO
* Built from clocked gates, not transmission gates. A skew between clock_n and clock_d then opens only the
* pull-ups, or only the pull-downs, of both stages at once, and no toggle can pass through both. The master
* and the slave's keeper take run, so the divider rests with q low (ch1) in power-down and with chopping off.
xpdm master_stack run_b vdd vdd sg13_lv_pmos w=0.5u l=0.18u      ; master = NOR(q, run_b), clocked, 0.18 um for leakage
xpdm2 master_qstack q master_stack vdd sg13_lv_pmos w=0.5u l=0.18u  ; three in series, the master has half a period
xpdm3 master clock_d master_qstack vdd sg13_lv_pmos w=0.5u l=0.18u  ; clock device next to the output
xndm3 master clock_n master_nstack vss sg13_lv_nmos w=0.3u l=0.13u  ; clock device next to the output
xndm master_nstack q vss vss sg13_lv_nmos w=0.3u l=0.13u         ; small, the master has half a period
xndm2 master_nstack run_b vss vss sg13_lv_nmos w=0.3u l=0.13u    ; holds the master low in reset
xpmb master_b master vdd vdd sg13_lv_pmos w=0.5u l=0.18u         ; 0.18 um for leakage
xnmb master_b master vss vss sg13_lv_nmos w=0.3u l=0.13u         ; small, off in power-down
xpmh master_h_stack master_b vdd vdd sg13_lv_pmos w=0.3u l=0.18u    ; master keeper, while CLK is high
xpmh2 master clock_n master_h_stack vdd sg13_lv_pmos w=0.3u l=0.18u ; master keeper, off in power-down
xnmh2 master clock_d master_h_nstack vss sg13_lv_nmos w=0.3u l=0.13u   ; master keeper, off in power-down
xnmh master_h_nstack master_b vss vss sg13_lv_nmos w=0.3u l=0.13u   ; master keeper
xpds slave_stack master vdd vdd sg13_lv_pmos w=2u l=0.13u        ; slave, opens at the clock_n fall for an early toggle
xpds2 slave clock_n slave_stack vdd sg13_lv_pmos w=2u l=0.13u    ; clock device next to the output
xnds2 slave clock_d slave_nstack vss sg13_lv_nmos w=1u l=0.13u   ; clock device next to the output, off in power-down
xnds slave_nstack master vss vss sg13_lv_nmos w=1u l=0.13u       ; about 10 fF of slave in 0.1 ns
xpsh slave_h_pstack q vdd vdd sg13_lv_pmos w=0.5u l=0.18u        ; slave keeper = NAND(q, run) while CLK is low
xpsh2 slave_h_pstack run vdd vdd sg13_lv_pmos w=0.5u l=0.18u     ; sets the slave, and so q low, in reset
xpsh3 slave clock_d slave_h_pstack vdd sg13_lv_pmos w=0.5u l=0.18u  ; clock device next to the output
xnsh3 slave clock_n slave_h_stack vss sg13_lv_nmos w=0.3u l=0.13u   ; clock device next to the output
xnsh slave_h_stack q slave_h_rstack vss sg13_lv_nmos w=0.3u l=0.13u ; keeper, off in power-down
xnsh2 slave_h_rstack run vss vss sg13_lv_nmos w=0.3u l=0.13u     ; keeper, off in power-down
xpq q slave vdd vdd sg13_lv_pmos w=0.5u l=0.18u                  ; q rises off the critical path, 0.18 um for leakage
xnq q slave vss vss sg13_lv_nmos w=0.5u l=0.13u                  ; ends ch2 quickly

* CHOP PHASE GATES
* Each phase waits for the other's enb-gated inverse, so the switch sets break before they make. The en
* devices put two off devices in each pull-down in power-down.
xpcg1 ch1_b slave vdd vdd sg13_lv_pmos w=2u l=0.13u              ; ch1 follows the slave, ends ch1 quickly
xpcg12 ch1_b ch2_off vdd vdd sg13_lv_pmos w=1u l=0.13u           ; on in power-down
xpcg13 ch1_b en vdd vdd sg13_lv_pmos w=0.5u l=0.13u              ; on in power-down
xncg1 ch1_b slave ch1_b_stack vss sg13_lv_nmos w=1.5u l=0.13u    ; three in series, the driver gate in 0.2 ns at ss_cold
xncg12 ch1_b_stack ch2_off ch1_b_estack vss sg13_lv_nmos w=1.5u l=0.13u   ; off in power-down
xncg13 ch1_b_estack en vss vss sg13_lv_nmos w=1.5u l=0.13u       ; off in power-down
xpcg2 ch2_b q vdd vdd sg13_lv_pmos w=2u l=0.13u                  ; ch2 follows q, as for ch1
xpcg22 ch2_b ch1_off vdd vdd sg13_lv_pmos w=1u l=0.13u           ; as for ch1
xpcg23 ch2_b en vdd vdd sg13_lv_pmos w=0.5u l=0.13u              ; as for ch1
xncg2 ch2_b q ch2_b_stack vss sg13_lv_nmos w=1.5u l=0.13u        ; as for ch1
xncg22 ch2_b_stack ch1_off ch2_b_estack vss sg13_lv_nmos w=1.5u l=0.13u   ; as for ch1
xncg23 ch2_b_estack en vss vss sg13_lv_nmos w=1.5u l=0.13u       ; as for ch1

* CHOP DRIVERS
* One enb header serves both pull-ups, since the phases never rise together. It is on whenever en is high,
* so the phase gates drive only the inner devices.
xpchh ch_pstack enb vdd vdd sg13_lv_pmos w=8u l=0.18u            ; off in power-down, 0.18 um long and stacked for leakage
xpch1 ch1 ch1_b ch_pstack vdd sg13_lv_pmos w=8u l=0.18u          ; pair in series, both choppers and wire in 0.3 ns at ss_cold
xnch1 ch1 ch1_b vss vss sg13_lv_nmos w=3u l=0.13u                ; falls faster than the other phase rises
xpch2 ch2 ch2_b ch_pstack vdd sg13_lv_pmos w=8u l=0.18u          ; as for ch1
xnch2 ch2 ch2_b vss vss sg13_lv_nmos w=3u l=0.13u                ; as for ch1

* CHOP FEEDBACK
* The weak rise of each inverse sets most of the gap, 0.25 ns at ff_hot and 0.6 ns at ss_cold.
xpo1 ch1_off_stack enb vdd vdd sg13_lv_pmos w=0.5u l=0.18u       ; ch1_off = NOR(ch1, enb), off in power-down
xpo12 ch1_off ch1 ch1_off_stack vdd sg13_lv_pmos w=0.5u l=0.18u  ; weak, in series with the enb device
xno1 ch1_off ch1 vss vss sg13_lv_nmos w=0.5u l=0.13u             ; blocks ch2 at once when ch1 rises
xno12 ch1_off enb vss vss sg13_lv_nmos w=0.3u l=0.13u            ; holds ch2 off in power-down
xpo2 ch2_off_stack enb vdd vdd sg13_lv_pmos w=0.5u l=0.18u       ; as for ch1
xpo22 ch2_off ch2 ch2_off_stack vdd sg13_lv_pmos w=0.5u l=0.18u  ; as for ch1
xno2 ch2_off ch2 vss vss sg13_lv_nmos w=0.5u l=0.13u             ; as for ch1
xno22 ch2_off enb vss vss sg13_lv_nmos w=0.3u l=0.13u            ; as for ch1
.ends clock_gen
