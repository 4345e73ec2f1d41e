* ==============================================================================
* column.spice   one bit column of 16 cells with its periphery
* ==============================================================================

.subckt column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14
+ wl15 pc_n wen verify d q done mt mf vdd vss

* ------------------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------------------
* Even rows are mirrored in the layout; electrically every cell is the same.

xc0  bl blb wl0  vdd vss bitcell
xc1  bl blb wl1  vdd vss bitcell
xc2  bl blb wl2  vdd vss bitcell
xc3  bl blb wl3  vdd vss bitcell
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

* ------------------------------------------------------------------------------
* Periphery
* ------------------------------------------------------------------------------

xpre bl blb pc_n vdd precharge
xwd  bl blb d wen vdd vss write_driver
xdet bl blb d verify done mt mf q vdd vss detector

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* About 45 um of metal 1 a bitline (14 fF) with the cells' junctions brings
* each to about 20 fF. Each word-line segment is one cell pitch of poly and
* metal 1 (1.2 fF). These go when the column is drawn.

cbl  bl  vss 14f
cblb blb vss 14f
cw0  wl0  vss 1.2f
cw1  wl1  vss 1.2f
cw2  wl2  vss 1.2f
cw3  wl3  vss 1.2f
cw4  wl4  vss 1.2f
cw5  wl5  vss 1.2f
cw6  wl6  vss 1.2f
cw7  wl7  vss 1.2f
cw8  wl8  vss 1.2f
cw9  wl9  vss 1.2f
cw10 wl10 vss 1.2f
cw11 wl11 vss 1.2f
cw12 wl12 vss 1.2f
cw13 wl13 vss 1.2f
cw14 wl14 vss 1.2f
cw15 wl15 vss 1.2f

.ends
