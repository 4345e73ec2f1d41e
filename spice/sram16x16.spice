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

xctl reset req we ack done match mismatch row wen_seen pc_n wl_en wen verify vdd
+ vss controller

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
* Far end of wen
* ------------------------------------------------------------------------------
* Buffered under column 15 and sent back to the controller, which opens a
* drive's word line only once it has risen.

xws wen wen_seen vdd vss buf

* ------------------------------------------------------------------------------
* Floorplan wire loads
* ------------------------------------------------------------------------------
* Lengths from the floorplan of the datasheet's layout section at 0.26 fF/um,
* the metal 1 and 2 wiring of the column's extraction. One lumped capacitor a
* net, because a line's 100 ohm across the array delays its far column by
* about 8 ps.

* control lines under the array, and wl_en to the decoder
cpc_n   pc_n    vss 28f
cwen    wen     vss 28f
cverify verify  vss 28f
cwl_en  wl_en   vss 14f
cwen_seen wen_seen vss 28f

* tree roots and row to the controller
cdone     done     vss 14f
cmatch    match    vss 14f
cmismatch mismatch vss 14f
crow      row      vss 6.5f

* column rails to their leaf C-element, 5 to 15 um across and 8 um down
cdone0  done0  vss 4.6f
cdone1  done1  vss 2.9f
cdone2  done2  vss 2.9f
cdone3  done3  vss 4.6f
cdone4  done4  vss 4.6f
cdone5  done5  vss 2.9f
cdone6  done6  vss 2.9f
cdone7  done7  vss 4.6f
cdone8  done8  vss 4.6f
cdone9  done9  vss 2.9f
cdone10 done10 vss 2.9f
cdone11 done11 vss 4.6f
cdone12 done12 vss 4.6f
cdone13 done13 vss 2.9f
cdone14 done14 vss 2.9f
cdone15 done15 vss 4.6f
cmt0    mt0    vss 4.6f
cmt1    mt1    vss 2.9f
cmt2    mt2    vss 2.9f
cmt3    mt3    vss 4.6f
cmt4    mt4    vss 4.6f
cmt5    mt5    vss 2.9f
cmt6    mt6    vss 2.9f
cmt7    mt7    vss 4.6f
cmt8    mt8    vss 4.6f
cmt9    mt9    vss 2.9f
cmt10   mt10   vss 2.9f
cmt11   mt11   vss 4.6f
cmt12   mt12   vss 4.6f
cmt13   mt13   vss 2.9f
cmt14   mt14   vss 2.9f
cmt15   mt15   vss 4.6f
cmf0    mf0    vss 4.6f
cmf1    mf1    vss 2.9f
cmf2    mf2    vss 2.9f
cmf3    mf3    vss 4.6f
cmf4    mf4    vss 4.6f
cmf5    mf5    vss 2.9f
cmf6    mf6    vss 2.9f
cmf7    mf7    vss 4.6f
cmf8    mf8    vss 4.6f
cmf9    mf9    vss 2.9f
cmf10   mf10   vss 2.9f
cmf11   mf11   vss 4.6f
cmf12   mf12   vss 4.6f
cmf13   mf13   vss 2.9f
cmf14   mf14   vss 2.9f
cmf15   mf15   vss 4.6f

* data pins through the tree strip, 10 um
cd0  d0  vss 2.6f
cd1  d1  vss 2.6f
cd2  d2  vss 2.6f
cd3  d3  vss 2.6f
cd4  d4  vss 2.6f
cd5  d5  vss 2.6f
cd6  d6  vss 2.6f
cd7  d7  vss 2.6f
cd8  d8  vss 2.6f
cd9  d9  vss 2.6f
cd10 d10 vss 2.6f
cd11 d11 vss 2.6f
cd12 d12 vss 2.6f
cd13 d13 vss 2.6f
cd14 d14 vss 2.6f
cd15 d15 vss 2.6f
cq0  q0  vss 2.6f
cq1  q1  vss 2.6f
cq2  q2  vss 2.6f
cq3  q3  vss 2.6f
cq4  q4  vss 2.6f
cq5  q5  vss 2.6f
cq6  q6  vss 2.6f
cq7  q7  vss 2.6f
cq8  q8  vss 2.6f
cq9  q9  vss 2.6f
cq10 q10 vss 2.6f
cq11 q11 vss 2.6f
cq12 q12 vss 2.6f
cq13 q13 vss 2.6f
cq14 q14 vss 2.6f
cq15 q15 vss 2.6f

* address pins to the decoder, 20 um, and word lines from their drivers, 4 um
ca0 a0 vss 5.2f
ca1 a1 vss 5.2f
ca2 a2 vss 5.2f
ca3 a3 vss 5.2f
cwl0  wl0  vss 1.0f
cwl1  wl1  vss 1.0f
cwl2  wl2  vss 1.0f
cwl3  wl3  vss 1.0f
cwl4  wl4  vss 1.0f
cwl5  wl5  vss 1.0f
cwl6  wl6  vss 1.0f
cwl7  wl7  vss 1.0f
cwl8  wl8  vss 1.0f
cwl9  wl9  vss 1.0f
cwl10 wl10 vss 1.0f
cwl11 wl11 vss 1.0f
cwl12 wl12 vss 1.0f
cwl13 wl13 vss 1.0f
cwl14 wl14 vss 1.0f
cwl15 wl15 vss 1.0f

.ends
