.subckt clock_gen vdd vss clk en_in en enb p1 p1b p2 p2b ck lclk lrstb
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
.ends clock_gen
