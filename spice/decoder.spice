* ==============================================================================
* decoder.spice   static NAND row decoder with word-line drivers
* ==============================================================================

.subckt decoder a0 a1 a2 a3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9
+ wl10 wl11 wl12 wl13 wl14 wl15 row vdd vss

* ------------------------------------------------------------------------------
* Address complements
* ------------------------------------------------------------------------------

xa0 a0 an0 vdd vss inv
xa1 a1 an1 vdd vss inv
xa2 a2 an2 vdd vss inv
xa3 a3 an3 vdd vss inv

* ------------------------------------------------------------------------------
* 2-to-4 predecoders
* ------------------------------------------------------------------------------
* Two gates from the address pins against at least six from req to wl_en, so
* the predecode lines settle before any row gate opens.

xp00 a1  a0  p0_0 vdd vss nor2
xp01 a1  an0 p0_1 vdd vss nor2
xp02 an1 a0  p0_2 vdd vss nor2
xp03 an1 an0 p0_3 vdd vss nor2
xp10 a3  a2  p1_0 vdd vss nor2
xp11 a3  an2 p1_1 vdd vss nor2
xp12 an3 a2  p1_2 vdd vss nor2
xp13 an3 an2 p1_3 vdd vss nor2

* ------------------------------------------------------------------------------
* Row gates
* ------------------------------------------------------------------------------
* wl_en arrives last, so it takes the input next to the output. Least size,
* because wl_en switches all sixteen in every access.

xn0  wl_en p0_0 p1_0 wn0  vdd vss nand3
xn1  wl_en p0_1 p1_0 wn1  vdd vss nand3
xn2  wl_en p0_2 p1_0 wn2  vdd vss nand3
xn3  wl_en p0_3 p1_0 wn3  vdd vss nand3
xn4  wl_en p0_0 p1_1 wn4  vdd vss nand3
xn5  wl_en p0_1 p1_1 wn5  vdd vss nand3
xn6  wl_en p0_2 p1_1 wn6  vdd vss nand3
xn7  wl_en p0_3 p1_1 wn7  vdd vss nand3
xn8  wl_en p0_0 p1_2 wn8  vdd vss nand3
xn9  wl_en p0_1 p1_2 wn9  vdd vss nand3
xn10 wl_en p0_2 p1_2 wn10 vdd vss nand3
xn11 wl_en p0_3 p1_2 wn11 vdd vss nand3
xn12 wl_en p0_0 p1_3 wn12 vdd vss nand3
xn13 wl_en p0_1 p1_3 wn13 vdd vss nand3
xn14 wl_en p0_2 p1_3 wn14 vdd vss nand3
xn15 wl_en p0_3 p1_3 wn15 vdd vss nand3

* ------------------------------------------------------------------------------
* Word-line drivers
* ------------------------------------------------------------------------------
* About 35 fF of word line each: rises in about 0.1 ns at tt.

xd0  wn0  wl0  vdd vss inv wn=0.84 wp=1.68
xd1  wn1  wl1  vdd vss inv wn=0.84 wp=1.68
xd2  wn2  wl2  vdd vss inv wn=0.84 wp=1.68
xd3  wn3  wl3  vdd vss inv wn=0.84 wp=1.68
xd4  wn4  wl4  vdd vss inv wn=0.84 wp=1.68
xd5  wn5  wl5  vdd vss inv wn=0.84 wp=1.68
xd6  wn6  wl6  vdd vss inv wn=0.84 wp=1.68
xd7  wn7  wl7  vdd vss inv wn=0.84 wp=1.68
xd8  wn8  wl8  vdd vss inv wn=0.84 wp=1.68
xd9  wn9  wl9  vdd vss inv wn=0.84 wp=1.68
xd10 wn10 wl10 vdd vss inv wn=0.84 wp=1.68
xd11 wn11 wl11 vdd vss inv wn=0.84 wp=1.68
xd12 wn12 wl12 vdd vss inv wn=0.84 wp=1.68
xd13 wn13 wl13 vdd vss inv wn=0.84 wp=1.68
xd14 wn14 wl14 vdd vss inv wn=0.84 wp=1.68
xd15 wn15 wl15 vdd vss inv wn=0.84 wp=1.68

* ------------------------------------------------------------------------------
* Row signal
* ------------------------------------------------------------------------------
* row is high while any word line is; it is taken from the word lines
* themselves, so the controller sees the row close, not its enable.

xr0 wl0  wl1  wl2  wl3  rn0 vdd vss nor4
xr1 wl4  wl5  wl6  wl7  rn1 vdd vss nor4
xr2 wl8  wl9  wl10 wl11 rn2 vdd vss nor4
xr3 wl12 wl13 wl14 wl15 rn3 vdd vss nor4
xr4 rn0 rn1 rn2 rn3 row vdd vss nand4

* ------------------------------------------------------------------------------
* Floorplan wire loads
* ------------------------------------------------------------------------------
* At 0.26 fF/um. The predecode lines run the height of the 16 rows.

can0 an0 vss 2.1f
can1 an1 vss 2.1f
can2 an2 vss 2.1f
can3 an3 vss 2.1f
cp0_0 p0_0 vss 6.0f
cp0_1 p0_1 vss 6.0f
cp0_2 p0_2 vss 6.0f
cp0_3 p0_3 vss 6.0f
cp1_0 p1_0 vss 6.0f
cp1_1 p1_1 vss 6.0f
cp1_2 p1_2 vss 6.0f
cp1_3 p1_3 vss 6.0f

* row gate to driver, 3 um, and the row NOR4s to their NAND4, 10 um
cwn0  wn0  vss 0.8f
cwn1  wn1  vss 0.8f
cwn2  wn2  vss 0.8f
cwn3  wn3  vss 0.8f
cwn4  wn4  vss 0.8f
cwn5  wn5  vss 0.8f
cwn6  wn6  vss 0.8f
cwn7  wn7  vss 0.8f
cwn8  wn8  vss 0.8f
cwn9  wn9  vss 0.8f
cwn10 wn10 vss 0.8f
cwn11 wn11 vss 0.8f
cwn12 wn12 vss 0.8f
cwn13 wn13 vss 0.8f
cwn14 wn14 vss 0.8f
cwn15 wn15 vss 0.8f
crn0 rn0 vss 2.6f
crn1 rn1 vss 2.6f
crn2 rn2 vss 2.6f
crn3 rn3 vss 2.6f

.ends
