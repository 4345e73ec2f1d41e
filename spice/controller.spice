* ==============================================================================
* controller.spice   speed-independent four-phase access controller
* ==============================================================================

.subckt controller reset req we ack done match mismatch row pc_n wl_en wen verify
+ vdd vss

* ------------------------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------------------------
* req reaches the operation select through four stages, so the operation
* latch and the predecoders settle first.

xrs reset rst vdd vss buf wn=0.84 wp=1.26
xq1 req rq1 vdd vss inv
xq2 rq1 rq2 vdd vss inv
xq3 rq2 rq3 vdd vss inv
xq4 rq3 rq4 vdd vss inv
xq5 rq4 req_n vdd vss inv

* ------------------------------------------------------------------------------
* Operation latch
* ------------------------------------------------------------------------------
* Transparent only while req and ack are both low, so we may change at ack.

xle rq2 acki open vdd vss nor2
xl1 we open ls vdd vss nand2
xl2 ls open lr vdd vss nand2
xl3 ls wrb wr vdd vss nand2
xl4 lr wr wrb vdd vss nand2

xsr req_n wr  rdsel vdd vss nor2
xsw req_n wrb wrsel vdd vss nor2

* ------------------------------------------------------------------------------
* Read sequencer
* ------------------------------------------------------------------------------

xcr rdsel ra rst xr vdd vss celement
xir rdsel rdsel_n vdd vss inv
xix xr xr_n vdd vss inv
xgr rdsel_n xr rr vdd vss nor2
xar xr_n ra ackr vdd vss nor2

* ------------------------------------------------------------------------------
* Write sequencer: drive, then verify
* ------------------------------------------------------------------------------

xc1 wrsel da rst x1 vdd vss celement
xiw wrsel wrsel_n vdd vss inv
xi1 x1 x1_n vdd vss inv
xgd wrsel_n x1 rd vdd vss nor2
xa1 x1_n da drv_ok vdd vss nor2

xc2 drv_ok vla rst x2 vdd vss celement
xid drv_ok drv_ok_n vdd vss inv
xi2 x2 x2_n vdd vss inv
xgv drv_ok_n x2 vlr vdd vss nor2
xaw x2_n vla ackw vdd vss nor2

* ------------------------------------------------------------------------------
* Verify loop
* ------------------------------------------------------------------------------
* A match ends the loop. A mismatch runs a long drive, whose word line stays
* open until the match rails and their tree have also answered, then
* verifies again. A cell that never takes the value leaves ack low.

xcz vlr vat rst z vdd vss celement
xiz z z_n vdd vss inv
xcy vaf dla_n rst y vdd vss celement
xiy y y_n vdd vss inv
xil dla dla_n vdd vss inv
xnb z y rdl dla busy_n vdd vss nor4
xgv2 vlr busy_n rv vdd vss and2
xgl y_n vaf rdl vdd vss nor2
xvl z_n vat vla vdd vss nor2

* ------------------------------------------------------------------------------
* Array cycle
* ------------------------------------------------------------------------------
* Precharge turns off on r and back on only after the row has closed. The
* word line, driver and match enables are all gated by the buffered pc_n, so
* precharge is off before any of them rises.

xor rr rd rv rdl r vdd vss or4
xow rd rdl rw vdd vss or2
xov rv rdl rvf vdd vss or2
xop r row rhold vdd vss or2
xcp r rhold rst pcc vdd vss celement
xbp pcc pc_n vdd vss buf wn=1.68 wp=3.36

xwl r pc_n wl_en vdd vss and2 wn=0.84 wp=1.26
xwe rw pc_n wen vdd vss and2 wn=0.84 wp=1.68
xvf rvf pc_n verify vdd vss and2 wn=0.84 wp=1.68

* ------------------------------------------------------------------------------
* Array acknowledges
* ------------------------------------------------------------------------------

xca done row rst araw vdd vss celement
xcra rr araw rst ra vdd vss celement
xcda rd araw rst da vdd vss celement
xcvt rv araw match rst vat vdd vss celement3
xcvf rv araw mismatch rst vaf vdd vss celement3
xcdl rdl araw match rst dla vdd vss celement3

* ------------------------------------------------------------------------------
* Acknowledge
* ------------------------------------------------------------------------------

xak ackr ackw acki vdd vss or2
xab acki ack vdd vss buf

.ends
