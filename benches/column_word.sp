column_word: all 20 cells of one column converted in turn, whole readout on transistors with the logic co-simulated
* Every cell is at least 1 mV but the 0.5 mV pair in rows 9 and 10, so that each row decides within about 15 periods.
* Nominal dV in mV at tt by row: +1.5 -1 +2 -1.2 +1 +3 -2.5 -1 +1.2 +0.5 -0.5 +1.8 -1.5 -1.1 +2.2 +1.3 -1.6 +1 -2 +1.4, sized like the column bench's cells.
.param t_en=200n chop_mode=1
.param dl0=-0.04830u dl1=0.03220u dl2=-0.06440u dl3=0.03864u dl4=-0.03220u dl5=-0.09660u dl6=0.08050u dl7=0.03220u dl8=-0.03864u dl9=-0.01603u
.param dl10=0.01603u dl11=-0.05796u dl12=0.04830u dl13=0.03542u dl14=-0.07084u dl15=-0.04186u dl16=0.05152u dl17=-0.03220u dl18=0.06440u dl19=-0.04508u
.include column_rig.spice
vchop chop_src 0 {chop_mode*vdd}
rchop chop_src chop 200
.model ctrl d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/rtl/bridgekey_col.vvp"]

.control
set wr_singlescale
set wr_vecnames
save v(kv) v(lclk) v(xcol.rst) v(up) v(dn) v(en_in) v(spl) v(snl) v(xcol.row0) v(xcol.row1) v(xcol.row2) v(xcol.row3) v(xcol.row4) v(xcol.row5) v(xcol.row6) v(xcol.row7) v(xcol.row8) v(xcol.row9) v(xcol.row10) v(xcol.row11) v(xcol.row12) v(xcol.row13) v(xcol.row14) v(xcol.row15) v(xcol.row16) v(xcol.row17) v(xcol.row18) v(xcol.row19) v(key0) v(key1) v(key2) v(key3) v(key4) v(key5) v(key6) v(key7) v(key8) v(key9) v(key10) v(key11) v(key12) v(key13) v(key14) v(key15) v(key16) v(key17) v(key18) v(key19)
stop when v(kv) > 0.6
tran 1n 40u
let lclk = v(lclk)
let rst = v(xcol.rst)
let up = v(up)
let dn = v(dn)
let en = v(en_in)
let dv = v(spl) - v(snl)
let row0 = v(xcol.row0)
let key0 = v(key0)
let row1 = v(xcol.row1)
let key1 = v(key1)
let row2 = v(xcol.row2)
let key2 = v(key2)
let row3 = v(xcol.row3)
let key3 = v(key3)
let row4 = v(xcol.row4)
let key4 = v(key4)
let row5 = v(xcol.row5)
let key5 = v(key5)
let row6 = v(xcol.row6)
let key6 = v(key6)
let row7 = v(xcol.row7)
let key7 = v(key7)
let row8 = v(xcol.row8)
let key8 = v(key8)
let row9 = v(xcol.row9)
let key9 = v(key9)
let row10 = v(xcol.row10)
let key10 = v(key10)
let row11 = v(xcol.row11)
let key11 = v(key11)
let row12 = v(xcol.row12)
let key12 = v(key12)
let row13 = v(xcol.row13)
let key13 = v(key13)
let row14 = v(xcol.row14)
let key14 = v(key14)
let row15 = v(xcol.row15)
let key15 = v(key15)
let row16 = v(xcol.row16)
let key16 = v(key16)
let row17 = v(xcol.row17)
let key17 = v(key17)
let row18 = v(xcol.row18)
let key18 = v(key18)
let row19 = v(xcol.row19)
let key19 = v(key19)
wrdata column.txt lclk rst up dn en dv row0 key0 row1 key1 row2 key2 row3 key3 row4 key4 row5 key5 row6 key6 row7 key7 row8 key8 row9 key9 row10 key10 row11 key11 row12 key12 row13 key13 row14 key14 row15 key15 row16 key16 row17 key17 row18 key18 row19 key19
.endc
.end
