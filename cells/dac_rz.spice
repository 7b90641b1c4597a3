.subckt dac_rz vdd vss sump sumn up dn p1 idac vcm en enb
* bias from idac
xmpd idac idac pt vdd sg13_lv_pmos w=0.8u l=2u m=10         ; diode for the 10 uA from bias_gen, ten units of the source device
xspd pt enb vdd vdd sg13_lv_pmos w=2u l=0.13u            ; series cut-off
xppb idac en vdd vdd sg13_lv_pmos w=0.5u l=0.13u           ; pulls the PMOS gates to VDD in power-down
xmpr nr idac ptr vdd sg13_lv_pmos w=0.8u l=2u m=2          ; 2 uA reference for the sink
xspr ptr enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u         ; series cut-off
xmnd nr nr nsr vss sg13_lv_nmos w=0.4u l=2u m=2          ; NMOS diode, two units of the sink device
xsnd nsr en vss vss sg13_lv_nmos w=0.5u l=0.13u          ; series cut-off
xpnr nr enb vss vss sg13_lv_nmos w=0.5u l=0.13u          ; holds the sink gate low in power-down

* unit source and sink
xms src idac pts vdd sg13_lv_pmos w=0.8u l=2u              ; 1 uA source, long for matching to the diode
xsps pts enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u         ; series cut-off
xmk snk nr nsk vss sg13_lv_nmos w=0.4u l=2u              ; 1 uA sink
xsnk nsk en vss vss sg13_lv_nmos w=0.5u l=0.13u          ; series cut-off

* steering logic
xiu upb up vdd vss inv_dac
xid dnb dn vdd vss inv_dac
xna ab p1 up dnb vdd vss nand3_dac
xnb bb p1 dn upb vdd vss nand3_dac
xia a ab vdd vss inv_dac
xib b bb vdd vss inv_dac
xnd dp ab bb vdd vss nand2_dac
xidp dn_ dp vdd vss inv_dac

* steering switches
xsa sump ab src vdd sg13_lv_pmos w=0.3u l=0.13u          ; UP: source into SUMP; small for little charge injection
xsb sumn bb src vdd sg13_lv_pmos w=0.3u l=0.13u          ; DN: source into SUMN
xsd vcm dp src vdd sg13_lv_pmos w=0.3u l=0.13u           ; idle: source into the dump
xka sumn a snk vss sg13_lv_nmos w=0.3u l=0.13u           ; UP: sink from SUMN
xkb sump b snk vss sg13_lv_nmos w=0.3u l=0.13u           ; DN: sink from SUMP
xkd vcm dn_ snk vss sg13_lv_nmos w=0.3u l=0.13u          ; idle: sink from the dump
.ends dac_rz

.subckt inv_dac y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.45u l=0.13u              ; drives switch gates only
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u               ; minimum, half the PMOS strength is enough here
.ends inv_dac

.subckt nand2_dac y a b vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xna y a n1 vss sg13_lv_nmos w=0.45u l=0.13u              ; stacked pair, wider for the same pull-down
xnb n1 b vss vss sg13_lv_nmos w=0.45u l=0.13u
.ends nand2_dac

.subckt nand3_dac y a b c vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xpc y c vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xna y a n1 vss sg13_lv_nmos w=0.6u l=0.13u               ; three in series
xnb n1 b n2 vss sg13_lv_nmos w=0.6u l=0.13u
xnc n2 c vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends nand3_dac
