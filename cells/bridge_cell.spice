.subckt bridge_cell top spl snl row vss dl=0
* bridge arms
xr1 top sp vss rppd w=0.5u l={2u+dl} b=0 m=1      ; w 0.5u l 2u: 1.17 kohm a leg, 0.29 V at 250 uA; dl skews one leg for test cells
xr2 sp foot vss rppd w=0.5u l=2u b=0 m=1                 ; same as xr1 without the test skew
xr3 top sn vss rppd w=0.5u l=2u b=0 m=1
xr4 sn foot vss rppd w=0.5u l=2u b=0 m=1

* footer and sense pass gates
xmf foot row vss vss sg13_lv_nmos w=20u l=0.13u ng=4   ; 250 uA at under 30 mV drop with ROW at 1.08 V
xmp sp row spl vss sg13_lv_nmos w=1u l=0.13u           ; carries only the Gm gate current
xmn sn row snl vss sg13_lv_nmos w=1u l=0.13u             ; as xmp
.ends bridge_cell
