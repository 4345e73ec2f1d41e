* ==============================================================================
* controller.spice   speed-independent four-phase access controller
* ==============================================================================

.subckt controller reset req we ack done match mismatch row wen_seen pc_n wl_en wen
+ verify vdd vss

* ------------------------------------------------------------------------------
* Operation select
* ------------------------------------------------------------------------------
* we reaches the select gates through one inverter and req through two, which
* is the margin behind a setup of 0 ns at the pins. Each select holds itself
* until req falls, so we may change at ack.

* reset to every C-element
xrst reset rst vdd vss buf wn=0.84 wp=1.26

* req and we into the selects
xreq_n      req req_n vdd vss inv
xreq_select req_n req_select vdd vss inv wn=0.84 wp=0.84
xwe_n       we we_n vdd vss inv wn=0.42 wp=0.84

* selects and their inverses
xread_select_n  req_select read_select we_n write_select_n read_select_n vdd vss select
xwrite_select_n req_select write_select we read_select_n write_select_n vdd vss select
xread_select    read_select_n read_select vdd vss inv
xwrite_select   write_select_n write_select vdd vss inv

* ------------------------------------------------------------------------------
* Read
* ------------------------------------------------------------------------------
* The read acknowledges once its row has closed, with q latched; the fall of
* done is left to the return phase.

xread_done    read_select done row rst read_done vdd vss celement3
xread_done_n  read_done read_done_n vdd vss inv
xread_request read_select_n read_done read_request vdd vss nor2
xread_ack     read_done_n row read_ack vdd vss nor2

* ------------------------------------------------------------------------------
* Write: drive, then verify
* ------------------------------------------------------------------------------

* drive
xdrive_done    write_select drive_ack rst drive_done vdd vss celement
xdrive_done_n  drive_done drive_done_n vdd vss inv
xdrive_request write_select_n drive_done drive_request vdd vss nor2
xdrive_over    drive_done_n drive_ack drive_over vdd vss nor2

* verify loop entry and write acknowledge
xverify_done         drive_over verify_loop_ack rst verify_done vdd vss celement
xdrive_over_n        drive_over drive_over_n vdd vss inv
xverify_done_n       verify_done verify_done_n vdd vss inv
xverify_loop_request drive_over_n verify_done verify_loop_request vdd vss nor2
xwrite_ack           verify_done_n verify_loop_ack write_ack vdd vss nor2

* ------------------------------------------------------------------------------
* Verify loop
* ------------------------------------------------------------------------------
* A mismatch runs a long drive that raises verify only after done, so its
* word line stays open for a second round trip in which every column drops
* done and raises mt. A cell that never takes the value leaves ack low.

* match and retry state
xmatch_held   verify_loop_request verify_match rst match_held vdd vss celement
xmatch_held_n match_held match_held_n vdd vss inv
xretry        verify_mismatch long_match_n rst retry vdd vss celement
xretry_n      retry retry_n vdd vss inv
xlong_match_n long_match long_match_n vdd vss inv
xloop_busy_n  match_held retry long_drive long_match loop_busy_n vdd vss nor4

* verify request, long drive and its verify
xverify_request  verify_loop_request loop_busy_n verify_request vdd vss and2
xlong_drive      retry_n verify_mismatch long_drive vdd vss nor2
xverify_loop_ack match_held_n verify_match verify_loop_ack vdd vss nor2
xlong_verify     long_drive array_ack long_verify vdd vss and2

* ------------------------------------------------------------------------------
* Array cycle
* ------------------------------------------------------------------------------

* array request
xread_drive_n  read_request drive_request read_drive_n vdd vss nor2
xverify_long_n verify_request long_drive verify_long_n vdd vss nor2
xarray_request read_drive_n verify_long_n array_request vdd vss nand2
xwrite_drive   drive_request long_drive write_drive vdd vss or2

* precharge
* The precharge turns back on only once the row has closed and wen has
* fallen at the far column, so the write driver never fights it.
xprecharge_on array_request row wen_seen precharge_on vdd vss nor3 wn=0.84 wp=2.52
xpc_n         precharge_on pc_n vdd vss inv wn=1.68 wp=3.36

* write enable, held while the row is open
* wen carries about 200 fF. wen_seen orders it ahead of the word line, so its
* driver need not win that race by size.
xwrite_drive_n write_drive write_drive_n vdd vss inv
xwen_row_n     wen row wen_row_n vdd vss nand2
xwen_hold      write_drive_n wen_row_n wen_hold vdd vss nand2
xwen           wen_hold pc_n wen vdd vss and2 wn=1.26 wp=2.52 wn1=0.84 wp1=0.84

* word line
* A read or a verify closes its word line from read_done, verify_match or
* verify_mismatch, two gates ahead of the array request. The next word line
* is at least four gates behind wordline_open rising.
xdrive_go      write_drive wen_seen drive_go vdd vss and2
xwordline_go_n read_request verify_request drive_go wordline_go_n vdd vss nor3
xwordline_go   wordline_go_n wordline_go vdd vss inv
xwordline_open read_done verify_match verify_mismatch wordline_open vdd vss nor3
xwl_en         pc_n wordline_go wordline_open wl_en vdd vss and3 wn=0.84 wp=1.68

* verify enable
* verify holds until verify_match, verify_mismatch or long_match has seen the
* match rails fall, so a done that verify masks never rises on a rail left
* over from the verify.
xverify_a_n verify_request long_verify long_match verify_a_n vdd vss nor3
xverify_b_n verify_match verify_mismatch verify_b_n vdd vss nor2
xverify_n   verify_a_n verify_b_n verify_n vdd vss and2
xverify     verify_n verify vdd vss inv wn=1.26 wp=2.52

* ------------------------------------------------------------------------------
* Array acknowledges
* ------------------------------------------------------------------------------

xarray_ack       done row rst array_ack vdd vss celement
xdrive_ack       drive_request array_ack rst drive_ack vdd vss celement
xverify_match    verify_request row match rst verify_match vdd vss celement3
xverify_mismatch verify_request row mismatch rst verify_mismatch vdd vss celement3
xlong_match      long_drive row match rst long_match vdd vss celement3

* ------------------------------------------------------------------------------
* Acknowledge
* ------------------------------------------------------------------------------

xack_n read_ack write_ack ack_n vdd vss nor2
xack   ack_n ack vdd vss inv wn=0.84 wp=1.26

* ------------------------------------------------------------------------------
* Floorplan wire loads
* ------------------------------------------------------------------------------
* The controller is about 25 um square. Each net has 8 um at 0.26 fF/um,
* and rst, which reaches every C-element, 40 um.

cw_rst rst vss 10.4f
cw_req_n req_n vss 2.1f
cw_req_select req_select vss 2.1f
cw_we_n we_n vss 2.1f
cw_read_select read_select vss 2.1f
cw_write_select_n write_select_n vss 2.1f
cw_read_select_n read_select_n vss 2.1f
cw_write_select write_select vss 2.1f
cw_read_done read_done vss 2.1f
cw_read_done_n read_done_n vss 2.1f
cw_read_request read_request vss 2.1f
cw_read_ack read_ack vss 2.1f
cw_drive_ack drive_ack vss 2.1f
cw_drive_done drive_done vss 2.1f
cw_drive_done_n drive_done_n vss 2.1f
cw_drive_request drive_request vss 2.1f
cw_drive_over drive_over vss 2.1f
cw_verify_loop_ack verify_loop_ack vss 2.1f
cw_verify_done verify_done vss 2.1f
cw_drive_over_n drive_over_n vss 2.1f
cw_verify_done_n verify_done_n vss 2.1f
cw_verify_loop_request verify_loop_request vss 2.1f
cw_write_ack write_ack vss 2.1f
cw_verify_match verify_match vss 2.1f
cw_match_held match_held vss 2.1f
cw_match_held_n match_held_n vss 2.1f
cw_verify_mismatch verify_mismatch vss 2.1f
cw_long_match_n long_match_n vss 2.1f
cw_retry retry vss 2.1f
cw_retry_n retry_n vss 2.1f
cw_long_match long_match vss 2.1f
cw_long_drive long_drive vss 2.1f
cw_loop_busy_n loop_busy_n vss 2.1f
cw_verify_request verify_request vss 2.1f
cw_array_ack array_ack vss 2.1f
cw_long_verify long_verify vss 2.1f
cw_read_drive_n read_drive_n vss 2.1f
cw_verify_long_n verify_long_n vss 2.1f
cw_array_request array_request vss 2.1f
cw_write_drive write_drive vss 2.1f
cw_precharge_on precharge_on vss 2.1f
cw_write_drive_n write_drive_n vss 2.1f
cw_wen_row_n wen_row_n vss 2.1f
cw_wen_hold wen_hold vss 2.1f
cw_drive_go drive_go vss 2.1f
cw_wordline_go_n wordline_go_n vss 2.1f
cw_wordline_go wordline_go vss 2.1f
cw_wordline_open wordline_open vss 2.1f
cw_verify_a_n verify_a_n vss 2.1f
cw_verify_b_n verify_b_n vss 2.1f
cw_verify_n verify_n vss 2.1f
cw_ack_n ack_n vss 2.1f

.ends
