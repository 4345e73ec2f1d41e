* ==============================================================================
* completion.spice   completion trees over the 16 columns
* ==============================================================================

.subckt completion done0 done1 done2 done3 done4 done5 done6 done7 done8 done9
+ done10 done11 done12 done13 done14 done15 mt0 mt1 mt2 mt3 mt4 mt5 mt6 mt7 mt8
+ mt9 mt10 mt11 mt12 mt13 mt14 mt15 mf0 mf1 mf2 mf3 mf4 mf5 mf6 mf7 mf8 mf9 mf10
+ mf11 mf12 mf13 mf14 mf15 reset done match mismatch vdd vss

* ------------------------------------------------------------------------------
* Done tree
* ------------------------------------------------------------------------------
* Rises when every column has a rail up, falls when every column is neutral.
* The tree's C-elements have no reset, because reset turns the precharge on
* and so holds every column neutral.

xd0 done0  done1  done2  done3  dg0 vdd vss celement4
xd1 done4  done5  done6  done7  dg1 vdd vss celement4
xd2 done8  done9  done10 done11 dg2 vdd vss celement4
xd3 done12 done13 done14 done15 dg3 vdd vss celement4
xd4 dg0 dg1 dg2 dg3 done vdd vss celement4

* ------------------------------------------------------------------------------
* Match tree
* ------------------------------------------------------------------------------

xm0 mt0  mt1  mt2  mt3  mg0 vdd vss celement4
xm1 mt4  mt5  mt6  mt7  mg1 vdd vss celement4
xm2 mt8  mt9  mt10 mt11 mg2 vdd vss celement4
xm3 mt12 mt13 mt14 mt15 mg3 vdd vss celement4
xm4 mg0 mg1 mg2 mg3 match vdd vss celement4

* ------------------------------------------------------------------------------
* Mismatch
* ------------------------------------------------------------------------------
* An OR, not a C-element tree, so that one failing column among fifteen good
* ones still raises it. The controller reads it only once done is high.

xf0 mf0  mf1  mf2  mf3  fg0 vdd vss nor4
xf1 mf4  mf5  mf6  mf7  fg1 vdd vss nor4
xf2 mf8  mf9  mf10 mf11 fg2 vdd vss nor4
xf3 mf12 mf13 mf14 mf15 fg3 vdd vss nor4
xf4 fg0 fg1 fg2 fg3 mismatch vdd vss nand4

* ------------------------------------------------------------------------------
* Floorplan wire loads
* ------------------------------------------------------------------------------
* Leaf outputs along the tree strip to the root at its centre, 13 to 40 um at
* 0.26 fF/um.

cdg0 dg0 vss 10.0f
cdg1 dg1 vss 3.4f
cdg2 dg2 vss 3.4f
cdg3 dg3 vss 10.0f
cmg0 mg0 vss 10.0f
cmg1 mg1 vss 3.4f
cmg2 mg2 vss 3.4f
cmg3 mg3 vss 10.0f
cfg0 fg0 vss 10.0f
cfg1 fg1 vss 3.4f
cfg2 fg2 vss 3.4f
cfg3 fg3 vss 10.0f

.ends
