* ==============================================================================
* controller.spice   speed-independent four-phase access controller
* ==============================================================================

.subckt controller reset req we ack done match mismatch row pc_n wl_en wen verify
+ vdd vss

* ------------------------------------------------------------------------------
* Operation select
* ------------------------------------------------------------------------------
* Each select sets from req and we and then holds itself until req falls, so
* we may change at ack and no latch has to reopen after ack falls. we reaches
* the select gates through at most one inverter and req through two, which is
* the margin behind a setup of 0 ns at the pins.

* rst reaches every C-element of the controller
xrs reset rst vdd vss buf wn=0.84 wp=1.26
xq1 req rq1 vdd vss inv
* rq2 drives both select gates
xq2 rq1 rq2 vdd vss inv wn=0.84 wp=0.84
* pfet doubled, so we_n rises as fast as it falls
xwn we we_n vdd vss inv wn=0.42 wp=0.84

xsr rq2 rdsel we_n wrsel_n rdsel_n vdd vss select
xsw rq2 wrsel we rdsel_n wrsel_n vdd vss select
xir rdsel_n rdsel vdd vss inv
xiw wrsel_n wrsel vdd vss inv

* ------------------------------------------------------------------------------
* Read sequencer
* ------------------------------------------------------------------------------
* xr sees done and row directly, one C-element from the tree to the word-line
* close. The read acknowledges once the row has closed, with q latched. The
* precharge and the fall of done are left to the return phase, which xr
* waits for.

xcr rdsel done row rst xr vdd vss celement3
xix xr xr_n vdd vss inv
xgr rdsel_n xr rr vdd vss nor2
xar xr_n row ackr vdd vss nor2

* ------------------------------------------------------------------------------
* Write sequencer: drive, then verify
* ------------------------------------------------------------------------------

xc1 wrsel da rst x1 vdd vss celement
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
* A match ends the loop. A mismatch runs a long drive and then verifies again.
* The long drive enables the match rails only after done, so its word line
* stays open for the done round trip and then for a second one through the
* match gates and tree. A cell that never takes the value leaves ack low.

xcz vlr vat rst z vdd vss celement
xiz z z_n vdd vss inv
xcy vaf dla_n rst y vdd vss celement
xiy y y_n vdd vss inv
xil dla dla_n vdd vss inv
xnb z y rdl dla busy_n vdd vss nor4
xgv2 vlr busy_n rv vdd vss and2
xgl y_n vaf rdl vdd vss nor2
xvl z_n vat vla vdd vss nor2
xlv rdl araw lv vdd vss and2

* ------------------------------------------------------------------------------
* Array cycle
* ------------------------------------------------------------------------------
* Precharge is off while r or the row is high, so it turns back on as soon as
* the row has closed. The word line, driver and match enables are all gated
* by pc_n itself, so precharge is off before any of them rises.
*
* wen and verify each carry about 200 fF, so their drivers are sized to be
* up before the two decoder gates have opened the word line. A slow wen let
* the cell being written pull down its high bitline first, and every
* detector then fired both rails.
*
* A read or a verify closes its word line straight from xr, vat or vaf
* through open, two gates ahead of r. open rises one gate after the last of
* them falls, and the next word line is at least four gates behind, so it
* only ever shortens a word line that has done its work.

xo1 rr rd rrd_n vdd vss nor2
xo2 rv rdl rvl_n vdd vss nor2
* r drives the word-line, precharge and enable gates
xor rrd_n rvl_n r vdd vss nand2 wn=0.84 wp=0.84
xow rd rdl rw vdd vss or2
xov rv lv rvf vdd vss or2
* pc_n drives the 48 precharge pfets of the 16 columns
xop r row pc_on vdd vss nor2 wn=0.84 wp=1.68
xbp pc_on pc_n vdd vss inv wn=1.68 wp=3.36

xkl xr vat vaf open vdd vss nor3
* wl_en drives the 16 row gates of the decoder
xwl pc_n r open wl_en vdd vss and3 wn=1.26 wp=2.52
* wen and verify, about 200 fF each
xwe rw pc_n wen vdd vss and2 wn=2.52 wp=5.04 wn1=1.26 wp1=1.26
xvf rvf pc_n verify vdd vss and2 wn=2.52 wp=5.04 wn1=1.26 wp1=1.26

* ------------------------------------------------------------------------------
* Array acknowledges
* ------------------------------------------------------------------------------

xca done row rst araw vdd vss celement
xcda rd araw rst da vdd vss celement
xcvt rv araw match rst vat vdd vss celement3
xcvf rv araw mismatch rst vaf vdd vss celement3
xcdl rdl araw match rst dla vdd vss celement3

* ------------------------------------------------------------------------------
* Acknowledge
* ------------------------------------------------------------------------------

xak ackr ackw ack_n vdd vss nor2
* ack leaves the macro
xab ack_n ack vdd vss inv wn=0.84 wp=1.26

.ends
