.. ===========================================================================
.. wake_seeds.rst : the wake bench with five mismatch seeds at ss, 0 C
.. ===========================================================================

==========================
Wake under mismatch
==========================

The wake bench was run once outside CI at ss, 1.1 V, 0 C with five fixed
mismatch seeds (``signoff sim signoff/resumeram.toml wake --corner ss --at
temp=0 --samples 5``), on the extracted array with the schematic periphery.
The table gives, for the first wake of the sequence, the time from SLEEP
falling to the first clock at the pins, READY rising and the wake time (SLEEP
falling to Q valid of the read clocked soonest), then the figures over the
whole sequence.

1. With the first clock 2.5 ns after SLEEP
==========================================

The first run clocked the first read 3.5 ns after SLEEP at the stimulus, for
the former 2.5 ns timing rule.

==== ================== ========== ============ ======
Seed SLEEP to clock, ns Wake, ns   VDDA at RWL  Errors
==== ================== ========== ============ ======
1    2.58               no read    (none)       read lost
2    2.99               24.57      1.002        0
3    2.87               24.28      1.001        0
4    3.10               24.30      1.002        0
5    3.18               23.99      1.002        0
==== ================== ========== ============ ======

In seed 1 the timer took the first clock as one in sleep and the read never
launched (Design failures, 35). The timing rule became 4.5 ns.

2. With the first clock 4.5 ns after SLEEP
==========================================

The second run clocks the first read 5.5 ns after SLEEP at the stimulus.

==== ================== =============== ======== ============ ======
Seed SLEEP to clock, ns READY after, ns Wake, ns VDDA at RWL  Errors
==== ================== =============== ======== ============ ======
1    4.65               18.32           25.06    1.001        0
2    5.02               17.74           24.50    1.002        0
3    4.89               17.98           24.51    1.001        0
4    5.17               18.06           24.78    1.002        0
5    5.20               18.08           24.78    1.001        0
==== ================== =============== ======== ============ ======

Every seed gives every read of the sequence correctly. The worst wake time,
25.1 ns, is well inside the specification's 100 ns and the 40 ns stretch. CI runs
the wake rows without mismatch at ss 0 and 70 C and at sf.
