.subckt strongarm vdd vss ck inp inn kp kn tp tn out outb en
* CLOCKED TAIL
xmck tail ck foot vss sg13_lv_nmos w=8u l=0.13u            ; 0.3 mA peak at the start of evaluation
xmen foot en vss vss sg13_lv_nmos w=4u l=0.13u             ; stacked under the clock device, 8 nA off at ff_hot

* INPUT PAIRS
xm1 di inp tail vss sg13_lv_nmos w=4u l=0.5u               ; X2 pair, L 0.5u for a low threshold at 0.5 V
xm2 dj inn tail vss sg13_lv_nmos w=4u l=0.5u               ; pairs with xm1
xm1k di kp tail vss sg13_lv_nmos w=4u l=0.5u               ; X1 pair, same size for k = 1
xm2k dj kn tail vss sg13_lv_nmos w=4u l=0.5u               ; pairs with xm1k
xmtn di tn tail vss sg13_lv_nmos w=2.2u l=0.5u             ; threshold pair, tp on the far side
xmtp dj tp tail vss sg13_lv_nmos w=2.2u l=0.5u             ; pairs with xmtn
* The threshold pair is 0.55 of the X2 pair rather than 0.5, because its 50 mV input compresses
* its share of the current. This gives 25 mV within 1 mV at every corner.

* LATCH
xm3 xa xb di vss sg13_lv_nmos w=2u l=0.3u                  ; L 0.3u for a low threshold at 1.08 V supply
xm4 xb xa dj vss sg13_lv_nmos w=2u l=0.3u                  ; pairs with xm3
xm5 xa xb vdd vdd sg13_lv_pmos w=2u l=0.13u                ; matches the NMOS pull-down
xm6 xb xa vdd vdd sg13_lv_pmos w=2u l=0.13u                ; pairs with xm5

* RESET
xr1 di ck vdd vdd sg13_lv_pmos w=1u l=0.13u                ; precharge within the 25 ns of ck low
xr2 dj ck vdd vdd sg13_lv_pmos w=1u l=0.13u                ; same as xr1
xr3 xa ck vdd vdd sg13_lv_pmos w=1u l=0.13u                ; same as xr1
xr4 xb ck vdd vdd sg13_lv_pmos w=1u l=0.13u                ; same as xr1
xr5 xa en vdd vdd sg13_lv_pmos w=0.5u l=0.13u              ; holds the latch in reset while disabled, whatever ck does
xr6 xb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u              ; pairs with xr5

* OUTPUT BUFFERS
* Inverters give both latch nodes the same load whatever the stored bit. Driving the SR latch gates
* directly made the comparator favour its last decision by 14 mV.
xia ia xa vdd vdd sg13_lv_pmos w=1u l=0.13u                ; small load on the latch
xna ia xa vss vss sg13_lv_nmos w=0.5u l=0.13u              ; small load on the latch
xib ib xb vdd vdd sg13_lv_pmos w=1u l=0.13u                ; pairs with xia
xnb ib xb vss vss sg13_lv_nmos w=0.5u l=0.13u              ; pairs with xna

* SR LATCH
xl1 out ib l1 vdd sg13_lv_pmos w=1u l=0.13u                ; minimum logic, stacked PMOS doubled
xl2 l1 outb vdd vdd sg13_lv_pmos w=1u l=0.13u              ; same as xl1
xl3 out ib vss vss sg13_lv_nmos w=0.5u l=0.13u             ; minimum logic
xl4 out outb vss vss sg13_lv_nmos w=0.5u l=0.13u           ; minimum logic
xl5 outb ia l2 vdd sg13_lv_pmos w=1u l=0.13u               ; pairs with xl1
xl6 l2 out vdd vdd sg13_lv_pmos w=1u l=0.13u               ; pairs with xl2
xl7 outb ia vss vss sg13_lv_nmos w=0.5u l=0.13u            ; pairs with xl3
xl8 outb out vss vss sg13_lv_nmos w=0.5u l=0.13u           ; pairs with xl4
xl9 outb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u            ; sets out low in power-down, where both latch inputs are low
xl10 out vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u           ; always off, gives out the same drain load as xl9
.ends strongarm
