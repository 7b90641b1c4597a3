.subckt column vdd vss vddr ibias clk en_in chop sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 rst_in rstb_in up dn lclk lrstb en enb spl snl top dl0=0 dl1=0 dl2=0 dl3=0 dl4=0 dl5=0 dl6=0 dl7=0 dl8=0 dl9=0 dl10=0 dl11=0 dl12=0 dl13=0 dl14=0 dl15=0 dl16=0 dl17=0 dl18=0 dl19=0
xro vdd vss ibias clk en_in chop spl snl top rst rstb up dn lclk lrstb en enb readout

* INTEGRATOR RESET DRIVERS
xdrst vdd vss rst_in rst row_driver
xdrstb vdd vss rstb_in rstb row_driver

* CELLS AND ROW DRIVERS
xcell0 top spl snl row0 vss bridge_cell dl={dl0}
xdrow0 vddr vss sel0 row0 row_driver
xcell1 top spl snl row1 vss bridge_cell dl={dl1}
xdrow1 vddr vss sel1 row1 row_driver
xcell2 top spl snl row2 vss bridge_cell dl={dl2}
xdrow2 vddr vss sel2 row2 row_driver
xcell3 top spl snl row3 vss bridge_cell dl={dl3}
xdrow3 vddr vss sel3 row3 row_driver
xcell4 top spl snl row4 vss bridge_cell dl={dl4}
xdrow4 vddr vss sel4 row4 row_driver
xcell5 top spl snl row5 vss bridge_cell dl={dl5}
xdrow5 vddr vss sel5 row5 row_driver
xcell6 top spl snl row6 vss bridge_cell dl={dl6}
xdrow6 vddr vss sel6 row6 row_driver
xcell7 top spl snl row7 vss bridge_cell dl={dl7}
xdrow7 vddr vss sel7 row7 row_driver
xcell8 top spl snl row8 vss bridge_cell dl={dl8}
xdrow8 vddr vss sel8 row8 row_driver
xcell9 top spl snl row9 vss bridge_cell dl={dl9}
xdrow9 vddr vss sel9 row9 row_driver
xcell10 top spl snl row10 vss bridge_cell dl={dl10}
xdrow10 vddr vss sel10 row10 row_driver
xcell11 top spl snl row11 vss bridge_cell dl={dl11}
xdrow11 vddr vss sel11 row11 row_driver
xcell12 top spl snl row12 vss bridge_cell dl={dl12}
xdrow12 vddr vss sel12 row12 row_driver
xcell13 top spl snl row13 vss bridge_cell dl={dl13}
xdrow13 vddr vss sel13 row13 row_driver
xcell14 top spl snl row14 vss bridge_cell dl={dl14}
xdrow14 vddr vss sel14 row14 row_driver
xcell15 top spl snl row15 vss bridge_cell dl={dl15}
xdrow15 vddr vss sel15 row15 row_driver
xcell16 top spl snl row16 vss bridge_cell dl={dl16}
xdrow16 vddr vss sel16 row16 row_driver
xcell17 top spl snl row17 vss bridge_cell dl={dl17}
xdrow17 vddr vss sel17 row17 row_driver
xcell18 top spl snl row18 vss bridge_cell dl={dl18}
xdrow18 vddr vss sel18 row18 row_driver
xcell19 top spl snl row19 vss bridge_cell dl={dl19}
xdrow19 vddr vss sel19 row19 row_driver

* LOADS OF THE OTHER 15 COLUMNS AND WIRES
* A row line crosses 16 columns: 15 more cells at about 45 fF of footer and pass-gate gate each, and 300 um of
* Metal2 at 0.2 fF/um.
cw_row0 row0 vss 735f
cw_row1 row1 vss 735f
cw_row2 row2 vss 735f
cw_row3 row3 vss 735f
cw_row4 row4 vss 735f
cw_row5 row5 vss 735f
cw_row6 row6 vss 735f
cw_row7 row7 vss 735f
cw_row8 row8 vss 735f
cw_row9 row9 vss 735f
cw_row10 row10 vss 735f
cw_row11 row11 vss 735f
cw_row12 row12 vss 735f
cw_row13 row13 vss 735f
cw_row14 row14 vss 735f
cw_row15 row15 vss 735f
cw_row16 row16 vss 735f
cw_row17 row17 vss 735f
cw_row18 row18 vss 735f
cw_row19 row19 vss 735f
* Sense lines and TOP run 20 cells tall (about 120 um) past 19 off pass gates or idle bridges.
cw_spl spl vss 45f
cw_snl snl vss 45f
cw_top top vss 60f
.ends column
