* ==============================================================================
* column_load.inc   the other fifteen columns and the control wires
* ==============================================================================

* ------------------------------------------------------------------------------
* Other fifteen columns
* ------------------------------------------------------------------------------
* The gates that the other columns hang on the control lines, with the sizes
* and junctions of the precharge, write driver and detector schematics. In each
* pair one side stands for a device whose channel is on near ground and the
* other for one held high, as in a column during an access. Only row 3 opens in
* these benches, so only its word line carries the other cells.
*
* Each copy also carries one column's own wire, the sum of every extracted
* capacitor on the net in the column's extraction. Redo these values when the
* column layout changes.

.subckt column_gates wl pc_n wen verify vdd vss
xal vss wl     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690 nrs=0.690
xar vdd wl     vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690 nrs=0.690
xpl vdd pc_n   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690 nrs=0.690
xpr vdd pc_n   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690 nrs=0.690
xpe vdd pc_n   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690 nrs=0.690
xrn vss pc_n   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690 nrs=0.690
xrp vdd pc_n   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690 nrs=0.690
xwn vss wen    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690 nrs=0.690
xwp vdd wen    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690 nrs=0.690
xwl vss wen    vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 nrd=0.290 nrs=0.290
xwr vdd wen    vdd vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 nrd=0.290 nrs=0.290
xvt vss verify vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690 nrs=0.690
xvf vdd verify vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690 nrs=0.690
cwl  wl     vss 2.3f
cpc_n pc_n  vss 5.1f
cwen wen    vss 5.4f
cver verify vss 3.2f
.ends

xg1  wl3 pc_n wen verify vdd_col 0 column_gates
xg2  wl3 pc_n wen verify vdd_col 0 column_gates
xg3  wl3 pc_n wen verify vdd_col 0 column_gates
xg4  wl3 pc_n wen verify vdd_col 0 column_gates
xg5  wl3 pc_n wen verify vdd_col 0 column_gates
xg6  wl3 pc_n wen verify vdd_col 0 column_gates
xg7  wl3 pc_n wen verify vdd_col 0 column_gates
xg8  wl3 pc_n wen verify vdd_col 0 column_gates
xg9  wl3 pc_n wen verify vdd_col 0 column_gates
xg10 wl3 pc_n wen verify vdd_col 0 column_gates
xg11 wl3 pc_n wen verify vdd_col 0 column_gates
xg12 wl3 pc_n wen verify vdd_col 0 column_gates
xg13 wl3 pc_n wen verify vdd_col 0 column_gates
xg14 wl3 pc_n wen verify vdd_col 0 column_gates
xg15 wl3 pc_n wen verify vdd_col 0 column_gates

* ------------------------------------------------------------------------------
* Control wires
* ------------------------------------------------------------------------------
* As in the macro netlist: the floorplan's lengths at 0.26 fF/um, and wen
* buffered at the far column back to the controller.

cpc_n     pc_n     0 28f
cwen      wen      0 28f
cverify   verify   0 28f
cwl_en    wl_en    0 14f
xws       wen      wen_seen vdd_col 0 buf
cwen_seen wen_seen 0 28f

