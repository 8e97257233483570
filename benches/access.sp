* ============================================================================
* access.sp : clock to Q, sense slack and back-to-back reads
* ============================================================================

.include ../spice/resumeram.spice
.include ../trim/codes.sp
.include common/drive.inc
.include common/state.inc
.include stim/access.inc

* trip of the sense stage: a copy on the bench supply, its load on, on a slow ramp
vtrip  rbl_t  0 pwl(0 {vdd} 2n {vdd} {tstop} 0)
xtrip  rbl_t  vbench vbench q_t vbench 0 rbl_sense

* the two read devices as one of twice the length, on the same ramp, for the
* stack's VDSAT at the RBL level where a data sense output switches
xstack rbl_t  vbench 0 0 sky130_fd_pr__nfet_01v8 w=0.79 l=0.60 ad=0.23 as=0.23 pd=2.16 ps=2.16
bphit  phit   0 v=8.617333e-5*(temper+273.15)
rphit  phit   0 1meg

* only what the measure reads, so memory stays flat over long runs
.save v(clk) v(rbl_t) v(xtrip.so) v(phit) @m.xstack.msky130_fd_pr__nfet_01v8[vdsat] v(vdd) v(sleep) v(ready) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9)
+ v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xmacro.sae) v(xmacro.dec_done) v(xmacro.rwl_en)
+ v(xmacro.rwl0) v(xmacro.rwl15) v(xmacro.rwlr) v(xmacro.rblr) v(xmacro.rbl0) v(xmacro.rbl1) v(xmacro.rbl2)
+ v(xmacro.rbl3) v(xmacro.rbl4) v(xmacro.rbl5) v(xmacro.rbl6) v(xmacro.rbl7) v(xmacro.rbl8)
+ v(xmacro.rbl9) v(xmacro.rbl10) v(xmacro.rbl11) v(xmacro.rbl12) v(xmacro.rbl13) v(xmacro.rbl14)
+ v(xmacro.rbl15) v(xmacro.xsense0.so) v(xmacro.xsense1.so) v(xmacro.xsense2.so)
+ v(xmacro.xsense3.so) v(xmacro.xsense4.so) v(xmacro.xsense5.so) v(xmacro.xsense6.so)
+ v(xmacro.xsense7.so) v(xmacro.xsense8.so) v(xmacro.xsense9.so) v(xmacro.xsense10.so)
+ v(xmacro.xsense11.so) v(xmacro.xsense12.so) v(xmacro.xsense13.so) v(xmacro.xsense14.so)
+ v(xmacro.xsense15.so)

* Data cells, registers, latches, bitlines and header nodes are preset by .ic,
* so the run skips the whole-macro operating point, which costs minutes. The
* replica and dummy cells write themselves through their ties at once.
.tran 200p {tstop} uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata wave_trim.txt v(clk) v(rbl_t) v(xtrip.so) v(phit) @m.xstack.msky130_fd_pr__nfet_01v8[vdsat] v(vdd) v(sleep) v(ready) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xmacro.sae) v(xmacro.dec_done) v(xmacro.rwl_en) v(xmacro.rwl0) v(xmacro.rwl15) v(xmacro.rwlr) v(xmacro.rblr) v(xmacro.rbl0) v(xmacro.rbl1) v(xmacro.rbl2) v(xmacro.rbl3) v(xmacro.rbl4) v(xmacro.rbl5) v(xmacro.rbl6) v(xmacro.rbl7) v(xmacro.rbl8) v(xmacro.rbl9) v(xmacro.rbl10) v(xmacro.rbl11) v(xmacro.rbl12) v(xmacro.rbl13) v(xmacro.rbl14) v(xmacro.rbl15) v(xmacro.xsense0.so) v(xmacro.xsense1.so) v(xmacro.xsense2.so) v(xmacro.xsense3.so) v(xmacro.xsense4.so) v(xmacro.xsense5.so) v(xmacro.xsense6.so) v(xmacro.xsense7.so) v(xmacro.xsense8.so) v(xmacro.xsense9.so) v(xmacro.xsense10.so) v(xmacro.xsense11.so) v(xmacro.xsense12.so) v(xmacro.xsense13.so) v(xmacro.xsense14.so) v(xmacro.xsense15.so)
alterparam trim_offset = -1
reset
run
wrdata wave_below.txt v(clk) v(rbl_t) v(xtrip.so) v(phit) @m.xstack.msky130_fd_pr__nfet_01v8[vdsat] v(vdd) v(sleep) v(ready) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xmacro.sae) v(xmacro.dec_done) v(xmacro.rwl_en) v(xmacro.rwl0) v(xmacro.rwl15) v(xmacro.rwlr) v(xmacro.rblr) v(xmacro.rbl0) v(xmacro.rbl1) v(xmacro.rbl2) v(xmacro.rbl3) v(xmacro.rbl4) v(xmacro.rbl5) v(xmacro.rbl6) v(xmacro.rbl7) v(xmacro.rbl8) v(xmacro.rbl9) v(xmacro.rbl10) v(xmacro.rbl11) v(xmacro.rbl12) v(xmacro.rbl13) v(xmacro.rbl14) v(xmacro.rbl15) v(xmacro.xsense0.so) v(xmacro.xsense1.so) v(xmacro.xsense2.so) v(xmacro.xsense3.so) v(xmacro.xsense4.so) v(xmacro.xsense5.so) v(xmacro.xsense6.so) v(xmacro.xsense7.so) v(xmacro.xsense8.so) v(xmacro.xsense9.so) v(xmacro.xsense10.so) v(xmacro.xsense11.so) v(xmacro.xsense12.so) v(xmacro.xsense13.so) v(xmacro.xsense14.so) v(xmacro.xsense15.so)
alterparam trim_offset = 7
reset
run
rusage traniter tranpoints time space
wrdata wave_code7.txt v(clk) v(rbl_t) v(xtrip.so) v(phit) @m.xstack.msky130_fd_pr__nfet_01v8[vdsat] v(vdd) v(sleep) v(ready) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xmacro.sae) v(xmacro.dec_done) v(xmacro.rwl_en) v(xmacro.rwl0) v(xmacro.rwl15) v(xmacro.rwlr) v(xmacro.rblr) v(xmacro.rbl0) v(xmacro.rbl1) v(xmacro.rbl2) v(xmacro.rbl3) v(xmacro.rbl4) v(xmacro.rbl5) v(xmacro.rbl6) v(xmacro.rbl7) v(xmacro.rbl8) v(xmacro.rbl9) v(xmacro.rbl10) v(xmacro.rbl11) v(xmacro.rbl12) v(xmacro.rbl13) v(xmacro.rbl14) v(xmacro.rbl15) v(xmacro.xsense0.so) v(xmacro.xsense1.so) v(xmacro.xsense2.so) v(xmacro.xsense3.so) v(xmacro.xsense4.so) v(xmacro.xsense5.so) v(xmacro.xsense6.so) v(xmacro.xsense7.so) v(xmacro.xsense8.so) v(xmacro.xsense9.so) v(xmacro.xsense10.so) v(xmacro.xsense11.so) v(xmacro.xsense12.so) v(xmacro.xsense13.so) v(xmacro.xsense14.so) v(xmacro.xsense15.so)
.endc

.end
