* sram16x16 retry bench: a write whose first verify fails in one column

* ==============================================================================
* retry.sp   write retried after a one-column mismatch, then read back
* ==============================================================================

.param vdd=1.8

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------
* The macro has a supply of its own, so that its energy is kept apart from
* the kit cells around it.

.include ../spice/sram16x16.spice

vmacro vdd_macro 0 {vdd}
venv   vdd_env   0 {vdd}

xdut vdd_macro 0 reset req we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ ack q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ sram16x16

* Every cell starts holding 0. .ic holds both nodes through the operating
* point, where .nodeset was lost and left the symmetric cells metastable.

.ic v(xdut.xcol0.xc0.q)=0 v(xdut.xcol0.xc0.qb)={vdd} v(xdut.xcol0.xc1.q)=0 v(xdut.xcol0.xc1.qb)={vdd} v(xdut.xcol0.xc2.q)=0 v(xdut.xcol0.xc2.qb)={vdd} v(xdut.xcol0.xc3.q)=0 v(xdut.xcol0.xc3.qb)={vdd} v(xdut.xcol0.xc4.q)=0 v(xdut.xcol0.xc4.qb)={vdd} v(xdut.xcol0.xc5.q)=0 v(xdut.xcol0.xc5.qb)={vdd} v(xdut.xcol0.xc6.q)=0 v(xdut.xcol0.xc6.qb)={vdd} v(xdut.xcol0.xc7.q)=0 v(xdut.xcol0.xc7.qb)={vdd} v(xdut.xcol0.xc8.q)=0 v(xdut.xcol0.xc8.qb)={vdd} v(xdut.xcol0.xc9.q)=0 v(xdut.xcol0.xc9.qb)={vdd} v(xdut.xcol0.xc10.q)=0 v(xdut.xcol0.xc10.qb)={vdd} v(xdut.xcol0.xc11.q)=0 v(xdut.xcol0.xc11.qb)={vdd} v(xdut.xcol0.xc12.q)=0 v(xdut.xcol0.xc12.qb)={vdd} v(xdut.xcol0.xc13.q)=0 v(xdut.xcol0.xc13.qb)={vdd} v(xdut.xcol0.xc14.q)=0 v(xdut.xcol0.xc14.qb)={vdd} v(xdut.xcol0.xc15.q)=0 v(xdut.xcol0.xc15.qb)={vdd}
.ic v(xdut.xcol1.xc0.q)=0 v(xdut.xcol1.xc0.qb)={vdd} v(xdut.xcol1.xc1.q)=0 v(xdut.xcol1.xc1.qb)={vdd} v(xdut.xcol1.xc2.q)=0 v(xdut.xcol1.xc2.qb)={vdd} v(xdut.xcol1.xc3.q)=0 v(xdut.xcol1.xc3.qb)={vdd} v(xdut.xcol1.xc4.q)=0 v(xdut.xcol1.xc4.qb)={vdd} v(xdut.xcol1.xc5.q)=0 v(xdut.xcol1.xc5.qb)={vdd} v(xdut.xcol1.xc6.q)=0 v(xdut.xcol1.xc6.qb)={vdd} v(xdut.xcol1.xc7.q)=0 v(xdut.xcol1.xc7.qb)={vdd} v(xdut.xcol1.xc8.q)=0 v(xdut.xcol1.xc8.qb)={vdd} v(xdut.xcol1.xc9.q)=0 v(xdut.xcol1.xc9.qb)={vdd} v(xdut.xcol1.xc10.q)=0 v(xdut.xcol1.xc10.qb)={vdd} v(xdut.xcol1.xc11.q)=0 v(xdut.xcol1.xc11.qb)={vdd} v(xdut.xcol1.xc12.q)=0 v(xdut.xcol1.xc12.qb)={vdd} v(xdut.xcol1.xc13.q)=0 v(xdut.xcol1.xc13.qb)={vdd} v(xdut.xcol1.xc14.q)=0 v(xdut.xcol1.xc14.qb)={vdd} v(xdut.xcol1.xc15.q)=0 v(xdut.xcol1.xc15.qb)={vdd}
.ic v(xdut.xcol2.xc0.q)=0 v(xdut.xcol2.xc0.qb)={vdd} v(xdut.xcol2.xc1.q)=0 v(xdut.xcol2.xc1.qb)={vdd} v(xdut.xcol2.xc2.q)=0 v(xdut.xcol2.xc2.qb)={vdd} v(xdut.xcol2.xc3.q)=0 v(xdut.xcol2.xc3.qb)={vdd} v(xdut.xcol2.xc4.q)=0 v(xdut.xcol2.xc4.qb)={vdd} v(xdut.xcol2.xc5.q)=0 v(xdut.xcol2.xc5.qb)={vdd} v(xdut.xcol2.xc6.q)=0 v(xdut.xcol2.xc6.qb)={vdd} v(xdut.xcol2.xc7.q)=0 v(xdut.xcol2.xc7.qb)={vdd} v(xdut.xcol2.xc8.q)=0 v(xdut.xcol2.xc8.qb)={vdd} v(xdut.xcol2.xc9.q)=0 v(xdut.xcol2.xc9.qb)={vdd} v(xdut.xcol2.xc10.q)=0 v(xdut.xcol2.xc10.qb)={vdd} v(xdut.xcol2.xc11.q)=0 v(xdut.xcol2.xc11.qb)={vdd} v(xdut.xcol2.xc12.q)=0 v(xdut.xcol2.xc12.qb)={vdd} v(xdut.xcol2.xc13.q)=0 v(xdut.xcol2.xc13.qb)={vdd} v(xdut.xcol2.xc14.q)=0 v(xdut.xcol2.xc14.qb)={vdd} v(xdut.xcol2.xc15.q)=0 v(xdut.xcol2.xc15.qb)={vdd}
.ic v(xdut.xcol3.xc0.q)=0 v(xdut.xcol3.xc0.qb)={vdd} v(xdut.xcol3.xc1.q)=0 v(xdut.xcol3.xc1.qb)={vdd} v(xdut.xcol3.xc2.q)=0 v(xdut.xcol3.xc2.qb)={vdd} v(xdut.xcol3.xc3.q)=0 v(xdut.xcol3.xc3.qb)={vdd} v(xdut.xcol3.xc4.q)=0 v(xdut.xcol3.xc4.qb)={vdd} v(xdut.xcol3.xc5.q)=0 v(xdut.xcol3.xc5.qb)={vdd} v(xdut.xcol3.xc6.q)=0 v(xdut.xcol3.xc6.qb)={vdd} v(xdut.xcol3.xc7.q)=0 v(xdut.xcol3.xc7.qb)={vdd} v(xdut.xcol3.xc8.q)=0 v(xdut.xcol3.xc8.qb)={vdd} v(xdut.xcol3.xc9.q)=0 v(xdut.xcol3.xc9.qb)={vdd} v(xdut.xcol3.xc10.q)=0 v(xdut.xcol3.xc10.qb)={vdd} v(xdut.xcol3.xc11.q)=0 v(xdut.xcol3.xc11.qb)={vdd} v(xdut.xcol3.xc12.q)=0 v(xdut.xcol3.xc12.qb)={vdd} v(xdut.xcol3.xc13.q)=0 v(xdut.xcol3.xc13.qb)={vdd} v(xdut.xcol3.xc14.q)=0 v(xdut.xcol3.xc14.qb)={vdd} v(xdut.xcol3.xc15.q)=0 v(xdut.xcol3.xc15.qb)={vdd}
.ic v(xdut.xcol4.xc0.q)=0 v(xdut.xcol4.xc0.qb)={vdd} v(xdut.xcol4.xc1.q)=0 v(xdut.xcol4.xc1.qb)={vdd} v(xdut.xcol4.xc2.q)=0 v(xdut.xcol4.xc2.qb)={vdd} v(xdut.xcol4.xc3.q)=0 v(xdut.xcol4.xc3.qb)={vdd} v(xdut.xcol4.xc4.q)=0 v(xdut.xcol4.xc4.qb)={vdd} v(xdut.xcol4.xc5.q)=0 v(xdut.xcol4.xc5.qb)={vdd} v(xdut.xcol4.xc6.q)=0 v(xdut.xcol4.xc6.qb)={vdd} v(xdut.xcol4.xc7.q)=0 v(xdut.xcol4.xc7.qb)={vdd} v(xdut.xcol4.xc8.q)=0 v(xdut.xcol4.xc8.qb)={vdd} v(xdut.xcol4.xc9.q)=0 v(xdut.xcol4.xc9.qb)={vdd} v(xdut.xcol4.xc10.q)=0 v(xdut.xcol4.xc10.qb)={vdd} v(xdut.xcol4.xc11.q)=0 v(xdut.xcol4.xc11.qb)={vdd} v(xdut.xcol4.xc12.q)=0 v(xdut.xcol4.xc12.qb)={vdd} v(xdut.xcol4.xc13.q)=0 v(xdut.xcol4.xc13.qb)={vdd} v(xdut.xcol4.xc14.q)=0 v(xdut.xcol4.xc14.qb)={vdd} v(xdut.xcol4.xc15.q)=0 v(xdut.xcol4.xc15.qb)={vdd}
.ic v(xdut.xcol5.xc0.q)=0 v(xdut.xcol5.xc0.qb)={vdd} v(xdut.xcol5.xc1.q)=0 v(xdut.xcol5.xc1.qb)={vdd} v(xdut.xcol5.xc2.q)=0 v(xdut.xcol5.xc2.qb)={vdd} v(xdut.xcol5.xc3.q)=0 v(xdut.xcol5.xc3.qb)={vdd} v(xdut.xcol5.xc4.q)=0 v(xdut.xcol5.xc4.qb)={vdd} v(xdut.xcol5.xc5.q)=0 v(xdut.xcol5.xc5.qb)={vdd} v(xdut.xcol5.xc6.q)=0 v(xdut.xcol5.xc6.qb)={vdd} v(xdut.xcol5.xc7.q)=0 v(xdut.xcol5.xc7.qb)={vdd} v(xdut.xcol5.xc8.q)=0 v(xdut.xcol5.xc8.qb)={vdd} v(xdut.xcol5.xc9.q)=0 v(xdut.xcol5.xc9.qb)={vdd} v(xdut.xcol5.xc10.q)=0 v(xdut.xcol5.xc10.qb)={vdd} v(xdut.xcol5.xc11.q)=0 v(xdut.xcol5.xc11.qb)={vdd} v(xdut.xcol5.xc12.q)=0 v(xdut.xcol5.xc12.qb)={vdd} v(xdut.xcol5.xc13.q)=0 v(xdut.xcol5.xc13.qb)={vdd} v(xdut.xcol5.xc14.q)=0 v(xdut.xcol5.xc14.qb)={vdd} v(xdut.xcol5.xc15.q)=0 v(xdut.xcol5.xc15.qb)={vdd}
.ic v(xdut.xcol6.xc0.q)=0 v(xdut.xcol6.xc0.qb)={vdd} v(xdut.xcol6.xc1.q)=0 v(xdut.xcol6.xc1.qb)={vdd} v(xdut.xcol6.xc2.q)=0 v(xdut.xcol6.xc2.qb)={vdd} v(xdut.xcol6.xc3.q)=0 v(xdut.xcol6.xc3.qb)={vdd} v(xdut.xcol6.xc4.q)=0 v(xdut.xcol6.xc4.qb)={vdd} v(xdut.xcol6.xc5.q)=0 v(xdut.xcol6.xc5.qb)={vdd} v(xdut.xcol6.xc6.q)=0 v(xdut.xcol6.xc6.qb)={vdd} v(xdut.xcol6.xc7.q)=0 v(xdut.xcol6.xc7.qb)={vdd} v(xdut.xcol6.xc8.q)=0 v(xdut.xcol6.xc8.qb)={vdd} v(xdut.xcol6.xc9.q)=0 v(xdut.xcol6.xc9.qb)={vdd} v(xdut.xcol6.xc10.q)=0 v(xdut.xcol6.xc10.qb)={vdd} v(xdut.xcol6.xc11.q)=0 v(xdut.xcol6.xc11.qb)={vdd} v(xdut.xcol6.xc12.q)=0 v(xdut.xcol6.xc12.qb)={vdd} v(xdut.xcol6.xc13.q)=0 v(xdut.xcol6.xc13.qb)={vdd} v(xdut.xcol6.xc14.q)=0 v(xdut.xcol6.xc14.qb)={vdd} v(xdut.xcol6.xc15.q)=0 v(xdut.xcol6.xc15.qb)={vdd}
.ic v(xdut.xcol7.xc0.q)=0 v(xdut.xcol7.xc0.qb)={vdd} v(xdut.xcol7.xc1.q)=0 v(xdut.xcol7.xc1.qb)={vdd} v(xdut.xcol7.xc2.q)=0 v(xdut.xcol7.xc2.qb)={vdd} v(xdut.xcol7.xc3.q)=0 v(xdut.xcol7.xc3.qb)={vdd} v(xdut.xcol7.xc4.q)=0 v(xdut.xcol7.xc4.qb)={vdd} v(xdut.xcol7.xc5.q)=0 v(xdut.xcol7.xc5.qb)={vdd} v(xdut.xcol7.xc6.q)=0 v(xdut.xcol7.xc6.qb)={vdd} v(xdut.xcol7.xc7.q)=0 v(xdut.xcol7.xc7.qb)={vdd} v(xdut.xcol7.xc8.q)=0 v(xdut.xcol7.xc8.qb)={vdd} v(xdut.xcol7.xc9.q)=0 v(xdut.xcol7.xc9.qb)={vdd} v(xdut.xcol7.xc10.q)=0 v(xdut.xcol7.xc10.qb)={vdd} v(xdut.xcol7.xc11.q)=0 v(xdut.xcol7.xc11.qb)={vdd} v(xdut.xcol7.xc12.q)=0 v(xdut.xcol7.xc12.qb)={vdd} v(xdut.xcol7.xc13.q)=0 v(xdut.xcol7.xc13.qb)={vdd} v(xdut.xcol7.xc14.q)=0 v(xdut.xcol7.xc14.qb)={vdd} v(xdut.xcol7.xc15.q)=0 v(xdut.xcol7.xc15.qb)={vdd}
.ic v(xdut.xcol8.xc0.q)=0 v(xdut.xcol8.xc0.qb)={vdd} v(xdut.xcol8.xc1.q)=0 v(xdut.xcol8.xc1.qb)={vdd} v(xdut.xcol8.xc2.q)=0 v(xdut.xcol8.xc2.qb)={vdd} v(xdut.xcol8.xc3.q)=0 v(xdut.xcol8.xc3.qb)={vdd} v(xdut.xcol8.xc4.q)=0 v(xdut.xcol8.xc4.qb)={vdd} v(xdut.xcol8.xc5.q)=0 v(xdut.xcol8.xc5.qb)={vdd} v(xdut.xcol8.xc6.q)=0 v(xdut.xcol8.xc6.qb)={vdd} v(xdut.xcol8.xc7.q)=0 v(xdut.xcol8.xc7.qb)={vdd} v(xdut.xcol8.xc8.q)=0 v(xdut.xcol8.xc8.qb)={vdd} v(xdut.xcol8.xc9.q)=0 v(xdut.xcol8.xc9.qb)={vdd} v(xdut.xcol8.xc10.q)=0 v(xdut.xcol8.xc10.qb)={vdd} v(xdut.xcol8.xc11.q)=0 v(xdut.xcol8.xc11.qb)={vdd} v(xdut.xcol8.xc12.q)=0 v(xdut.xcol8.xc12.qb)={vdd} v(xdut.xcol8.xc13.q)=0 v(xdut.xcol8.xc13.qb)={vdd} v(xdut.xcol8.xc14.q)=0 v(xdut.xcol8.xc14.qb)={vdd} v(xdut.xcol8.xc15.q)=0 v(xdut.xcol8.xc15.qb)={vdd}
.ic v(xdut.xcol9.xc0.q)=0 v(xdut.xcol9.xc0.qb)={vdd} v(xdut.xcol9.xc1.q)=0 v(xdut.xcol9.xc1.qb)={vdd} v(xdut.xcol9.xc2.q)=0 v(xdut.xcol9.xc2.qb)={vdd} v(xdut.xcol9.xc3.q)=0 v(xdut.xcol9.xc3.qb)={vdd} v(xdut.xcol9.xc4.q)=0 v(xdut.xcol9.xc4.qb)={vdd} v(xdut.xcol9.xc5.q)=0 v(xdut.xcol9.xc5.qb)={vdd} v(xdut.xcol9.xc6.q)=0 v(xdut.xcol9.xc6.qb)={vdd} v(xdut.xcol9.xc7.q)=0 v(xdut.xcol9.xc7.qb)={vdd} v(xdut.xcol9.xc8.q)=0 v(xdut.xcol9.xc8.qb)={vdd} v(xdut.xcol9.xc9.q)=0 v(xdut.xcol9.xc9.qb)={vdd} v(xdut.xcol9.xc10.q)=0 v(xdut.xcol9.xc10.qb)={vdd} v(xdut.xcol9.xc11.q)=0 v(xdut.xcol9.xc11.qb)={vdd} v(xdut.xcol9.xc12.q)=0 v(xdut.xcol9.xc12.qb)={vdd} v(xdut.xcol9.xc13.q)=0 v(xdut.xcol9.xc13.qb)={vdd} v(xdut.xcol9.xc14.q)=0 v(xdut.xcol9.xc14.qb)={vdd} v(xdut.xcol9.xc15.q)=0 v(xdut.xcol9.xc15.qb)={vdd}
.ic v(xdut.xcol10.xc0.q)=0 v(xdut.xcol10.xc0.qb)={vdd} v(xdut.xcol10.xc1.q)=0 v(xdut.xcol10.xc1.qb)={vdd} v(xdut.xcol10.xc2.q)=0 v(xdut.xcol10.xc2.qb)={vdd} v(xdut.xcol10.xc3.q)=0 v(xdut.xcol10.xc3.qb)={vdd} v(xdut.xcol10.xc4.q)=0 v(xdut.xcol10.xc4.qb)={vdd} v(xdut.xcol10.xc5.q)=0 v(xdut.xcol10.xc5.qb)={vdd} v(xdut.xcol10.xc6.q)=0 v(xdut.xcol10.xc6.qb)={vdd} v(xdut.xcol10.xc7.q)=0 v(xdut.xcol10.xc7.qb)={vdd} v(xdut.xcol10.xc8.q)=0 v(xdut.xcol10.xc8.qb)={vdd} v(xdut.xcol10.xc9.q)=0 v(xdut.xcol10.xc9.qb)={vdd} v(xdut.xcol10.xc10.q)=0 v(xdut.xcol10.xc10.qb)={vdd} v(xdut.xcol10.xc11.q)=0 v(xdut.xcol10.xc11.qb)={vdd} v(xdut.xcol10.xc12.q)=0 v(xdut.xcol10.xc12.qb)={vdd} v(xdut.xcol10.xc13.q)=0 v(xdut.xcol10.xc13.qb)={vdd} v(xdut.xcol10.xc14.q)=0 v(xdut.xcol10.xc14.qb)={vdd} v(xdut.xcol10.xc15.q)=0 v(xdut.xcol10.xc15.qb)={vdd}
.ic v(xdut.xcol11.xc0.q)=0 v(xdut.xcol11.xc0.qb)={vdd} v(xdut.xcol11.xc1.q)=0 v(xdut.xcol11.xc1.qb)={vdd} v(xdut.xcol11.xc2.q)=0 v(xdut.xcol11.xc2.qb)={vdd} v(xdut.xcol11.xc3.q)=0 v(xdut.xcol11.xc3.qb)={vdd} v(xdut.xcol11.xc4.q)=0 v(xdut.xcol11.xc4.qb)={vdd} v(xdut.xcol11.xc5.q)=0 v(xdut.xcol11.xc5.qb)={vdd} v(xdut.xcol11.xc6.q)=0 v(xdut.xcol11.xc6.qb)={vdd} v(xdut.xcol11.xc7.q)=0 v(xdut.xcol11.xc7.qb)={vdd} v(xdut.xcol11.xc8.q)=0 v(xdut.xcol11.xc8.qb)={vdd} v(xdut.xcol11.xc9.q)=0 v(xdut.xcol11.xc9.qb)={vdd} v(xdut.xcol11.xc10.q)=0 v(xdut.xcol11.xc10.qb)={vdd} v(xdut.xcol11.xc11.q)=0 v(xdut.xcol11.xc11.qb)={vdd} v(xdut.xcol11.xc12.q)=0 v(xdut.xcol11.xc12.qb)={vdd} v(xdut.xcol11.xc13.q)=0 v(xdut.xcol11.xc13.qb)={vdd} v(xdut.xcol11.xc14.q)=0 v(xdut.xcol11.xc14.qb)={vdd} v(xdut.xcol11.xc15.q)=0 v(xdut.xcol11.xc15.qb)={vdd}
.ic v(xdut.xcol12.xc0.q)=0 v(xdut.xcol12.xc0.qb)={vdd} v(xdut.xcol12.xc1.q)=0 v(xdut.xcol12.xc1.qb)={vdd} v(xdut.xcol12.xc2.q)=0 v(xdut.xcol12.xc2.qb)={vdd} v(xdut.xcol12.xc3.q)=0 v(xdut.xcol12.xc3.qb)={vdd} v(xdut.xcol12.xc4.q)=0 v(xdut.xcol12.xc4.qb)={vdd} v(xdut.xcol12.xc5.q)=0 v(xdut.xcol12.xc5.qb)={vdd} v(xdut.xcol12.xc6.q)=0 v(xdut.xcol12.xc6.qb)={vdd} v(xdut.xcol12.xc7.q)=0 v(xdut.xcol12.xc7.qb)={vdd} v(xdut.xcol12.xc8.q)=0 v(xdut.xcol12.xc8.qb)={vdd} v(xdut.xcol12.xc9.q)=0 v(xdut.xcol12.xc9.qb)={vdd} v(xdut.xcol12.xc10.q)=0 v(xdut.xcol12.xc10.qb)={vdd} v(xdut.xcol12.xc11.q)=0 v(xdut.xcol12.xc11.qb)={vdd} v(xdut.xcol12.xc12.q)=0 v(xdut.xcol12.xc12.qb)={vdd} v(xdut.xcol12.xc13.q)=0 v(xdut.xcol12.xc13.qb)={vdd} v(xdut.xcol12.xc14.q)=0 v(xdut.xcol12.xc14.qb)={vdd} v(xdut.xcol12.xc15.q)=0 v(xdut.xcol12.xc15.qb)={vdd}
.ic v(xdut.xcol13.xc0.q)=0 v(xdut.xcol13.xc0.qb)={vdd} v(xdut.xcol13.xc1.q)=0 v(xdut.xcol13.xc1.qb)={vdd} v(xdut.xcol13.xc2.q)=0 v(xdut.xcol13.xc2.qb)={vdd} v(xdut.xcol13.xc3.q)=0 v(xdut.xcol13.xc3.qb)={vdd} v(xdut.xcol13.xc4.q)=0 v(xdut.xcol13.xc4.qb)={vdd} v(xdut.xcol13.xc5.q)=0 v(xdut.xcol13.xc5.qb)={vdd} v(xdut.xcol13.xc6.q)=0 v(xdut.xcol13.xc6.qb)={vdd} v(xdut.xcol13.xc7.q)=0 v(xdut.xcol13.xc7.qb)={vdd} v(xdut.xcol13.xc8.q)=0 v(xdut.xcol13.xc8.qb)={vdd} v(xdut.xcol13.xc9.q)=0 v(xdut.xcol13.xc9.qb)={vdd} v(xdut.xcol13.xc10.q)=0 v(xdut.xcol13.xc10.qb)={vdd} v(xdut.xcol13.xc11.q)=0 v(xdut.xcol13.xc11.qb)={vdd} v(xdut.xcol13.xc12.q)=0 v(xdut.xcol13.xc12.qb)={vdd} v(xdut.xcol13.xc13.q)=0 v(xdut.xcol13.xc13.qb)={vdd} v(xdut.xcol13.xc14.q)=0 v(xdut.xcol13.xc14.qb)={vdd} v(xdut.xcol13.xc15.q)=0 v(xdut.xcol13.xc15.qb)={vdd}
.ic v(xdut.xcol14.xc0.q)=0 v(xdut.xcol14.xc0.qb)={vdd} v(xdut.xcol14.xc1.q)=0 v(xdut.xcol14.xc1.qb)={vdd} v(xdut.xcol14.xc2.q)=0 v(xdut.xcol14.xc2.qb)={vdd} v(xdut.xcol14.xc3.q)=0 v(xdut.xcol14.xc3.qb)={vdd} v(xdut.xcol14.xc4.q)=0 v(xdut.xcol14.xc4.qb)={vdd} v(xdut.xcol14.xc5.q)=0 v(xdut.xcol14.xc5.qb)={vdd} v(xdut.xcol14.xc6.q)=0 v(xdut.xcol14.xc6.qb)={vdd} v(xdut.xcol14.xc7.q)=0 v(xdut.xcol14.xc7.qb)={vdd} v(xdut.xcol14.xc8.q)=0 v(xdut.xcol14.xc8.qb)={vdd} v(xdut.xcol14.xc9.q)=0 v(xdut.xcol14.xc9.qb)={vdd} v(xdut.xcol14.xc10.q)=0 v(xdut.xcol14.xc10.qb)={vdd} v(xdut.xcol14.xc11.q)=0 v(xdut.xcol14.xc11.qb)={vdd} v(xdut.xcol14.xc12.q)=0 v(xdut.xcol14.xc12.qb)={vdd} v(xdut.xcol14.xc13.q)=0 v(xdut.xcol14.xc13.qb)={vdd} v(xdut.xcol14.xc14.q)=0 v(xdut.xcol14.xc14.qb)={vdd} v(xdut.xcol14.xc15.q)=0 v(xdut.xcol14.xc15.qb)={vdd}
.ic v(xdut.xcol15.xc0.q)=0 v(xdut.xcol15.xc0.qb)={vdd} v(xdut.xcol15.xc1.q)=0 v(xdut.xcol15.xc1.qb)={vdd} v(xdut.xcol15.xc2.q)=0 v(xdut.xcol15.xc2.qb)={vdd} v(xdut.xcol15.xc3.q)=0 v(xdut.xcol15.xc3.qb)={vdd} v(xdut.xcol15.xc4.q)=0 v(xdut.xcol15.xc4.qb)={vdd} v(xdut.xcol15.xc5.q)=0 v(xdut.xcol15.xc5.qb)={vdd} v(xdut.xcol15.xc6.q)=0 v(xdut.xcol15.xc6.qb)={vdd} v(xdut.xcol15.xc7.q)=0 v(xdut.xcol15.xc7.qb)={vdd} v(xdut.xcol15.xc8.q)=0 v(xdut.xcol15.xc8.qb)={vdd} v(xdut.xcol15.xc9.q)=0 v(xdut.xcol15.xc9.qb)={vdd} v(xdut.xcol15.xc10.q)=0 v(xdut.xcol15.xc10.qb)={vdd} v(xdut.xcol15.xc11.q)=0 v(xdut.xcol15.xc11.qb)={vdd} v(xdut.xcol15.xc12.q)=0 v(xdut.xcol15.xc12.qb)={vdd} v(xdut.xcol15.xc13.q)=0 v(xdut.xcol15.xc13.qb)={vdd} v(xdut.xcol15.xc14.q)=0 v(xdut.xcol15.xc14.qb)={vdd} v(xdut.xcol15.xc15.q)=0 v(xdut.xcol15.xc15.qb)={vdd}

* ------------------------------------------------------------------------------
* Environment
* ------------------------------------------------------------------------------
* The sequence runs in Icarus. It also watches the macro's verify enable, so
* that it can change d15 as the first verify opens.

aenv [verify_seen read_ack_n read_q15_n read_q14_n read_q13_n read_q12_n
+ read_q11_n read_q10_n read_q9_n read_q8_n read_q7_n read_q6_n read_q5_n
+ read_q4_n read_q3_n read_q2_n read_q1_n read_q0_n]
+ [~env_reset env_req env_we env_a3 env_a2 env_a1 env_a0
+ env_d15 env_d14 env_d13 env_d12 env_d11 env_d10 env_d9 env_d8
+ env_d7 env_d6 env_d5 env_d4 env_d3 env_d2 env_d1 env_d0
+ env_done env_bits4 env_bits3 env_bits2 env_bits1 env_bits0]
+ environment
* The output delay is the longest .tran step, so an output that Icarus makes
* within a step goes out directly. A shorter delay cuts the step back after
* Icarus has passed it, which the shim reports as a time reversal.
.model environment d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/retry_cosim.vvp"] delay=200p

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* Bridges with 100 ps edges, then a kit buffer on every input of the macro.

adrive [env_reset env_req env_we env_a3 env_a2 env_a1 env_a0 env_d15 env_d14
+ env_d13 env_d12 env_d11 env_d10 env_d9 env_d8 env_d7 env_d6 env_d5 env_d4
+ env_d3 env_d2 env_d1 env_d0]
+ [drive_reset drive_req drive_we drive_a3 drive_a2 drive_a1 drive_a0 drive_d15
+ drive_d14 drive_d13 drive_d12 drive_d11 drive_d10 drive_d9 drive_d8 drive_d7
+ drive_d6 drive_d5 drive_d4 drive_d3 drive_d2 drive_d1 drive_d0]
+ to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p

xbuf_reset  drive_reset  0 0 vdd_env vdd_env reset  sky130_fd_sc_hd__buf_2
xbuf_req    drive_req    0 0 vdd_env vdd_env req    sky130_fd_sc_hd__buf_2
xbuf_we     drive_we     0 0 vdd_env vdd_env we     sky130_fd_sc_hd__buf_2
xbuf_a0     drive_a0     0 0 vdd_env vdd_env a0     sky130_fd_sc_hd__buf_2
xbuf_a1     drive_a1     0 0 vdd_env vdd_env a1     sky130_fd_sc_hd__buf_2
xbuf_a2     drive_a2     0 0 vdd_env vdd_env a2     sky130_fd_sc_hd__buf_2
xbuf_a3     drive_a3     0 0 vdd_env vdd_env a3     sky130_fd_sc_hd__buf_2
xbuf_d0     drive_d0     0 0 vdd_env vdd_env d0     sky130_fd_sc_hd__buf_2
xbuf_d1     drive_d1     0 0 vdd_env vdd_env d1     sky130_fd_sc_hd__buf_2
xbuf_d2     drive_d2     0 0 vdd_env vdd_env d2     sky130_fd_sc_hd__buf_2
xbuf_d3     drive_d3     0 0 vdd_env vdd_env d3     sky130_fd_sc_hd__buf_2
xbuf_d4     drive_d4     0 0 vdd_env vdd_env d4     sky130_fd_sc_hd__buf_2
xbuf_d5     drive_d5     0 0 vdd_env vdd_env d5     sky130_fd_sc_hd__buf_2
xbuf_d6     drive_d6     0 0 vdd_env vdd_env d6     sky130_fd_sc_hd__buf_2
xbuf_d7     drive_d7     0 0 vdd_env vdd_env d7     sky130_fd_sc_hd__buf_2
xbuf_d8     drive_d8     0 0 vdd_env vdd_env d8     sky130_fd_sc_hd__buf_2
xbuf_d9     drive_d9     0 0 vdd_env vdd_env d9     sky130_fd_sc_hd__buf_2
xbuf_d10    drive_d10    0 0 vdd_env vdd_env d10    sky130_fd_sc_hd__buf_2
xbuf_d11    drive_d11    0 0 vdd_env vdd_env d11    sky130_fd_sc_hd__buf_2
xbuf_d12    drive_d12    0 0 vdd_env vdd_env d12    sky130_fd_sc_hd__buf_2
xbuf_d13    drive_d13    0 0 vdd_env vdd_env d13    sky130_fd_sc_hd__buf_2
xbuf_d14    drive_d14    0 0 vdd_env vdd_env d14    sky130_fd_sc_hd__buf_2
xbuf_d15    drive_d15    0 0 vdd_env vdd_env d15    sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
* Every output of the macro loads a kit inverter, and the inverters are read.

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

aprobe [xdut.verify] [verify_seen] to_digital

aread [ack_n q15_n q14_n q13_n q12_n q11_n q10_n q9_n q8_n q7_n q6_n q5_n q4_n
+ q3_n q2_n q1_n q0_n]
+ [read_ack_n read_q15_n read_q14_n read_q13_n read_q12_n read_q11_n read_q10_n
+ read_q9_n read_q8_n read_q7_n read_q6_n read_q5_n read_q4_n read_q3_n read_q2_n
+ read_q1_n read_q0_n]
+ to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* ------------------------------------------------------------------------------
* Count
* ------------------------------------------------------------------------------

acount [env_done env_bits4 env_bits3 env_bits2 env_bits1 env_bits0]
+ [done bits4 bits3 bits2 bits1 bits0]
+ to_count
.model to_count dac_bridge out_low=0 out_high=1 out_undef=0.5
+ input_load=1f t_rise=100p t_fall=100p

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* This bench judges function, not timing. On the access bench's six accesses
* at tt, trap with reltol=2e-3 and KLU took half the time of gear at the
* default reltol and moved the read latency by 1%.

.option method=trap reltol=2e-3 klu
.tran 200p 600n

.control
save req ack vdd_macro xdut.xctl.rdl xdut.wl3 xdut.verify xdut.match xdut.mismatch
save done bits4 bits3 bits2 bits1 bits0
stop when v(done) > 0.5
run
rusage all
wrdata retry_wave.dat v(req) v(ack) v(xdut.wl3) v(xdut.verify) v(xdut.mismatch) v(xdut.match) v(xdut.xctl.rdl)

* Figures
* The long drive runs only after a mismatch. A write that never finished
* leaves done low and counts no bit.
let last = length(time) - 1
let half = v(vdd_macro)[0] / 2
meas tran rdl_peak max v(xdut.xctl.rdl)
let long_drives = 0
if rdl_peak > half
  let long_drives = 1
end
let bits_correct = 16 * v(bits4)[last] + 8 * v(bits3)[last] + 4 * v(bits2)[last] + 2 * v(bits1)[last] + v(bits0)[last]
let ok = 0
if v(done)[last] > 0.5 & long_drives > 0 & bits_correct > 15.5
  let ok = 1
end
print long_drives bits_correct ok
.endc

.end
