.. ===========================================================================
.. sim_accuracy.rst : time-step accuracy of the macro benches
.. ===========================================================================

===================
Simulation accuracy
===================

The whole-macro benches run ngspice with its default tolerances (reltol
1e-3, trtol 7), the trapezoidal rule, KLU with device bypass, and the largest
step that each deck's ``.tran`` line sets: 100 ps (rbl_margin, pins, column
and block decks), 200 ps (access), 500 ps (energy), 1 ns (checkerboard) and
5 ns through the sleeps of checkerboard_short and wake. The runs below,
made once outside CI on the extracted array with the schematic periphery,
measure how far the figures move when the step is made finer. Each compares
with a reference whose own error is far below the differences that it shows.

1. Edges of the first write
===========================

The energy deck at tt, 1.2 V, 27 C, cut to its first 24 ns (the first write,
to word 0), with the time of six edges of the write launch at half supply.
The reference takes at most 10 ps a step; reltol 1e-4 agrees with it within
54 ps. The table gives each run's edge minus the reference's, in ps, with the
run's timepoints and analysis seconds (one thread, four other runs beside
it). The reference edges are DEC_DONE 11.788 ns, the launch latch 12.121 ns,
the write pulse 12.778 ns, the start and end of its delay line 13.225 and
15.391 ns, and WWL_EN 13.593 ns.

====================== ========== ======= ======== ======= ======= ======= ======= =======
Run                    Timepoints Seconds DEC_DONE Latch   Write   On      Off     WWL_EN
====================== ========== ======= ======== ======= ======= ======= ======= =======
10 ps cap (reference)  2441       272.6   0        0       0       0       0       0
reltol 1e-4            439        56.8    -1       1       5       8       54      8
bench options (500 ps) 144        26.4    56       84      216     317     704     438
reltol 2e-3            111        20.7    78       126     302     363     -632    437
trtol 1                389        50.1    5        6       16      20      123     20
trtol 3                233        33.7    24       4       41      83      461     80
reltol 3e-4            270        38.4    18       22      35      50      404     52
50 ps cap              521        62.1     2       3       7       14      47      12
Gear                   236        35.4    44       35      90      150     383     167
====================== ========== ======= ======== ======= ======= ======= ======= =======

With the energy deck's 500 ps cap, edges on the twelve-stage write delay line
come up to 0.7 ns late at tt; the error grows along the chain. reltol 2e-3
made the same line 1.2 ns short and lost the write (Design failures, 38).
The energy figure is a charge, which these edge errors move little: the
whole energy deck at tt with reltol 1e-4 gave 6.360 pJ a pair against 6.394
with the bench options (1,679 s of analysis against 830 s).

2. Access at ss, 0 C
====================

The access bench (200 ps cap) at ss, 1.1 V, 0 C, all three of its runs, with
the bench options and with reltol 1e-4.

======================= ============= =========== ===========
Figure                  Bench options reltol 1e-4 trtol 1
======================= ============= =========== ===========
t_access_ns (rising Q)  10.109        10.044      10.117
t_access_fall_ns        9.909         9.732       9.761
sense_slack_ns          1.901         1.876       1.890
clk_to_dec_done_ns      3.418         3.395       3.409
dec_done_to_rwl_ns      2.534         2.521       2.528
rwl_to_trip_ns          0.594         0.609       0.608
trip_to_sae_ns          1.906         1.876       1.909
sae_to_q_ns             1.658         1.644       1.663
rbl_at_so_v             0.0065        0.0065      0.0066
======================= ============= =========== ===========

The judged access time is 65 ps pessimistic with the bench options, the
falling output 177 ps, and the sense slack 25 ps optimistic against a slack
of 1.88 ns. The access figures of the CI record stand within about 0.1 ns.

3. Sleep currents
=================

The retention deck at ff, 1.3 V, 70 C (sleep from active mode, 1,200 ns).

=================== ======== ================== =====================
Integration, cap    Seconds  Retention current  VDDM (header) current
=================== ======== ================== =====================
trapezoidal, 5 ns   not kept 44 nA              not kept
trapezoidal, 1 ns   180      9.07 nA            7.00 nA
trapezoidal, 250 ps 504      4.11 nA            0.90 nA
Gear, 1 ns          163      3.74 nA            0.80 nA
Gear, 5 ns          91       3.74 nA            0.80 nA
=================== ======== ================== =====================

The 5 ns trapezoidal run is the one of Design failures, 31, from an earlier
release; its seconds and VDDM current were not kept. The trapezoidal rule leaves a ringing capacitor current in the average that
shrinks with the step towards the Gear figure, which does not move between
a 1 ns and a 5 ns cap. The retention decks now integrate with Gear and a
5 ns cap (Design failures, 37).

Gear integration does not pay in the other decks with sleeps: checkerboard_short
at ss took 511 s of analysis with Gear against 287 s with the trapezoidal rule,
(one run each, outside CI), and wake at ss 577 s against the 504 s of the
CI record, their active cycles taking more steps.
They stay trapezoidal; their figures are errors and edges.
