.. ===========================================================================
.. bist.rst : March C- self-test controller of the macro
.. ===========================================================================

==============================
March C- self-test controller
==============================

1. Design
=========

The controller (rtl/bist_march.sv) runs March C- on the macro at its own
cycle of 20 ns, one operation a cycle, from the clock that also drives the
macro's CLK. Reset is synchronous and active high. A start pulse while the
controller is idle or done begins a test. The macro's CE and A come straight
from registers and its WE and D through a few gates behind them, and the macro
takes them at the next rising edge. Q is registered one edge after that, 20 ns
after the read started against an access time of 12 ns, and compared with the
expected word in the following cycle. A test of both backgrounds takes 323
cycles from the start pulse to done, 6.46 us at 20 ns.

The controller issues no operation while SLEEP is high or READY is low. READY
passes through a two-register synchroniser that is held clear while SLEEP is
high, so after a wake the first operation starts three to four cycles after
READY rises. The macro needs 20 ns between the start of an operation and SLEEP
rising, while the controller issues an operation every cycle, so SLEEP must
rise only while busy is low. A test may be started in sleep or before READY
rises, and then waits.

The ports are listed below.

=============== ===== ===================================================================
Port            Dir   Description
=============== ===== ===================================================================
clk             in    System clock, the macro's CLK, 20 ns
reset           in    Synchronous reset, active high
start           in    Starts a test when sampled high while busy is low
sleep           in    The macro's SLEEP, from the system
mem_ready       in    The macro's READY, asynchronous
mem_q[15:0]     in    The macro's Q
mem_ce          out   The macro's CE
mem_we          out   The macro's WE
mem_a[3:0]      out   The macro's A
mem_d[15:0]     out   The macro's D
busy            out   High from the start pulse until the last read is compared
done            out   High after a test until the next start or reset
pass            out   High with done when no read miscompared
fail_valid      out   High from the first miscompare until the next start or reset
fail_addr[3:0]  out   Word of the first miscompare, valid with fail_valid
fail_bit[3:0]   out   Lowest failing bit of that word, valid with fail_valid
=============== ===== ===================================================================

Every output is 0 after reset, except mem_we, which is 1 because the first
element writes.

2. Test sequence
================

The controller runs the six elements of March C- below over the 16 words,
first with the solid background and then with the checkerboard background. A
0 in the table stands for the background word and a 1 for its inverse. The
solid background is 0000 (hex) and the checkerboard 5555 (hex), so the second
pass inverts the even bits only, which sensitises couplings between adjacent
bits of one word.

======= ============== =========== =====================
Element Operations     Order       Operations a pass
======= ============== =========== =====================
1       w0             up          16
2       r0, w1         up          32
3       r1, w0         up          32
4       r0, w1         down        32
5       r1, w0         down        32
6       r0             up          16
======= ============== =========== =====================

Couplings inside one word whose two bits hold the same value in both
backgrounds (bits of equal parity) and whose forced value equals the written
one cannot be sensitised by these two backgrounds. They are not in the fault
list of section 4.

3. Macro model
==============

The behavioural model (rtl/resumeram_model.sv) has the macro's pins without
the supplies. Inputs are taken at the rising edge of CLK. A read drives Q
unknown from 1 ns after its launch until its data appear at the access time,
and Q then holds until the next read. Q is unknown before the first read,
because the macro has no reset. SLEEP high makes READY fall at once, keeps the
contents and makes the model ignore every clock. READY rises a wake time
after SLEEP falls, and an operation clocked before then is held and launched
as READY rises.

The parameters are listed below.

==================== ======= ==================================================
Parameter            Default Meaning
==================== ======= ==================================================
WAKE_NS              25      SLEEP fall to READY rise (the wake_ns variable can
                             lengthen it from a bench)
ACCESS_NS            12      Launch to valid Q
Q_HOLD_NS            1       Launch to Q going unknown
CYCLE_NS             20      Least time between launches, and from a launch to
                             SLEEP rising
FIRST_CLOCK_NS       4.5     Least time from SLEEP falling to an operation
SLEEP_SETUP_NS       2.2     Least time from a change of SLEEP to a CLK rise
FAULT_*              none    A fault chosen at elaboration
==================== ======= ==================================================

The model counts every break of the pin rules in its violations variable and
prints it. An operation less than a cycle after the last launch, a second
operation before READY, unknown CE, WE, A, TRIM, or D in a write, and SLEEP
moving inside its window are counted. SLEEP rising within a cycle of a launch
also leaves the word written, or Q, unknown.

Faults are added with add_fault, at elaboration through the FAULT_*
parameters or from a bench, up to four at once. The kinds are listed below. A
coupling acts after the aggressor's write, so a victim in the same word ends
with the coupled value.

================ ============================================================
Kind             Behaviour
================ ============================================================
stuck0, stuck1   The cell holds 0 or 1 whatever is written
no_rise          The cell cannot be written from 0 to 1
no_fall          The cell cannot be written from 1 to 0
invert_on_rise   A 0 to 1 write of the aggressor inverts the victim
invert_on_fall   A 1 to 0 write of the aggressor inverts the victim
rise_forces0, 1  A 0 to 1 write of the aggressor sets the victim to 0 or 1
fall_forces0, 1  A 1 to 0 write of the aggressor sets the victim to 0 or 1
================ ============================================================

4. Testbench and results
========================

The testbench (benches/bist_tb.sv) runs the controller on the model in Icarus
for each case of tests/cases/bist_faults.txt. It resets the controller before
each case, injects the case's fault and waits for done. A case without a
fault must pass. A case with a fault must fail, with the faulty cell (the
victim of a coupling) as the first failing word and bit. A case also fails if
the model counts a rule break, if the controller clocks an operation while
SLEEP is high or READY is low, or if done does not rise within 2000 cycles.
After the first reset every output is checked for X and Z, and afterwards
each output is watched at every falling clock edge. `make bist` runs it
through resumeram/bist_rtl.py, which prints failures (faults missed, false
alarms and other failed cases) and unknown_outputs.

The cases run in four scenarios.

============ ===================================================================
Scenario     Sequence
============ ===================================================================
plain        SLEEP low throughout
wake         Start pulse in sleep, SLEEP released 3 ns into a clock-high phase
late_start   Start pulse the cycle after SLEEP falls, before READY rises
slow_wake    As wake, with READY 90 ns after SLEEP falls
============ ===================================================================

The fault list holds the cases below. The couplings between words are run
with the aggressor below and above the victim, and on even and odd bits.

=============================================== ===== ==========
Cases                                           Count Detected
=============================================== ===== ==========
Fault-free, one in each scenario                4     4 passed
Stuck-at 0 and 1                                6     6
Transition, no rise and no fall                 4     4
Inversion coupling between words                8     8
Idempotent coupling between words               16    16
Coupling inside one word                        5     5
Stuck-at, transition and coupling across wakes  3     3
=============================================== ===== ==========

`signoff sim signoff/resumeram.toml bist_rtl` gave failures = 0 and
unknown_outputs = 0 (bist_bench and bist_reset met). Every detected fault was
reported at its own word and bit.

The planted fault tests/faults/march_down_element_ascends.patch drops element 4
from the descending elements, so it runs up like element 2. The fault-free
runs still pass, and the bench then reports failures = 2
(rise_forces0_up_odd and rise_forces1_down_odd missed). The release's
`.ci/run` planted it as a `[[fault]]` of `signoff run`, which reported it
caught by bist_bench with that figure.

5. Flow
=======

flow/run.sh runs the stock OpenROAD-flow-scripts flow from synthesis to the
routed GDS, then the flow's KLayout DRC, into build/flow, and times the routed
block in OpenROAD at both corners with the extracted SPEF (flow/report.tcl).
The settings are listed below.

======================= =========================================================
Setting                 Value
======================= =========================================================
Platform                sky130hd
Slow corner             sky130_fd_sc_hd__ss_n40C_1v28, also used by synthesis
Fast corner             sky130_fd_sc_hd__ff_n40C_1v56
Clock                   20 ns, uncertainty 0.25 ns setup and 0.10 ns hold
Derate                  0.95 early, 1.05 late, cells and nets
Q from the macro        input delay 12 ns max, 1 ns min
Inputs of the macro     output delay 4 ns max, -0.5 ns min, 10 fF load
System inputs, outputs  10 ns max, 0.5 ns (inputs) and 0 ns (outputs) min
Die, core               110 by 110 um, 90 by 90 um
Repair margins          0.5 ns setup, 0.25 ns hold
======================= =========================================================

The kit has no Liberty at the macro's 1.1 to 1.3 V. The slow corner is its
lowest supply, 1.28 V at -40 C, so a controller on 1.1 V will be slower than
timed here. The fast corner is the nearest supply above 1.3 V. One extraction
serves both corners. The set-up and hold of the macro's inputs and the hold of
Q are estimates, because no macro bench measures them, and the hold slack
rests on them. At ss, an address change 0.5 ns after CLK at the macro's pin
raises two wordlines in that cycle (Datasheet, section 3), so the macro's A
must be held longer than the 0.5 ns estimate.

`signoff sim signoff/resumeram.toml bist_flow` gave the figures below, with
two threads, in 1 min 38 s of wall time and 671 MB of peak memory.

======================= =========== ===========
Figure                  Slow        Fast
======================= =========== ===========
Setup slack             1.570 ns    7.050 ns
Hold slack              0.377 ns    0.211 ns
======================= =========== ===========

The worst setup path runs from the state register to busy, and the worst hold
path from the mem_ce register to its port. The router, check_antennas and the
KLayout DRC found no violation, so route_violations = 0 (bist_setup_slack,
bist_hold_slack and bist_route met). The block has 534 instances (55
registers and 102 tap cells) in 3687 um2.
