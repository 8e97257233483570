* ============================================================================
* retention.sp : sleep currents on VRET, then every word read back
* ============================================================================

.include ../spice/resumeram.spice
.include ../trim/codes.sp
.include common/drive.inc
.include common/state.inc
.include stim/retention.inc

* only what the measure reads, so memory stays flat over long runs
.save v(clk) v(vdd) v(sleep) v(ready) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9)
+ v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(vret) v(vddm) v(xmacro.vdda) i(vvdd) i(vvddm) i(vvret)

* Data cells, registers, latches, bitlines and header nodes are preset by .ic,
* so the run skips the whole-macro operating point, which costs minutes. The
* replica and dummy cells write themselves through their ties at once.
* The largest step stays 1 ns: a 5 ns cap moved the settled sleep currents,
* which are nA against the array's capacitive currents, by a factor of five.
.tran 1n {tstop} uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage traniter tranpoints time space
wrdata wave.txt v(clk) v(vdd) v(sleep) v(ready) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(vret) v(vddm) v(xmacro.vdda) i(vvdd) i(vvddm) i(vvret)
.endc

.end
