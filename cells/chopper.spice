.subckt chopper vss ap an bp bn ch1 ch2 w=2u l=0.3u
* No dummy switches. At each toggle every node has one switch turning off and its equal turning on, so
* channel charge and clock feedthrough cancel to first order. The gap only parts the two halves in time.
xs1 ap ch1 bp vss sg13_lv_nmos w={w} l={l}        ; straight, size from the instance
xs2 an ch1 bn vss sg13_lv_nmos w={w} l={l}        ; straight, pairs with xs1
xs3 ap ch2 bn vss sg13_lv_nmos w={w} l={l}        ; crossed, the equal of xs1 at the other phase
xs4 an ch2 bp vss sg13_lv_nmos w={w} l={l}        ; crossed, pairs with xs3
.ends chopper
