* ============================================================================
* array_rbl.sp : read bitline discharge through the drawn array
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vvdda    vdda    0  {vdd}
vbench   vbench  0  {vdd}
vss      vss     0  0

* ----------------------------------------------------------------------------
* Two reads at once: row 15, column 15 and row 8, column 7
* ----------------------------------------------------------------------------
* Row 15 was the array's edge row before the dummy rows were added, and row 8
* is one of the interior pair that carries RWLR in the replica columns. Each
* column holds exactly one 1, in the row being read. Precharge ends at 1 ns
* and both wordlines rise at 2 ns.
vpre     prein   0  pwl(0 0 1n 0 1.1n {vdd})
vrwl     rwlin   0  pwl(0 0 2n 0 2.1n {vdd})
xbpre    prein   vss vss vbench vbench preb     sky130_fd_sc_hd__buf_2
xbrwl15  rwlin   vss vss vbench vbench rwl15    sky130_fd_sc_hd__buf_4
xbrwl8   rwlin   vss vss vbench vbench rwl8     sky130_fd_sc_hd__buf_4

* precharge devices of the two read columns
xpre15   rbl15   preb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre7    rbl7    preb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Idle lines: wordlines low, write bitlines high, other read bitlines high
* ----------------------------------------------------------------------------
vwwl     wwl     0  0
vrwloff  rwloff  0  0
vwbl     wbl     0  {vdd}
vrbl     rblhi   0  {vdd}

xarr
+ wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl
+ rwl15 rwloff rwloff rwloff rwloff rwloff rwloff rwl8 rwloff rwloff rwloff rwloff rwloff rwloff rwloff rwloff
+ wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl
+ wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl
+ rbl15 rblhi rblhi rblhi rblhi rblhi rblhi rblhi rbl7 rblhi rblhi rblhi rblhi rblhi rblhi rblhi
+ rwloff rblhi vdda vss array

* ----------------------------------------------------------------------------
* Stored data: the two read cells hold 1, every other data cell 0
* ----------------------------------------------------------------------------
.ic v(xarr.xr0c0.q)=0 v(xarr.xr0c0.qb)={vdd} v(xarr.xr0c1.q)=0 v(xarr.xr0c1.qb)={vdd}
.ic v(xarr.xr0c2.q)=0 v(xarr.xr0c2.qb)={vdd} v(xarr.xr0c3.q)=0 v(xarr.xr0c3.qb)={vdd}
.ic v(xarr.xr0c4.q)=0 v(xarr.xr0c4.qb)={vdd} v(xarr.xr0c5.q)=0 v(xarr.xr0c5.qb)={vdd}
.ic v(xarr.xr0c6.q)=0 v(xarr.xr0c6.qb)={vdd} v(xarr.xr0c7.q)=0 v(xarr.xr0c7.qb)={vdd}
.ic v(xarr.xr0c8.q)=0 v(xarr.xr0c8.qb)={vdd} v(xarr.xr0c9.q)=0 v(xarr.xr0c9.qb)={vdd}
.ic v(xarr.xr0c10.q)=0 v(xarr.xr0c10.qb)={vdd} v(xarr.xr0c11.q)=0 v(xarr.xr0c11.qb)={vdd}
.ic v(xarr.xr0c12.q)=0 v(xarr.xr0c12.qb)={vdd} v(xarr.xr0c13.q)=0 v(xarr.xr0c13.qb)={vdd}
.ic v(xarr.xr0c14.q)=0 v(xarr.xr0c14.qb)={vdd} v(xarr.xr0c15.q)=0 v(xarr.xr0c15.qb)={vdd}
.ic v(xarr.xr1c0.q)=0 v(xarr.xr1c0.qb)={vdd} v(xarr.xr1c1.q)=0 v(xarr.xr1c1.qb)={vdd}
.ic v(xarr.xr1c2.q)=0 v(xarr.xr1c2.qb)={vdd} v(xarr.xr1c3.q)=0 v(xarr.xr1c3.qb)={vdd}
.ic v(xarr.xr1c4.q)=0 v(xarr.xr1c4.qb)={vdd} v(xarr.xr1c5.q)=0 v(xarr.xr1c5.qb)={vdd}
.ic v(xarr.xr1c6.q)=0 v(xarr.xr1c6.qb)={vdd} v(xarr.xr1c7.q)=0 v(xarr.xr1c7.qb)={vdd}
.ic v(xarr.xr1c8.q)=0 v(xarr.xr1c8.qb)={vdd} v(xarr.xr1c9.q)=0 v(xarr.xr1c9.qb)={vdd}
.ic v(xarr.xr1c10.q)=0 v(xarr.xr1c10.qb)={vdd} v(xarr.xr1c11.q)=0 v(xarr.xr1c11.qb)={vdd}
.ic v(xarr.xr1c12.q)=0 v(xarr.xr1c12.qb)={vdd} v(xarr.xr1c13.q)=0 v(xarr.xr1c13.qb)={vdd}
.ic v(xarr.xr1c14.q)=0 v(xarr.xr1c14.qb)={vdd} v(xarr.xr1c15.q)=0 v(xarr.xr1c15.qb)={vdd}
.ic v(xarr.xr2c0.q)=0 v(xarr.xr2c0.qb)={vdd} v(xarr.xr2c1.q)=0 v(xarr.xr2c1.qb)={vdd}
.ic v(xarr.xr2c2.q)=0 v(xarr.xr2c2.qb)={vdd} v(xarr.xr2c3.q)=0 v(xarr.xr2c3.qb)={vdd}
.ic v(xarr.xr2c4.q)=0 v(xarr.xr2c4.qb)={vdd} v(xarr.xr2c5.q)=0 v(xarr.xr2c5.qb)={vdd}
.ic v(xarr.xr2c6.q)=0 v(xarr.xr2c6.qb)={vdd} v(xarr.xr2c7.q)=0 v(xarr.xr2c7.qb)={vdd}
.ic v(xarr.xr2c8.q)=0 v(xarr.xr2c8.qb)={vdd} v(xarr.xr2c9.q)=0 v(xarr.xr2c9.qb)={vdd}
.ic v(xarr.xr2c10.q)=0 v(xarr.xr2c10.qb)={vdd} v(xarr.xr2c11.q)=0 v(xarr.xr2c11.qb)={vdd}
.ic v(xarr.xr2c12.q)=0 v(xarr.xr2c12.qb)={vdd} v(xarr.xr2c13.q)=0 v(xarr.xr2c13.qb)={vdd}
.ic v(xarr.xr2c14.q)=0 v(xarr.xr2c14.qb)={vdd} v(xarr.xr2c15.q)=0 v(xarr.xr2c15.qb)={vdd}
.ic v(xarr.xr3c0.q)=0 v(xarr.xr3c0.qb)={vdd} v(xarr.xr3c1.q)=0 v(xarr.xr3c1.qb)={vdd}
.ic v(xarr.xr3c2.q)=0 v(xarr.xr3c2.qb)={vdd} v(xarr.xr3c3.q)=0 v(xarr.xr3c3.qb)={vdd}
.ic v(xarr.xr3c4.q)=0 v(xarr.xr3c4.qb)={vdd} v(xarr.xr3c5.q)=0 v(xarr.xr3c5.qb)={vdd}
.ic v(xarr.xr3c6.q)=0 v(xarr.xr3c6.qb)={vdd} v(xarr.xr3c7.q)=0 v(xarr.xr3c7.qb)={vdd}
.ic v(xarr.xr3c8.q)=0 v(xarr.xr3c8.qb)={vdd} v(xarr.xr3c9.q)=0 v(xarr.xr3c9.qb)={vdd}
.ic v(xarr.xr3c10.q)=0 v(xarr.xr3c10.qb)={vdd} v(xarr.xr3c11.q)=0 v(xarr.xr3c11.qb)={vdd}
.ic v(xarr.xr3c12.q)=0 v(xarr.xr3c12.qb)={vdd} v(xarr.xr3c13.q)=0 v(xarr.xr3c13.qb)={vdd}
.ic v(xarr.xr3c14.q)=0 v(xarr.xr3c14.qb)={vdd} v(xarr.xr3c15.q)=0 v(xarr.xr3c15.qb)={vdd}
.ic v(xarr.xr4c0.q)=0 v(xarr.xr4c0.qb)={vdd} v(xarr.xr4c1.q)=0 v(xarr.xr4c1.qb)={vdd}
.ic v(xarr.xr4c2.q)=0 v(xarr.xr4c2.qb)={vdd} v(xarr.xr4c3.q)=0 v(xarr.xr4c3.qb)={vdd}
.ic v(xarr.xr4c4.q)=0 v(xarr.xr4c4.qb)={vdd} v(xarr.xr4c5.q)=0 v(xarr.xr4c5.qb)={vdd}
.ic v(xarr.xr4c6.q)=0 v(xarr.xr4c6.qb)={vdd} v(xarr.xr4c7.q)=0 v(xarr.xr4c7.qb)={vdd}
.ic v(xarr.xr4c8.q)=0 v(xarr.xr4c8.qb)={vdd} v(xarr.xr4c9.q)=0 v(xarr.xr4c9.qb)={vdd}
.ic v(xarr.xr4c10.q)=0 v(xarr.xr4c10.qb)={vdd} v(xarr.xr4c11.q)=0 v(xarr.xr4c11.qb)={vdd}
.ic v(xarr.xr4c12.q)=0 v(xarr.xr4c12.qb)={vdd} v(xarr.xr4c13.q)=0 v(xarr.xr4c13.qb)={vdd}
.ic v(xarr.xr4c14.q)=0 v(xarr.xr4c14.qb)={vdd} v(xarr.xr4c15.q)=0 v(xarr.xr4c15.qb)={vdd}
.ic v(xarr.xr5c0.q)=0 v(xarr.xr5c0.qb)={vdd} v(xarr.xr5c1.q)=0 v(xarr.xr5c1.qb)={vdd}
.ic v(xarr.xr5c2.q)=0 v(xarr.xr5c2.qb)={vdd} v(xarr.xr5c3.q)=0 v(xarr.xr5c3.qb)={vdd}
.ic v(xarr.xr5c4.q)=0 v(xarr.xr5c4.qb)={vdd} v(xarr.xr5c5.q)=0 v(xarr.xr5c5.qb)={vdd}
.ic v(xarr.xr5c6.q)=0 v(xarr.xr5c6.qb)={vdd} v(xarr.xr5c7.q)=0 v(xarr.xr5c7.qb)={vdd}
.ic v(xarr.xr5c8.q)=0 v(xarr.xr5c8.qb)={vdd} v(xarr.xr5c9.q)=0 v(xarr.xr5c9.qb)={vdd}
.ic v(xarr.xr5c10.q)=0 v(xarr.xr5c10.qb)={vdd} v(xarr.xr5c11.q)=0 v(xarr.xr5c11.qb)={vdd}
.ic v(xarr.xr5c12.q)=0 v(xarr.xr5c12.qb)={vdd} v(xarr.xr5c13.q)=0 v(xarr.xr5c13.qb)={vdd}
.ic v(xarr.xr5c14.q)=0 v(xarr.xr5c14.qb)={vdd} v(xarr.xr5c15.q)=0 v(xarr.xr5c15.qb)={vdd}
.ic v(xarr.xr6c0.q)=0 v(xarr.xr6c0.qb)={vdd} v(xarr.xr6c1.q)=0 v(xarr.xr6c1.qb)={vdd}
.ic v(xarr.xr6c2.q)=0 v(xarr.xr6c2.qb)={vdd} v(xarr.xr6c3.q)=0 v(xarr.xr6c3.qb)={vdd}
.ic v(xarr.xr6c4.q)=0 v(xarr.xr6c4.qb)={vdd} v(xarr.xr6c5.q)=0 v(xarr.xr6c5.qb)={vdd}
.ic v(xarr.xr6c6.q)=0 v(xarr.xr6c6.qb)={vdd} v(xarr.xr6c7.q)=0 v(xarr.xr6c7.qb)={vdd}
.ic v(xarr.xr6c8.q)=0 v(xarr.xr6c8.qb)={vdd} v(xarr.xr6c9.q)=0 v(xarr.xr6c9.qb)={vdd}
.ic v(xarr.xr6c10.q)=0 v(xarr.xr6c10.qb)={vdd} v(xarr.xr6c11.q)=0 v(xarr.xr6c11.qb)={vdd}
.ic v(xarr.xr6c12.q)=0 v(xarr.xr6c12.qb)={vdd} v(xarr.xr6c13.q)=0 v(xarr.xr6c13.qb)={vdd}
.ic v(xarr.xr6c14.q)=0 v(xarr.xr6c14.qb)={vdd} v(xarr.xr6c15.q)=0 v(xarr.xr6c15.qb)={vdd}
.ic v(xarr.xr7c0.q)=0 v(xarr.xr7c0.qb)={vdd} v(xarr.xr7c1.q)=0 v(xarr.xr7c1.qb)={vdd}
.ic v(xarr.xr7c2.q)=0 v(xarr.xr7c2.qb)={vdd} v(xarr.xr7c3.q)=0 v(xarr.xr7c3.qb)={vdd}
.ic v(xarr.xr7c4.q)=0 v(xarr.xr7c4.qb)={vdd} v(xarr.xr7c5.q)=0 v(xarr.xr7c5.qb)={vdd}
.ic v(xarr.xr7c6.q)=0 v(xarr.xr7c6.qb)={vdd} v(xarr.xr7c7.q)=0 v(xarr.xr7c7.qb)={vdd}
.ic v(xarr.xr7c8.q)=0 v(xarr.xr7c8.qb)={vdd} v(xarr.xr7c9.q)=0 v(xarr.xr7c9.qb)={vdd}
.ic v(xarr.xr7c10.q)=0 v(xarr.xr7c10.qb)={vdd} v(xarr.xr7c11.q)=0 v(xarr.xr7c11.qb)={vdd}
.ic v(xarr.xr7c12.q)=0 v(xarr.xr7c12.qb)={vdd} v(xarr.xr7c13.q)=0 v(xarr.xr7c13.qb)={vdd}
.ic v(xarr.xr7c14.q)=0 v(xarr.xr7c14.qb)={vdd} v(xarr.xr7c15.q)=0 v(xarr.xr7c15.qb)={vdd}
.ic v(xarr.xr8c0.q)=0 v(xarr.xr8c0.qb)={vdd} v(xarr.xr8c1.q)=0 v(xarr.xr8c1.qb)={vdd}
.ic v(xarr.xr8c2.q)=0 v(xarr.xr8c2.qb)={vdd} v(xarr.xr8c3.q)=0 v(xarr.xr8c3.qb)={vdd}
.ic v(xarr.xr8c4.q)=0 v(xarr.xr8c4.qb)={vdd} v(xarr.xr8c5.q)=0 v(xarr.xr8c5.qb)={vdd}
.ic v(xarr.xr8c6.q)=0 v(xarr.xr8c6.qb)={vdd} v(xarr.xr8c7.q)={vdd} v(xarr.xr8c7.qb)=0
.ic v(xarr.xr8c8.q)=0 v(xarr.xr8c8.qb)={vdd} v(xarr.xr8c9.q)=0 v(xarr.xr8c9.qb)={vdd}
.ic v(xarr.xr8c10.q)=0 v(xarr.xr8c10.qb)={vdd} v(xarr.xr8c11.q)=0 v(xarr.xr8c11.qb)={vdd}
.ic v(xarr.xr8c12.q)=0 v(xarr.xr8c12.qb)={vdd} v(xarr.xr8c13.q)=0 v(xarr.xr8c13.qb)={vdd}
.ic v(xarr.xr8c14.q)=0 v(xarr.xr8c14.qb)={vdd} v(xarr.xr8c15.q)=0 v(xarr.xr8c15.qb)={vdd}
.ic v(xarr.xr9c0.q)=0 v(xarr.xr9c0.qb)={vdd} v(xarr.xr9c1.q)=0 v(xarr.xr9c1.qb)={vdd}
.ic v(xarr.xr9c2.q)=0 v(xarr.xr9c2.qb)={vdd} v(xarr.xr9c3.q)=0 v(xarr.xr9c3.qb)={vdd}
.ic v(xarr.xr9c4.q)=0 v(xarr.xr9c4.qb)={vdd} v(xarr.xr9c5.q)=0 v(xarr.xr9c5.qb)={vdd}
.ic v(xarr.xr9c6.q)=0 v(xarr.xr9c6.qb)={vdd} v(xarr.xr9c7.q)=0 v(xarr.xr9c7.qb)={vdd}
.ic v(xarr.xr9c8.q)=0 v(xarr.xr9c8.qb)={vdd} v(xarr.xr9c9.q)=0 v(xarr.xr9c9.qb)={vdd}
.ic v(xarr.xr9c10.q)=0 v(xarr.xr9c10.qb)={vdd} v(xarr.xr9c11.q)=0 v(xarr.xr9c11.qb)={vdd}
.ic v(xarr.xr9c12.q)=0 v(xarr.xr9c12.qb)={vdd} v(xarr.xr9c13.q)=0 v(xarr.xr9c13.qb)={vdd}
.ic v(xarr.xr9c14.q)=0 v(xarr.xr9c14.qb)={vdd} v(xarr.xr9c15.q)=0 v(xarr.xr9c15.qb)={vdd}
.ic v(xarr.xr10c0.q)=0 v(xarr.xr10c0.qb)={vdd} v(xarr.xr10c1.q)=0 v(xarr.xr10c1.qb)={vdd}
.ic v(xarr.xr10c2.q)=0 v(xarr.xr10c2.qb)={vdd} v(xarr.xr10c3.q)=0 v(xarr.xr10c3.qb)={vdd}
.ic v(xarr.xr10c4.q)=0 v(xarr.xr10c4.qb)={vdd} v(xarr.xr10c5.q)=0 v(xarr.xr10c5.qb)={vdd}
.ic v(xarr.xr10c6.q)=0 v(xarr.xr10c6.qb)={vdd} v(xarr.xr10c7.q)=0 v(xarr.xr10c7.qb)={vdd}
.ic v(xarr.xr10c8.q)=0 v(xarr.xr10c8.qb)={vdd} v(xarr.xr10c9.q)=0 v(xarr.xr10c9.qb)={vdd}
.ic v(xarr.xr10c10.q)=0 v(xarr.xr10c10.qb)={vdd} v(xarr.xr10c11.q)=0 v(xarr.xr10c11.qb)={vdd}
.ic v(xarr.xr10c12.q)=0 v(xarr.xr10c12.qb)={vdd} v(xarr.xr10c13.q)=0 v(xarr.xr10c13.qb)={vdd}
.ic v(xarr.xr10c14.q)=0 v(xarr.xr10c14.qb)={vdd} v(xarr.xr10c15.q)=0 v(xarr.xr10c15.qb)={vdd}
.ic v(xarr.xr11c0.q)=0 v(xarr.xr11c0.qb)={vdd} v(xarr.xr11c1.q)=0 v(xarr.xr11c1.qb)={vdd}
.ic v(xarr.xr11c2.q)=0 v(xarr.xr11c2.qb)={vdd} v(xarr.xr11c3.q)=0 v(xarr.xr11c3.qb)={vdd}
.ic v(xarr.xr11c4.q)=0 v(xarr.xr11c4.qb)={vdd} v(xarr.xr11c5.q)=0 v(xarr.xr11c5.qb)={vdd}
.ic v(xarr.xr11c6.q)=0 v(xarr.xr11c6.qb)={vdd} v(xarr.xr11c7.q)=0 v(xarr.xr11c7.qb)={vdd}
.ic v(xarr.xr11c8.q)=0 v(xarr.xr11c8.qb)={vdd} v(xarr.xr11c9.q)=0 v(xarr.xr11c9.qb)={vdd}
.ic v(xarr.xr11c10.q)=0 v(xarr.xr11c10.qb)={vdd} v(xarr.xr11c11.q)=0 v(xarr.xr11c11.qb)={vdd}
.ic v(xarr.xr11c12.q)=0 v(xarr.xr11c12.qb)={vdd} v(xarr.xr11c13.q)=0 v(xarr.xr11c13.qb)={vdd}
.ic v(xarr.xr11c14.q)=0 v(xarr.xr11c14.qb)={vdd} v(xarr.xr11c15.q)=0 v(xarr.xr11c15.qb)={vdd}
.ic v(xarr.xr12c0.q)=0 v(xarr.xr12c0.qb)={vdd} v(xarr.xr12c1.q)=0 v(xarr.xr12c1.qb)={vdd}
.ic v(xarr.xr12c2.q)=0 v(xarr.xr12c2.qb)={vdd} v(xarr.xr12c3.q)=0 v(xarr.xr12c3.qb)={vdd}
.ic v(xarr.xr12c4.q)=0 v(xarr.xr12c4.qb)={vdd} v(xarr.xr12c5.q)=0 v(xarr.xr12c5.qb)={vdd}
.ic v(xarr.xr12c6.q)=0 v(xarr.xr12c6.qb)={vdd} v(xarr.xr12c7.q)=0 v(xarr.xr12c7.qb)={vdd}
.ic v(xarr.xr12c8.q)=0 v(xarr.xr12c8.qb)={vdd} v(xarr.xr12c9.q)=0 v(xarr.xr12c9.qb)={vdd}
.ic v(xarr.xr12c10.q)=0 v(xarr.xr12c10.qb)={vdd} v(xarr.xr12c11.q)=0 v(xarr.xr12c11.qb)={vdd}
.ic v(xarr.xr12c12.q)=0 v(xarr.xr12c12.qb)={vdd} v(xarr.xr12c13.q)=0 v(xarr.xr12c13.qb)={vdd}
.ic v(xarr.xr12c14.q)=0 v(xarr.xr12c14.qb)={vdd} v(xarr.xr12c15.q)=0 v(xarr.xr12c15.qb)={vdd}
.ic v(xarr.xr13c0.q)=0 v(xarr.xr13c0.qb)={vdd} v(xarr.xr13c1.q)=0 v(xarr.xr13c1.qb)={vdd}
.ic v(xarr.xr13c2.q)=0 v(xarr.xr13c2.qb)={vdd} v(xarr.xr13c3.q)=0 v(xarr.xr13c3.qb)={vdd}
.ic v(xarr.xr13c4.q)=0 v(xarr.xr13c4.qb)={vdd} v(xarr.xr13c5.q)=0 v(xarr.xr13c5.qb)={vdd}
.ic v(xarr.xr13c6.q)=0 v(xarr.xr13c6.qb)={vdd} v(xarr.xr13c7.q)=0 v(xarr.xr13c7.qb)={vdd}
.ic v(xarr.xr13c8.q)=0 v(xarr.xr13c8.qb)={vdd} v(xarr.xr13c9.q)=0 v(xarr.xr13c9.qb)={vdd}
.ic v(xarr.xr13c10.q)=0 v(xarr.xr13c10.qb)={vdd} v(xarr.xr13c11.q)=0 v(xarr.xr13c11.qb)={vdd}
.ic v(xarr.xr13c12.q)=0 v(xarr.xr13c12.qb)={vdd} v(xarr.xr13c13.q)=0 v(xarr.xr13c13.qb)={vdd}
.ic v(xarr.xr13c14.q)=0 v(xarr.xr13c14.qb)={vdd} v(xarr.xr13c15.q)=0 v(xarr.xr13c15.qb)={vdd}
.ic v(xarr.xr14c0.q)=0 v(xarr.xr14c0.qb)={vdd} v(xarr.xr14c1.q)=0 v(xarr.xr14c1.qb)={vdd}
.ic v(xarr.xr14c2.q)=0 v(xarr.xr14c2.qb)={vdd} v(xarr.xr14c3.q)=0 v(xarr.xr14c3.qb)={vdd}
.ic v(xarr.xr14c4.q)=0 v(xarr.xr14c4.qb)={vdd} v(xarr.xr14c5.q)=0 v(xarr.xr14c5.qb)={vdd}
.ic v(xarr.xr14c6.q)=0 v(xarr.xr14c6.qb)={vdd} v(xarr.xr14c7.q)=0 v(xarr.xr14c7.qb)={vdd}
.ic v(xarr.xr14c8.q)=0 v(xarr.xr14c8.qb)={vdd} v(xarr.xr14c9.q)=0 v(xarr.xr14c9.qb)={vdd}
.ic v(xarr.xr14c10.q)=0 v(xarr.xr14c10.qb)={vdd} v(xarr.xr14c11.q)=0 v(xarr.xr14c11.qb)={vdd}
.ic v(xarr.xr14c12.q)=0 v(xarr.xr14c12.qb)={vdd} v(xarr.xr14c13.q)=0 v(xarr.xr14c13.qb)={vdd}
.ic v(xarr.xr14c14.q)=0 v(xarr.xr14c14.qb)={vdd} v(xarr.xr14c15.q)=0 v(xarr.xr14c15.qb)={vdd}
.ic v(xarr.xr15c0.q)=0 v(xarr.xr15c0.qb)={vdd} v(xarr.xr15c1.q)=0 v(xarr.xr15c1.qb)={vdd}
.ic v(xarr.xr15c2.q)=0 v(xarr.xr15c2.qb)={vdd} v(xarr.xr15c3.q)=0 v(xarr.xr15c3.qb)={vdd}
.ic v(xarr.xr15c4.q)=0 v(xarr.xr15c4.qb)={vdd} v(xarr.xr15c5.q)=0 v(xarr.xr15c5.qb)={vdd}
.ic v(xarr.xr15c6.q)=0 v(xarr.xr15c6.qb)={vdd} v(xarr.xr15c7.q)=0 v(xarr.xr15c7.qb)={vdd}
.ic v(xarr.xr15c8.q)=0 v(xarr.xr15c8.qb)={vdd} v(xarr.xr15c9.q)=0 v(xarr.xr15c9.qb)={vdd}
.ic v(xarr.xr15c10.q)=0 v(xarr.xr15c10.qb)={vdd} v(xarr.xr15c11.q)=0 v(xarr.xr15c11.qb)={vdd}
.ic v(xarr.xr15c12.q)=0 v(xarr.xr15c12.qb)={vdd} v(xarr.xr15c13.q)=0 v(xarr.xr15c13.qb)={vdd}
.ic v(xarr.xr15c14.q)=0 v(xarr.xr15c14.qb)={vdd} v(xarr.xr15c15.q)={vdd} v(xarr.xr15c15.qb)=0

.tran 20p 6n

.control
set num_threads=1
save vdda rwl15 rwl8 rbl15 rbl7 xarr.xr15c15.q xarr.xr8c7.q
run
let vh = 0.5*v(vdda)[0]
let qmin = 0.9*v(vdda)[0]
meas tran t_rwl15 when v(rwl15)=$&vh rise=1
meas tran t_rbl15 when v(rbl15)=$&vh fall=1
meas tran t_rwl8 when v(rwl8)=$&vh rise=1
meas tran t_rbl7 when v(rbl7)=$&vh fall=1
meas tran q_edge find v(xarr.xr15c15.q) at=5.9n
meas tran q_inner find v(xarr.xr8c7.q) at=5.9n

* Neither read may disturb its stored 1.
if q_edge < qmin
  echo "array_rbl: row 15 read cell lost its value"
else
  if q_inner < qmin
    echo "array_rbl: row 8 read cell lost its value"
  else
    let t_edge_ps = 1e12*(t_rbl15 - t_rwl15)
    let t_inner_ps = 1e12*(t_rbl7 - t_rwl8)
    echo "array_rbl: row 15, column 15 (former edge row)"
    echo "t_discharge_ps = $&t_edge_ps"
    echo "array_rbl: row 8, column 7 (interior row)"
    echo "t_discharge_ps = $&t_inner_ps"
  end
end
.endc
.end
