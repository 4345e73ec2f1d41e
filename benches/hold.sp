* sram16x16 hold bench: a read with req held high for 100 us

* ==============================================================================
* hold.sp   read data held while req stays high after ack
* ==============================================================================

.param vdd=1.8

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

.include ../spice/sram16x16.spice

vmacro vdd_macro 0 {vdd}
venv   vdd_env   0 {vdd}

xdut vdd_macro 0 reset req we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ ack q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ sram16x16

* Row 5 holds 00FF and every other row FF00, so each of the 16 columns reads
* one value against 15 leaking cells of the other, half the columns each way.
* .ic holds both nodes of each cell through the operating point.

.ic v(xdut.xcol0.xc0.q)=0 v(xdut.xcol0.xc0.qb)={vdd} v(xdut.xcol0.xc1.q)=0 v(xdut.xcol0.xc1.qb)={vdd} v(xdut.xcol0.xc2.q)=0 v(xdut.xcol0.xc2.qb)={vdd} v(xdut.xcol0.xc3.q)=0 v(xdut.xcol0.xc3.qb)={vdd} v(xdut.xcol0.xc4.q)=0 v(xdut.xcol0.xc4.qb)={vdd} v(xdut.xcol0.xc5.q)={vdd} v(xdut.xcol0.xc5.qb)=0 v(xdut.xcol0.xc6.q)=0 v(xdut.xcol0.xc6.qb)={vdd} v(xdut.xcol0.xc7.q)=0 v(xdut.xcol0.xc7.qb)={vdd} v(xdut.xcol0.xc8.q)=0 v(xdut.xcol0.xc8.qb)={vdd} v(xdut.xcol0.xc9.q)=0 v(xdut.xcol0.xc9.qb)={vdd} v(xdut.xcol0.xc10.q)=0 v(xdut.xcol0.xc10.qb)={vdd} v(xdut.xcol0.xc11.q)=0 v(xdut.xcol0.xc11.qb)={vdd} v(xdut.xcol0.xc12.q)=0 v(xdut.xcol0.xc12.qb)={vdd} v(xdut.xcol0.xc13.q)=0 v(xdut.xcol0.xc13.qb)={vdd} v(xdut.xcol0.xc14.q)=0 v(xdut.xcol0.xc14.qb)={vdd} v(xdut.xcol0.xc15.q)=0 v(xdut.xcol0.xc15.qb)={vdd}
.ic v(xdut.xcol1.xc0.q)=0 v(xdut.xcol1.xc0.qb)={vdd} v(xdut.xcol1.xc1.q)=0 v(xdut.xcol1.xc1.qb)={vdd} v(xdut.xcol1.xc2.q)=0 v(xdut.xcol1.xc2.qb)={vdd} v(xdut.xcol1.xc3.q)=0 v(xdut.xcol1.xc3.qb)={vdd} v(xdut.xcol1.xc4.q)=0 v(xdut.xcol1.xc4.qb)={vdd} v(xdut.xcol1.xc5.q)={vdd} v(xdut.xcol1.xc5.qb)=0 v(xdut.xcol1.xc6.q)=0 v(xdut.xcol1.xc6.qb)={vdd} v(xdut.xcol1.xc7.q)=0 v(xdut.xcol1.xc7.qb)={vdd} v(xdut.xcol1.xc8.q)=0 v(xdut.xcol1.xc8.qb)={vdd} v(xdut.xcol1.xc9.q)=0 v(xdut.xcol1.xc9.qb)={vdd} v(xdut.xcol1.xc10.q)=0 v(xdut.xcol1.xc10.qb)={vdd} v(xdut.xcol1.xc11.q)=0 v(xdut.xcol1.xc11.qb)={vdd} v(xdut.xcol1.xc12.q)=0 v(xdut.xcol1.xc12.qb)={vdd} v(xdut.xcol1.xc13.q)=0 v(xdut.xcol1.xc13.qb)={vdd} v(xdut.xcol1.xc14.q)=0 v(xdut.xcol1.xc14.qb)={vdd} v(xdut.xcol1.xc15.q)=0 v(xdut.xcol1.xc15.qb)={vdd}
.ic v(xdut.xcol2.xc0.q)=0 v(xdut.xcol2.xc0.qb)={vdd} v(xdut.xcol2.xc1.q)=0 v(xdut.xcol2.xc1.qb)={vdd} v(xdut.xcol2.xc2.q)=0 v(xdut.xcol2.xc2.qb)={vdd} v(xdut.xcol2.xc3.q)=0 v(xdut.xcol2.xc3.qb)={vdd} v(xdut.xcol2.xc4.q)=0 v(xdut.xcol2.xc4.qb)={vdd} v(xdut.xcol2.xc5.q)={vdd} v(xdut.xcol2.xc5.qb)=0 v(xdut.xcol2.xc6.q)=0 v(xdut.xcol2.xc6.qb)={vdd} v(xdut.xcol2.xc7.q)=0 v(xdut.xcol2.xc7.qb)={vdd} v(xdut.xcol2.xc8.q)=0 v(xdut.xcol2.xc8.qb)={vdd} v(xdut.xcol2.xc9.q)=0 v(xdut.xcol2.xc9.qb)={vdd} v(xdut.xcol2.xc10.q)=0 v(xdut.xcol2.xc10.qb)={vdd} v(xdut.xcol2.xc11.q)=0 v(xdut.xcol2.xc11.qb)={vdd} v(xdut.xcol2.xc12.q)=0 v(xdut.xcol2.xc12.qb)={vdd} v(xdut.xcol2.xc13.q)=0 v(xdut.xcol2.xc13.qb)={vdd} v(xdut.xcol2.xc14.q)=0 v(xdut.xcol2.xc14.qb)={vdd} v(xdut.xcol2.xc15.q)=0 v(xdut.xcol2.xc15.qb)={vdd}
.ic v(xdut.xcol3.xc0.q)=0 v(xdut.xcol3.xc0.qb)={vdd} v(xdut.xcol3.xc1.q)=0 v(xdut.xcol3.xc1.qb)={vdd} v(xdut.xcol3.xc2.q)=0 v(xdut.xcol3.xc2.qb)={vdd} v(xdut.xcol3.xc3.q)=0 v(xdut.xcol3.xc3.qb)={vdd} v(xdut.xcol3.xc4.q)=0 v(xdut.xcol3.xc4.qb)={vdd} v(xdut.xcol3.xc5.q)={vdd} v(xdut.xcol3.xc5.qb)=0 v(xdut.xcol3.xc6.q)=0 v(xdut.xcol3.xc6.qb)={vdd} v(xdut.xcol3.xc7.q)=0 v(xdut.xcol3.xc7.qb)={vdd} v(xdut.xcol3.xc8.q)=0 v(xdut.xcol3.xc8.qb)={vdd} v(xdut.xcol3.xc9.q)=0 v(xdut.xcol3.xc9.qb)={vdd} v(xdut.xcol3.xc10.q)=0 v(xdut.xcol3.xc10.qb)={vdd} v(xdut.xcol3.xc11.q)=0 v(xdut.xcol3.xc11.qb)={vdd} v(xdut.xcol3.xc12.q)=0 v(xdut.xcol3.xc12.qb)={vdd} v(xdut.xcol3.xc13.q)=0 v(xdut.xcol3.xc13.qb)={vdd} v(xdut.xcol3.xc14.q)=0 v(xdut.xcol3.xc14.qb)={vdd} v(xdut.xcol3.xc15.q)=0 v(xdut.xcol3.xc15.qb)={vdd}
.ic v(xdut.xcol4.xc0.q)=0 v(xdut.xcol4.xc0.qb)={vdd} v(xdut.xcol4.xc1.q)=0 v(xdut.xcol4.xc1.qb)={vdd} v(xdut.xcol4.xc2.q)=0 v(xdut.xcol4.xc2.qb)={vdd} v(xdut.xcol4.xc3.q)=0 v(xdut.xcol4.xc3.qb)={vdd} v(xdut.xcol4.xc4.q)=0 v(xdut.xcol4.xc4.qb)={vdd} v(xdut.xcol4.xc5.q)={vdd} v(xdut.xcol4.xc5.qb)=0 v(xdut.xcol4.xc6.q)=0 v(xdut.xcol4.xc6.qb)={vdd} v(xdut.xcol4.xc7.q)=0 v(xdut.xcol4.xc7.qb)={vdd} v(xdut.xcol4.xc8.q)=0 v(xdut.xcol4.xc8.qb)={vdd} v(xdut.xcol4.xc9.q)=0 v(xdut.xcol4.xc9.qb)={vdd} v(xdut.xcol4.xc10.q)=0 v(xdut.xcol4.xc10.qb)={vdd} v(xdut.xcol4.xc11.q)=0 v(xdut.xcol4.xc11.qb)={vdd} v(xdut.xcol4.xc12.q)=0 v(xdut.xcol4.xc12.qb)={vdd} v(xdut.xcol4.xc13.q)=0 v(xdut.xcol4.xc13.qb)={vdd} v(xdut.xcol4.xc14.q)=0 v(xdut.xcol4.xc14.qb)={vdd} v(xdut.xcol4.xc15.q)=0 v(xdut.xcol4.xc15.qb)={vdd}
.ic v(xdut.xcol5.xc0.q)=0 v(xdut.xcol5.xc0.qb)={vdd} v(xdut.xcol5.xc1.q)=0 v(xdut.xcol5.xc1.qb)={vdd} v(xdut.xcol5.xc2.q)=0 v(xdut.xcol5.xc2.qb)={vdd} v(xdut.xcol5.xc3.q)=0 v(xdut.xcol5.xc3.qb)={vdd} v(xdut.xcol5.xc4.q)=0 v(xdut.xcol5.xc4.qb)={vdd} v(xdut.xcol5.xc5.q)={vdd} v(xdut.xcol5.xc5.qb)=0 v(xdut.xcol5.xc6.q)=0 v(xdut.xcol5.xc6.qb)={vdd} v(xdut.xcol5.xc7.q)=0 v(xdut.xcol5.xc7.qb)={vdd} v(xdut.xcol5.xc8.q)=0 v(xdut.xcol5.xc8.qb)={vdd} v(xdut.xcol5.xc9.q)=0 v(xdut.xcol5.xc9.qb)={vdd} v(xdut.xcol5.xc10.q)=0 v(xdut.xcol5.xc10.qb)={vdd} v(xdut.xcol5.xc11.q)=0 v(xdut.xcol5.xc11.qb)={vdd} v(xdut.xcol5.xc12.q)=0 v(xdut.xcol5.xc12.qb)={vdd} v(xdut.xcol5.xc13.q)=0 v(xdut.xcol5.xc13.qb)={vdd} v(xdut.xcol5.xc14.q)=0 v(xdut.xcol5.xc14.qb)={vdd} v(xdut.xcol5.xc15.q)=0 v(xdut.xcol5.xc15.qb)={vdd}
.ic v(xdut.xcol6.xc0.q)=0 v(xdut.xcol6.xc0.qb)={vdd} v(xdut.xcol6.xc1.q)=0 v(xdut.xcol6.xc1.qb)={vdd} v(xdut.xcol6.xc2.q)=0 v(xdut.xcol6.xc2.qb)={vdd} v(xdut.xcol6.xc3.q)=0 v(xdut.xcol6.xc3.qb)={vdd} v(xdut.xcol6.xc4.q)=0 v(xdut.xcol6.xc4.qb)={vdd} v(xdut.xcol6.xc5.q)={vdd} v(xdut.xcol6.xc5.qb)=0 v(xdut.xcol6.xc6.q)=0 v(xdut.xcol6.xc6.qb)={vdd} v(xdut.xcol6.xc7.q)=0 v(xdut.xcol6.xc7.qb)={vdd} v(xdut.xcol6.xc8.q)=0 v(xdut.xcol6.xc8.qb)={vdd} v(xdut.xcol6.xc9.q)=0 v(xdut.xcol6.xc9.qb)={vdd} v(xdut.xcol6.xc10.q)=0 v(xdut.xcol6.xc10.qb)={vdd} v(xdut.xcol6.xc11.q)=0 v(xdut.xcol6.xc11.qb)={vdd} v(xdut.xcol6.xc12.q)=0 v(xdut.xcol6.xc12.qb)={vdd} v(xdut.xcol6.xc13.q)=0 v(xdut.xcol6.xc13.qb)={vdd} v(xdut.xcol6.xc14.q)=0 v(xdut.xcol6.xc14.qb)={vdd} v(xdut.xcol6.xc15.q)=0 v(xdut.xcol6.xc15.qb)={vdd}
.ic v(xdut.xcol7.xc0.q)=0 v(xdut.xcol7.xc0.qb)={vdd} v(xdut.xcol7.xc1.q)=0 v(xdut.xcol7.xc1.qb)={vdd} v(xdut.xcol7.xc2.q)=0 v(xdut.xcol7.xc2.qb)={vdd} v(xdut.xcol7.xc3.q)=0 v(xdut.xcol7.xc3.qb)={vdd} v(xdut.xcol7.xc4.q)=0 v(xdut.xcol7.xc4.qb)={vdd} v(xdut.xcol7.xc5.q)={vdd} v(xdut.xcol7.xc5.qb)=0 v(xdut.xcol7.xc6.q)=0 v(xdut.xcol7.xc6.qb)={vdd} v(xdut.xcol7.xc7.q)=0 v(xdut.xcol7.xc7.qb)={vdd} v(xdut.xcol7.xc8.q)=0 v(xdut.xcol7.xc8.qb)={vdd} v(xdut.xcol7.xc9.q)=0 v(xdut.xcol7.xc9.qb)={vdd} v(xdut.xcol7.xc10.q)=0 v(xdut.xcol7.xc10.qb)={vdd} v(xdut.xcol7.xc11.q)=0 v(xdut.xcol7.xc11.qb)={vdd} v(xdut.xcol7.xc12.q)=0 v(xdut.xcol7.xc12.qb)={vdd} v(xdut.xcol7.xc13.q)=0 v(xdut.xcol7.xc13.qb)={vdd} v(xdut.xcol7.xc14.q)=0 v(xdut.xcol7.xc14.qb)={vdd} v(xdut.xcol7.xc15.q)=0 v(xdut.xcol7.xc15.qb)={vdd}
.ic v(xdut.xcol8.xc0.q)={vdd} v(xdut.xcol8.xc0.qb)=0 v(xdut.xcol8.xc1.q)={vdd} v(xdut.xcol8.xc1.qb)=0 v(xdut.xcol8.xc2.q)={vdd} v(xdut.xcol8.xc2.qb)=0 v(xdut.xcol8.xc3.q)={vdd} v(xdut.xcol8.xc3.qb)=0 v(xdut.xcol8.xc4.q)={vdd} v(xdut.xcol8.xc4.qb)=0 v(xdut.xcol8.xc5.q)=0 v(xdut.xcol8.xc5.qb)={vdd} v(xdut.xcol8.xc6.q)={vdd} v(xdut.xcol8.xc6.qb)=0 v(xdut.xcol8.xc7.q)={vdd} v(xdut.xcol8.xc7.qb)=0 v(xdut.xcol8.xc8.q)={vdd} v(xdut.xcol8.xc8.qb)=0 v(xdut.xcol8.xc9.q)={vdd} v(xdut.xcol8.xc9.qb)=0 v(xdut.xcol8.xc10.q)={vdd} v(xdut.xcol8.xc10.qb)=0 v(xdut.xcol8.xc11.q)={vdd} v(xdut.xcol8.xc11.qb)=0 v(xdut.xcol8.xc12.q)={vdd} v(xdut.xcol8.xc12.qb)=0 v(xdut.xcol8.xc13.q)={vdd} v(xdut.xcol8.xc13.qb)=0 v(xdut.xcol8.xc14.q)={vdd} v(xdut.xcol8.xc14.qb)=0 v(xdut.xcol8.xc15.q)={vdd} v(xdut.xcol8.xc15.qb)=0
.ic v(xdut.xcol9.xc0.q)={vdd} v(xdut.xcol9.xc0.qb)=0 v(xdut.xcol9.xc1.q)={vdd} v(xdut.xcol9.xc1.qb)=0 v(xdut.xcol9.xc2.q)={vdd} v(xdut.xcol9.xc2.qb)=0 v(xdut.xcol9.xc3.q)={vdd} v(xdut.xcol9.xc3.qb)=0 v(xdut.xcol9.xc4.q)={vdd} v(xdut.xcol9.xc4.qb)=0 v(xdut.xcol9.xc5.q)=0 v(xdut.xcol9.xc5.qb)={vdd} v(xdut.xcol9.xc6.q)={vdd} v(xdut.xcol9.xc6.qb)=0 v(xdut.xcol9.xc7.q)={vdd} v(xdut.xcol9.xc7.qb)=0 v(xdut.xcol9.xc8.q)={vdd} v(xdut.xcol9.xc8.qb)=0 v(xdut.xcol9.xc9.q)={vdd} v(xdut.xcol9.xc9.qb)=0 v(xdut.xcol9.xc10.q)={vdd} v(xdut.xcol9.xc10.qb)=0 v(xdut.xcol9.xc11.q)={vdd} v(xdut.xcol9.xc11.qb)=0 v(xdut.xcol9.xc12.q)={vdd} v(xdut.xcol9.xc12.qb)=0 v(xdut.xcol9.xc13.q)={vdd} v(xdut.xcol9.xc13.qb)=0 v(xdut.xcol9.xc14.q)={vdd} v(xdut.xcol9.xc14.qb)=0 v(xdut.xcol9.xc15.q)={vdd} v(xdut.xcol9.xc15.qb)=0
.ic v(xdut.xcol10.xc0.q)={vdd} v(xdut.xcol10.xc0.qb)=0 v(xdut.xcol10.xc1.q)={vdd} v(xdut.xcol10.xc1.qb)=0 v(xdut.xcol10.xc2.q)={vdd} v(xdut.xcol10.xc2.qb)=0 v(xdut.xcol10.xc3.q)={vdd} v(xdut.xcol10.xc3.qb)=0 v(xdut.xcol10.xc4.q)={vdd} v(xdut.xcol10.xc4.qb)=0 v(xdut.xcol10.xc5.q)=0 v(xdut.xcol10.xc5.qb)={vdd} v(xdut.xcol10.xc6.q)={vdd} v(xdut.xcol10.xc6.qb)=0 v(xdut.xcol10.xc7.q)={vdd} v(xdut.xcol10.xc7.qb)=0 v(xdut.xcol10.xc8.q)={vdd} v(xdut.xcol10.xc8.qb)=0 v(xdut.xcol10.xc9.q)={vdd} v(xdut.xcol10.xc9.qb)=0 v(xdut.xcol10.xc10.q)={vdd} v(xdut.xcol10.xc10.qb)=0 v(xdut.xcol10.xc11.q)={vdd} v(xdut.xcol10.xc11.qb)=0 v(xdut.xcol10.xc12.q)={vdd} v(xdut.xcol10.xc12.qb)=0 v(xdut.xcol10.xc13.q)={vdd} v(xdut.xcol10.xc13.qb)=0 v(xdut.xcol10.xc14.q)={vdd} v(xdut.xcol10.xc14.qb)=0 v(xdut.xcol10.xc15.q)={vdd} v(xdut.xcol10.xc15.qb)=0
.ic v(xdut.xcol11.xc0.q)={vdd} v(xdut.xcol11.xc0.qb)=0 v(xdut.xcol11.xc1.q)={vdd} v(xdut.xcol11.xc1.qb)=0 v(xdut.xcol11.xc2.q)={vdd} v(xdut.xcol11.xc2.qb)=0 v(xdut.xcol11.xc3.q)={vdd} v(xdut.xcol11.xc3.qb)=0 v(xdut.xcol11.xc4.q)={vdd} v(xdut.xcol11.xc4.qb)=0 v(xdut.xcol11.xc5.q)=0 v(xdut.xcol11.xc5.qb)={vdd} v(xdut.xcol11.xc6.q)={vdd} v(xdut.xcol11.xc6.qb)=0 v(xdut.xcol11.xc7.q)={vdd} v(xdut.xcol11.xc7.qb)=0 v(xdut.xcol11.xc8.q)={vdd} v(xdut.xcol11.xc8.qb)=0 v(xdut.xcol11.xc9.q)={vdd} v(xdut.xcol11.xc9.qb)=0 v(xdut.xcol11.xc10.q)={vdd} v(xdut.xcol11.xc10.qb)=0 v(xdut.xcol11.xc11.q)={vdd} v(xdut.xcol11.xc11.qb)=0 v(xdut.xcol11.xc12.q)={vdd} v(xdut.xcol11.xc12.qb)=0 v(xdut.xcol11.xc13.q)={vdd} v(xdut.xcol11.xc13.qb)=0 v(xdut.xcol11.xc14.q)={vdd} v(xdut.xcol11.xc14.qb)=0 v(xdut.xcol11.xc15.q)={vdd} v(xdut.xcol11.xc15.qb)=0
.ic v(xdut.xcol12.xc0.q)={vdd} v(xdut.xcol12.xc0.qb)=0 v(xdut.xcol12.xc1.q)={vdd} v(xdut.xcol12.xc1.qb)=0 v(xdut.xcol12.xc2.q)={vdd} v(xdut.xcol12.xc2.qb)=0 v(xdut.xcol12.xc3.q)={vdd} v(xdut.xcol12.xc3.qb)=0 v(xdut.xcol12.xc4.q)={vdd} v(xdut.xcol12.xc4.qb)=0 v(xdut.xcol12.xc5.q)=0 v(xdut.xcol12.xc5.qb)={vdd} v(xdut.xcol12.xc6.q)={vdd} v(xdut.xcol12.xc6.qb)=0 v(xdut.xcol12.xc7.q)={vdd} v(xdut.xcol12.xc7.qb)=0 v(xdut.xcol12.xc8.q)={vdd} v(xdut.xcol12.xc8.qb)=0 v(xdut.xcol12.xc9.q)={vdd} v(xdut.xcol12.xc9.qb)=0 v(xdut.xcol12.xc10.q)={vdd} v(xdut.xcol12.xc10.qb)=0 v(xdut.xcol12.xc11.q)={vdd} v(xdut.xcol12.xc11.qb)=0 v(xdut.xcol12.xc12.q)={vdd} v(xdut.xcol12.xc12.qb)=0 v(xdut.xcol12.xc13.q)={vdd} v(xdut.xcol12.xc13.qb)=0 v(xdut.xcol12.xc14.q)={vdd} v(xdut.xcol12.xc14.qb)=0 v(xdut.xcol12.xc15.q)={vdd} v(xdut.xcol12.xc15.qb)=0
.ic v(xdut.xcol13.xc0.q)={vdd} v(xdut.xcol13.xc0.qb)=0 v(xdut.xcol13.xc1.q)={vdd} v(xdut.xcol13.xc1.qb)=0 v(xdut.xcol13.xc2.q)={vdd} v(xdut.xcol13.xc2.qb)=0 v(xdut.xcol13.xc3.q)={vdd} v(xdut.xcol13.xc3.qb)=0 v(xdut.xcol13.xc4.q)={vdd} v(xdut.xcol13.xc4.qb)=0 v(xdut.xcol13.xc5.q)=0 v(xdut.xcol13.xc5.qb)={vdd} v(xdut.xcol13.xc6.q)={vdd} v(xdut.xcol13.xc6.qb)=0 v(xdut.xcol13.xc7.q)={vdd} v(xdut.xcol13.xc7.qb)=0 v(xdut.xcol13.xc8.q)={vdd} v(xdut.xcol13.xc8.qb)=0 v(xdut.xcol13.xc9.q)={vdd} v(xdut.xcol13.xc9.qb)=0 v(xdut.xcol13.xc10.q)={vdd} v(xdut.xcol13.xc10.qb)=0 v(xdut.xcol13.xc11.q)={vdd} v(xdut.xcol13.xc11.qb)=0 v(xdut.xcol13.xc12.q)={vdd} v(xdut.xcol13.xc12.qb)=0 v(xdut.xcol13.xc13.q)={vdd} v(xdut.xcol13.xc13.qb)=0 v(xdut.xcol13.xc14.q)={vdd} v(xdut.xcol13.xc14.qb)=0 v(xdut.xcol13.xc15.q)={vdd} v(xdut.xcol13.xc15.qb)=0
.ic v(xdut.xcol14.xc0.q)={vdd} v(xdut.xcol14.xc0.qb)=0 v(xdut.xcol14.xc1.q)={vdd} v(xdut.xcol14.xc1.qb)=0 v(xdut.xcol14.xc2.q)={vdd} v(xdut.xcol14.xc2.qb)=0 v(xdut.xcol14.xc3.q)={vdd} v(xdut.xcol14.xc3.qb)=0 v(xdut.xcol14.xc4.q)={vdd} v(xdut.xcol14.xc4.qb)=0 v(xdut.xcol14.xc5.q)=0 v(xdut.xcol14.xc5.qb)={vdd} v(xdut.xcol14.xc6.q)={vdd} v(xdut.xcol14.xc6.qb)=0 v(xdut.xcol14.xc7.q)={vdd} v(xdut.xcol14.xc7.qb)=0 v(xdut.xcol14.xc8.q)={vdd} v(xdut.xcol14.xc8.qb)=0 v(xdut.xcol14.xc9.q)={vdd} v(xdut.xcol14.xc9.qb)=0 v(xdut.xcol14.xc10.q)={vdd} v(xdut.xcol14.xc10.qb)=0 v(xdut.xcol14.xc11.q)={vdd} v(xdut.xcol14.xc11.qb)=0 v(xdut.xcol14.xc12.q)={vdd} v(xdut.xcol14.xc12.qb)=0 v(xdut.xcol14.xc13.q)={vdd} v(xdut.xcol14.xc13.qb)=0 v(xdut.xcol14.xc14.q)={vdd} v(xdut.xcol14.xc14.qb)=0 v(xdut.xcol14.xc15.q)={vdd} v(xdut.xcol14.xc15.qb)=0
.ic v(xdut.xcol15.xc0.q)={vdd} v(xdut.xcol15.xc0.qb)=0 v(xdut.xcol15.xc1.q)={vdd} v(xdut.xcol15.xc1.qb)=0 v(xdut.xcol15.xc2.q)={vdd} v(xdut.xcol15.xc2.qb)=0 v(xdut.xcol15.xc3.q)={vdd} v(xdut.xcol15.xc3.qb)=0 v(xdut.xcol15.xc4.q)={vdd} v(xdut.xcol15.xc4.qb)=0 v(xdut.xcol15.xc5.q)=0 v(xdut.xcol15.xc5.qb)={vdd} v(xdut.xcol15.xc6.q)={vdd} v(xdut.xcol15.xc6.qb)=0 v(xdut.xcol15.xc7.q)={vdd} v(xdut.xcol15.xc7.qb)=0 v(xdut.xcol15.xc8.q)={vdd} v(xdut.xcol15.xc8.qb)=0 v(xdut.xcol15.xc9.q)={vdd} v(xdut.xcol15.xc9.qb)=0 v(xdut.xcol15.xc10.q)={vdd} v(xdut.xcol15.xc10.qb)=0 v(xdut.xcol15.xc11.q)={vdd} v(xdut.xcol15.xc11.qb)=0 v(xdut.xcol15.xc12.q)={vdd} v(xdut.xcol15.xc12.qb)=0 v(xdut.xcol15.xc13.q)={vdd} v(xdut.xcol15.xc13.qb)=0 v(xdut.xcol15.xc14.q)={vdd} v(xdut.xcol15.xc14.qb)=0 v(xdut.xcol15.xc15.q)={vdd} v(xdut.xcol15.xc15.qb)=0

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Reset, then a read of row 5 whose req stays high for 100 us, as a slow
* host may hold it. Sources with 100 ps edges feed kit buffers.

vreset s_reset 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
vreq   s_req   0 pwl(0 0 8n 0 8.1n {vdd} 100.008u {vdd} 100.0081u 0)
va0    s_a0    0 {vdd}
va2    s_a2    0 {vdd}
xbuf_reset s_reset 0 0 vdd_env vdd_env reset sky130_fd_sc_hd__buf_2
xbuf_req   s_req   0 0 vdd_env vdd_env req   sky130_fd_sc_hd__buf_2
xbuf_a0    s_a0    0 0 vdd_env vdd_env a0    sky130_fd_sc_hd__buf_2
xbuf_a2    s_a2    0 0 vdd_env vdd_env a2    sky130_fd_sc_hd__buf_2

* Inputs held low go through kit buffers too.

xbuf_we  0 0 0 vdd_env vdd_env we  sky130_fd_sc_hd__buf_2
xbuf_a1  0 0 0 vdd_env vdd_env a1  sky130_fd_sc_hd__buf_2
xbuf_a3  0 0 0 vdd_env vdd_env a3  sky130_fd_sc_hd__buf_2
xbuf_d0  0 0 0 vdd_env vdd_env d0  sky130_fd_sc_hd__buf_2
xbuf_d1  0 0 0 vdd_env vdd_env d1  sky130_fd_sc_hd__buf_2
xbuf_d2  0 0 0 vdd_env vdd_env d2  sky130_fd_sc_hd__buf_2
xbuf_d3  0 0 0 vdd_env vdd_env d3  sky130_fd_sc_hd__buf_2
xbuf_d4  0 0 0 vdd_env vdd_env d4  sky130_fd_sc_hd__buf_2
xbuf_d5  0 0 0 vdd_env vdd_env d5  sky130_fd_sc_hd__buf_2
xbuf_d6  0 0 0 vdd_env vdd_env d6  sky130_fd_sc_hd__buf_2
xbuf_d7  0 0 0 vdd_env vdd_env d7  sky130_fd_sc_hd__buf_2
xbuf_d8  0 0 0 vdd_env vdd_env d8  sky130_fd_sc_hd__buf_2
xbuf_d9  0 0 0 vdd_env vdd_env d9  sky130_fd_sc_hd__buf_2
xbuf_d10 0 0 0 vdd_env vdd_env d10 sky130_fd_sc_hd__buf_2
xbuf_d11 0 0 0 vdd_env vdd_env d11 sky130_fd_sc_hd__buf_2
xbuf_d12 0 0 0 vdd_env vdd_env d12 sky130_fd_sc_hd__buf_2
xbuf_d13 0 0 0 vdd_env vdd_env d13 sky130_fd_sc_hd__buf_2
xbuf_d14 0 0 0 vdd_env vdd_env d14 sky130_fd_sc_hd__buf_2
xbuf_d15 0 0 0 vdd_env vdd_env d15 sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

xinv_ack  ack  0 0 vdd_env vdd_env ack_n  sky130_fd_sc_hd__inv_1
xinv_q0   q0   0 0 vdd_env vdd_env q0_n   sky130_fd_sc_hd__inv_1
xinv_q1   q1   0 0 vdd_env vdd_env q1_n   sky130_fd_sc_hd__inv_1
xinv_q2   q2   0 0 vdd_env vdd_env q2_n   sky130_fd_sc_hd__inv_1
xinv_q3   q3   0 0 vdd_env vdd_env q3_n   sky130_fd_sc_hd__inv_1
xinv_q4   q4   0 0 vdd_env vdd_env q4_n   sky130_fd_sc_hd__inv_1
xinv_q5   q5   0 0 vdd_env vdd_env q5_n   sky130_fd_sc_hd__inv_1
xinv_q6   q6   0 0 vdd_env vdd_env q6_n   sky130_fd_sc_hd__inv_1
xinv_q7   q7   0 0 vdd_env vdd_env q7_n   sky130_fd_sc_hd__inv_1
xinv_q8   q8   0 0 vdd_env vdd_env q8_n   sky130_fd_sc_hd__inv_1
xinv_q9   q9   0 0 vdd_env vdd_env q9_n   sky130_fd_sc_hd__inv_1
xinv_q10  q10  0 0 vdd_env vdd_env q10_n  sky130_fd_sc_hd__inv_1
xinv_q11  q11  0 0 vdd_env vdd_env q11_n  sky130_fd_sc_hd__inv_1
xinv_q12  q12  0 0 vdd_env vdd_env q12_n  sky130_fd_sc_hd__inv_1
xinv_q13  q13  0 0 vdd_env vdd_env q13_n  sky130_fd_sc_hd__inv_1
xinv_q14  q14  0 0 vdd_env vdd_env q14_n  sky130_fd_sc_hd__inv_1
xinv_q15  q15  0 0 vdd_env vdd_env q15_n  sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* This bench judges function, not timing. The 20 ns step bounds the time
* points of the long hold, and the edges of the read and the return still take
* their own short steps under trtol=1.

.option method=trap reltol=2e-3 klu
.tran 20n 100.1u

.control
save ack vdd_macro q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
run
rusage all

* Count
* A bit is held if it reads right both at the end of the hold and after the
* return phase. A read never acknowledged counts no bit.
let last = length(time) - 1
let half = v(vdd_macro)[0] / 2
meas tran ack_peak max v(ack) from=8n to=100u
let bits_held = 0
if ack_peak > half
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran q_hold find v(q$bit) at=100u
    let q_end = v(q$bit)[last]
    let expect_high = 0
    if $bit < 8
      let expect_high = 1
    end
    if expect_high > 0.5 & q_hold > half & q_end > half
      let bits_held = bits_held + 1
    end
    if expect_high < 0.5 & q_hold < half & q_end < half
      let bits_held = bits_held + 1
    end
  end
end
print bits_held
.endc

.end
