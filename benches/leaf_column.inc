* ==============================================================================
* leaf_column.inc   one column built from its leaf cells
* ==============================================================================

* ------------------------------------------------------------------------------
* Column from leaf cells
* ------------------------------------------------------------------------------
* The column of the macro without row 3, whose cell the bench places on bl
* and blb. Each bitline carries the sum of the extracted column's capacitors
* on it, plus bitline_load from the bench; redo both wire values when the
* column layout changes.

.subckt leaf_column wl0 wl1 wl2 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13
+ wl14 wl15 bl blb pc_n wen verify d q done mt mf vdd vss bitline_load=0
xc0  bl blb wl0  vdd vss bitcell
xc1  bl blb wl1  vdd vss bitcell
xc2  bl blb wl2  vdd vss bitcell
xc4  bl blb wl4  vdd vss bitcell
xc5  bl blb wl5  vdd vss bitcell
xc6  bl blb wl6  vdd vss bitcell
xc7  bl blb wl7  vdd vss bitcell
xc8  bl blb wl8  vdd vss bitcell
xc9  bl blb wl9  vdd vss bitcell
xc10 bl blb wl10 vdd vss bitcell
xc11 bl blb wl11 vdd vss bitcell
xc12 bl blb wl12 vdd vss bitcell
xc13 bl blb wl13 vdd vss bitcell
xc14 bl blb wl14 vdd vss bitcell
xc15 bl blb wl15 vdd vss bitcell
xpre bl blb pc_n vdd precharge
xwd  bl blb d wen vdd vss write_driver
xdet bl blb d verify pc_n done mt mf q vdd vss detector
cbl  bl  vss {8.8f + bitline_load}
cblb blb vss {8.8f + bitline_load}
.ends
