* ==============================================================================
* sram16x16.spice   16-word by 16-bit self-timed SRAM macro
* ==============================================================================

.include gates.spice
.include decoder.spice
.include column.spice
.include completion.spice
.include controller.spice

.subckt sram16x16 vdd vss reset req we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+ d10 d11 d12 d13 d14 d15 ack q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14
+ q15

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

xctl reset req we ack done match mismatch row pc_n wl_en wen verify vdd vss
+ controller

xdec a0 a1 a2 a3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12
+ wl13 wl14 wl15 row vdd vss decoder

xcmp done0 done1 done2 done3 done4 done5 done6 done7 done8 done9 done10 done11
+ done12 done13 done14 done15 mt0 mt1 mt2 mt3 mt4 mt5 mt6 mt7 mt8 mt9 mt10 mt11
+ mt12 mt13 mt14 mt15 mf0 mf1 mf2 mf3 mf4 mf5 mf6 mf7 mf8 mf9 mf10 mf11 mf12
+ mf13 mf14 mf15 rst done match mismatch vdd vss completion
xrst reset rst vdd vss buf

* ------------------------------------------------------------------------------
* Columns
* ------------------------------------------------------------------------------

xcol0  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pc_n wen verify d0 q0 done0 mt0 mf0 vdd vss column
xcol1  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pc_n wen verify d1 q1 done1 mt1 mf1 vdd vss column
xcol2  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pc_n wen verify d2 q2 done2 mt2 mf2 vdd vss column
xcol3  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pc_n wen verify d3 q3 done3 mt3 mf3 vdd vss column
xcol4  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pc_n wen verify d4 q4 done4 mt4 mf4 vdd vss column
xcol5  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pc_n wen verify d5 q5 done5 mt5 mf5 vdd vss column
xcol6  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pc_n wen verify d6 q6 done6 mt6 mf6 vdd vss column
xcol7  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pc_n wen verify d7 q7 done7 mt7 mf7 vdd vss column
xcol8  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pc_n wen verify d8 q8 done8 mt8 mf8 vdd vss column
xcol9  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pc_n wen verify d9 q9 done9 mt9 mf9 vdd vss column
xcol10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pc_n wen verify d10 q10 done10 mt10 mf10 vdd vss column
xcol11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pc_n wen verify d11 q11 done11 mt11 mf11 vdd vss column
xcol12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pc_n wen verify d12 q12 done12 mt12 mf12 vdd vss column
xcol13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pc_n wen verify d13 q13 done13 mt13 mf13 vdd vss column
xcol14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pc_n wen verify d14 q14 done14 mt14 mf14 vdd vss column
xcol15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pc_n wen verify d15 q15 done15 mt15 mf15 vdd vss column

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* Control lines run across 16 columns of about 2.5 um each, about 40 um of
* metal 1 apiece.

cpc  pc_n   vss 8f
cwen wen    vss 8f
cver verify vss 8f
cwle wl_en  vss 6f

.ends
