.subckt row_driver vdd vss sel row
* INPUT INVERTER
xpin row_b sel vdd vdd sg13_lv_pmos w=2u l=0.13u              ; charges the output gates in about 0.3 ns
xnin row_b sel stack_in vss sg13_lv_nmos w=1u l=0.13u         ; pair in series, off while the row is low
xnin2 stack_in sel vss vss sg13_lv_nmos w=1u l=0.13u          ; second of the stacked pair

* ROW LINE DRIVER
xpout stack_out row_b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2    ; pair in series raises the 1.2 pF row in 2.4 ns at ss_cold
xpout2 row row_b stack_out vdd sg13_lv_pmos w=12u l=0.13u ng=2   ; stacked, 13 nA off leakage at ff_hot
xnout row row_b vss vss sg13_lv_nmos w=4u l=0.13u                ; fall within 1.4 ns at ss_cold, holds the footers off
.ends row_driver
