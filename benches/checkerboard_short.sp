* ============================================================================
* checkerboard_short.sp : four words through a sleep, then the inverse
* ============================================================================

.include ../spice/resumeram.spice
.include ../trim/codes.sp
.include common/drive.inc
.include common/state.inc
.include stim/checkerboard_short.inc

* only what the measure reads, so memory stays flat over long runs
.save v(clk) v(vdd) v(sleep) v(ready) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9)
+ v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xmacro.rwl0) v(xmacro.wwl0) v(xmacro.rwl1)
+ v(xmacro.wwl1) v(xmacro.rwl2) v(xmacro.wwl2) v(xmacro.rwl3) v(xmacro.wwl3) v(xmacro.rwl4)
+ v(xmacro.wwl4) v(xmacro.rwl5) v(xmacro.wwl5) v(xmacro.rwl6) v(xmacro.wwl6) v(xmacro.rwl7)
+ v(xmacro.wwl7) v(xmacro.rwl8) v(xmacro.wwl8) v(xmacro.rwl9) v(xmacro.wwl9) v(xmacro.rwl10)
+ v(xmacro.wwl10) v(xmacro.rwl11) v(xmacro.wwl11) v(xmacro.rwl12) v(xmacro.wwl12) v(xmacro.rwl13)
+ v(xmacro.wwl13) v(xmacro.rwl14) v(xmacro.wwl14) v(xmacro.rwl15) v(xmacro.wwl15)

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
wrdata wave.txt v(clk) v(vdd) v(sleep) v(ready) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xmacro.rwl0) v(xmacro.wwl0) v(xmacro.rwl1) v(xmacro.wwl1) v(xmacro.rwl2) v(xmacro.wwl2) v(xmacro.rwl3) v(xmacro.wwl3) v(xmacro.rwl4) v(xmacro.wwl4) v(xmacro.rwl5) v(xmacro.wwl5) v(xmacro.rwl6) v(xmacro.wwl6) v(xmacro.rwl7) v(xmacro.wwl7) v(xmacro.rwl8) v(xmacro.wwl8) v(xmacro.rwl9) v(xmacro.wwl9) v(xmacro.rwl10) v(xmacro.wwl10) v(xmacro.rwl11) v(xmacro.wwl11) v(xmacro.rwl12) v(xmacro.wwl12) v(xmacro.rwl13) v(xmacro.wwl13) v(xmacro.rwl14) v(xmacro.wwl14) v(xmacro.rwl15) v(xmacro.wwl15)
.endc

.end
