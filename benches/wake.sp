* ============================================================================
* wake.sp : wake to first valid read, reads clocked into the wake ramp
* ============================================================================

.include ../spice/resumeram.spice
.include ../trim/codes.sp
.include common/drive.inc
.include common/state.inc
.include stim/wake.inc

* only what the measure reads, so memory stays flat over long runs
.save v(clk) v(vdd) v(sleep) v(ready) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9)
+ v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(vret) v(xmacro.vdda) v(xmacro.rwl0) v(xmacro.rwl3)
+ v(xmacro.rbl0) v(xmacro.rbl1) v(xmacro.rbl2) v(xmacro.rbl3) v(xmacro.rbl4) v(xmacro.rbl5)
+ v(xmacro.rbl6) v(xmacro.rbl7) v(xmacro.rbl8) v(xmacro.rbl9) v(xmacro.rbl10) v(xmacro.rbl11)
+ v(xmacro.rbl12) v(xmacro.rbl13) v(xmacro.rbl14) v(xmacro.rbl15)

* Data cells, registers, latches, bitlines and header nodes are preset by .ic,
* so the run skips the whole-macro operating point, which costs minutes. The
* replica and dummy cells write themselves through their ties at once.
* The largest step is 5 ns so that the quiet sleep costs few points; error
* control still refines every edge of the active cycles.
.tran 1n {tstop} 0 5n uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage traniter tranpoints time space
wrdata wave.txt v(clk) v(vdd) v(sleep) v(ready) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(vret) v(xmacro.vdda) v(xmacro.rwl0) v(xmacro.rwl3) v(xmacro.rbl0) v(xmacro.rbl1) v(xmacro.rbl2) v(xmacro.rbl3) v(xmacro.rbl4) v(xmacro.rbl5) v(xmacro.rbl6) v(xmacro.rbl7) v(xmacro.rbl8) v(xmacro.rbl9) v(xmacro.rbl10) v(xmacro.rbl11) v(xmacro.rbl12) v(xmacro.rbl13) v(xmacro.rbl14) v(xmacro.rbl15)
.endc

.end
