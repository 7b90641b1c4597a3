.subckt column_source vdd vss top icol en enb
* reference branch, low-voltage cascode biased by one resistor
xm1 a pb s1 vdd sg13_lv_pmos w=8u l=1u                  ; 10 uA unit of MPB, wide for a low Vsg at ss_cold
xs1 s1 enb vdd vdd sg13_lv_pmos w=0.8u l=0.13u           ; series cut-off, 1/25 of the output switch
xm2 pb icol a vdd sg13_lv_pmos w=8u l=0.5u                 ; cascode unit
xrb pb icol vss rhigh w=0.5u l=4.5u                        ; 15 kohm: 0.15 V between gates keeps xm1 saturated
* MPB
xmo b pb so vdd sg13_lv_pmos w=8u l=1u m=25              ; 250 uA into TOP, 25 units
xso so enb vdd vdd sg13_lv_pmos w=20u l=0.13u            ; series cut-off, under 20 mV at 250 uA
xmc top icol b vdd sg13_lv_pmos w=8u l=0.5u m=25           ; cascode, keeps the bridge current flat against TOP

* power-down
xppb pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u           ; gates to VDD in power-down
xppc icol en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
.ends column_source
