* ============================================================================
* retention_run.inc : sources, saves and run of the retention decks
* ============================================================================

* The deck that includes this file first includes the macro, the drive and
* the state presets, and its own stimulus, which sets tstop.

* only what the measure reads, so memory stays flat over long runs
.save v(clk) v(vdd) v(sleep) v(ready) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9)
+ v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(vret) v(vddm) v(xmacro.vdda) i(vvdd) i(vvddm) i(vvret)

* Data cells, registers, latches, bitlines and header nodes are preset by .ic,
* so the run skips the whole-macro operating point, which costs minutes. The
* replica and dummy cells write themselves through their ties at once.
* The settled sleep currents are nA against the array's capacitive currents.
* The trapezoidal rule leaves a ringing capacitor current in their average
* that grows with the step: retention current at ff 44 nA with a 5 ns cap,
* 9.1 nA with 1 ns, 4.1 nA with 0.25 ns. Gear integration damps it, and gives
* 3.74 nA with a 5 ns cap as with 1 ns.
.option method=gear
.tran 1n {tstop} 0 5n uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage traniter tranpoints time space
wrdata wave.txt v(clk) v(vdd) v(sleep) v(ready) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(vret) v(vddm) v(xmacro.vdda) i(vvdd) i(vvddm) i(vvret)
.endc
