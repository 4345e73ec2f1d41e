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
xdet bl blb d verify pc_n done mt mf q vdd vss detector

.ends
